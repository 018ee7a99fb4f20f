"""cal_ctrl through the stock OpenROAD flow."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NOMINAL_PERIOD_NS = 20.0
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CHAIN_FIGURES = (
    "cold_delay_0v9_ns",
    "cold_delay_1v08_ns",
    "hot_delay_0v9_ns",
    "hot_delay_1v08_ns",
    "chain_ratio_cold",
    "chain_ratio_hot",
)
SPICE_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"unable to open|no such command|undefined parameter|failed!",
    re.I | re.M,
)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


class FlowError(Exception):
    pass


def say(message):
    print(f"flow: {message}", flush=True)


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def finite(name, text):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is not finite: {text!r}")
    return value


def chain_ratios(log):
    """Delays and ratios that the gate-chain deck printed."""
    found = SPICE_ERROR.search(log)
    if found:
        line = log[found.start():].splitlines()[0].strip()
        raise FlowError(f"the gate-chain run failed: {line}")
    printed = {}
    for name, value in FIGURE.findall(log):
        if name in CHAIN_FIGURES:
            if name in printed:
                raise FlowError(f"the gate-chain log prints {name} twice")
            printed[name] = finite(name, value)
    missing = [name for name in CHAIN_FIGURES if name not in printed]
    if missing:
        raise FlowError(f"the gate-chain log lacks {', '.join(missing)}")
    for name, value in printed.items():
        if value <= 0:
            raise FlowError(f"{name} must be positive, not {value}")
    return printed


def clock_period(cold_ratio, hot_ratio):
    """The nominal period shortened by the larger of the two ratios."""
    ratio = max(cold_ratio, hot_ratio)
    return ratio, round(NOMINAL_PERIOD_NS / ratio, 4)


def worst_slacks(report):
    """Worst setup and hold slack of one corner's timing report."""
    slacks = {}
    for kind, value in WORST_SLACK.findall(report):
        if kind in slacks:
            raise FlowError(f"the timing report gives the worst {kind} slack twice")
        slacks[kind] = finite(f"worst {kind} slack", value)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"the timing report has no worst {kind} slack")
    return slacks["max"], slacks["min"]


def corner_slacks(reports):
    """Setup and hold slack at each corner, and the worst of them."""
    result = {}
    for corner, report in reports.items():
        setup, hold = worst_slacks(report)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    result["setup_slack_ns"] = min(result[f"setup_slack_{corner}_ns"] for corner in reports)
    result["hold_slack_ns"] = min(result[f"hold_slack_{corner}_ns"] for corner in reports)
    return result


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowError(f"the route log gives no {what}")
    return int(counts[-1])


def route_violations(log):
    """Violations left by detailed routing and the final antenna check."""
    if "detailed_route" not in log:
        raise FlowError("the route log holds no detailed routing")
    drc = last_count(ROUTE_VIOLATIONS, log, "count of routing violations")
    nets = last_count(ANTENNA_NETS, log, "count of antenna nets")
    pins = last_count(ANTENNA_PINS, log, "count of antenna pins")
    return {"drc_violations": drc, "antenna_nets": nets, "antenna_pins": pins, "violations": drc + nets}


def figures(chain_log, route_log, reports):
    """Every printed figure from the logs and the per-corner timing reports."""
    chain = chain_ratios(chain_log)
    ratio, period = clock_period(chain["chain_ratio_cold"], chain["chain_ratio_hot"])
    result = dict(chain)
    result["chain_ratio"] = ratio
    result["period_ns"] = period
    result.update(corner_slacks(reports))
    result.update(route_violations(route_log))
    return result


def run_logged(command, log, cwd, env):
    """Run a command into a log, passing the flow's stage lines on as progress."""
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, errors="replace")
        except OSError as error:
            raise FlowError(f"cannot start {command[0]}: {error.strerror}") from None
        for line in process.stdout:
            output.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                say(f"stage {stage.group(2)}")
        return process.wait()


def run_chain(work):
    log = work / "gate_chain.log"
    say(f"running the gate-chain bench, log in {log}")

    # Drop signoff's start-up file, because the deck loads its own models
    env = dict(os.environ)
    env.pop("SPICE_USERINIT_DIR", None)
    code = run_logged(["ngspice", "-b", str(ROOT / "benches" / "gate_chain.sp")], log, work, env)
    if code != 0:
        raise FlowError(f"ngspice exited with {code}; see {log}")
    return read_text(log)


def run_orfs(work, period):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME must point at the stock flow")
    orfs = work / "orfs"
    log = work / "orfs.log"
    say(f"running the OpenROAD flow at {period:.4f} ns, log in {log}")

    env = dict(os.environ, CAL_CTRL_PERIOD_NS=f"{period:.4f}")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={orfs}"]
    start = time.monotonic()
    code = run_logged(command, log, work, env)
    minutes = (time.monotonic() - start) / 60
    if code != 0:
        raise FlowError(f"the flow exited with {code} after {minutes:.1f} minutes; see {log}")
    say(f"flow finished in {minutes:.1f} minutes")
    return orfs / "results" / "ihp-sg13g2" / "cal_ctrl" / "base", orfs / "logs" / "ihp-sg13g2" / "cal_ctrl" / "base", minutes


def run_timing(work, results, period):
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
    for needed in ("6_final.odb", "6_final.spef"):
        if not (results / needed).is_file():
            raise FlowError(f"the flow left no {results / needed}")
    reports = {}
    for corner, liberty in LIBERTY.items():
        report = work / f"sta_{corner}.rpt"
        say(f"timing the routed block at the {corner} corner, report in {report}")

        env = dict(os.environ, CAL_CTRL_PERIOD_NS=f"{period:.4f}", CAL_CTRL_LIBERTY=str(platform / liberty),
                   CAL_CTRL_RESULTS=str(results), CAL_CTRL_SDC=str(ROOT / "flow" / "constraint.sdc"))
        command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(ROOT / "flow" / "sta.tcl")]
        code = run_logged(command, report, work, env)
        text = read_text(report)
        if code != 0 or re.search(r"^(\[ERROR|Error)", text, re.M):
            raise FlowError(f"OpenSTA failed at the {corner} corner; see {report}")
        if re.search(r"^Warning: There (is|are) ", text, re.M):
            raise FlowError(f"the constraints leave paths unchecked at the {corner} corner; see {report}")
        reports[corner] = text
    return reports


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run").resolve()
    try:
        # Start from an empty flow folder
        work.mkdir(parents=True, exist_ok=True)
        shutil.rmtree(work / "orfs", ignore_errors=True)

        # Measure the ratio and set the period
        chain_log = run_chain(work)
        chain = chain_ratios(chain_log)
        ratio, period = clock_period(chain["chain_ratio_cold"], chain["chain_ratio_hot"])
        say(f"chain ratio {ratio:.4f}, clock period {period:.4f} ns")

        # Run the flow, then time both corners
        results, logs, minutes = run_orfs(work, period)
        reports = run_timing(work, results, period)
        route_log = read_text(logs / "5_2_route.log")
        result = figures(chain_log, route_log, reports)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr, flush=True)
        return 1

    result["flow_minutes"] = minutes
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
