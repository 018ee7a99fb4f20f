"""Real-number model against the transistors."""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from sinew.macro import first_crossing, rising_crossings, sample
from sinew.waves import MeasurementError, read_waves, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
TROUBLE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"no such command|no such variable|unable to open|undefined parameter", re.IGNORECASE)


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def expand(text, values):
    """Fill the @NAME@ fields of a deck and inline its $ROOT includes."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            with open(os.path.join(ROOT, match.group(1))) as handle:
                lines.append(expand(handle.read(), values))
            continue
        lines.append(line.replace("$ROOT", ROOT))
    text = "\n".join(lines)
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise MeasurementError(f"deck fields not filled: {sorted(set(left))}")
    return text


def parse_figures(text):
    """Values printed as name = number; the last one of each name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures[match.group(1).lower()] = value
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{source}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]


class Bench:
    """Decks of one corner, written and run in the run folder."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.runs = 0

    def simulate(self, template, name, **values):
        with open(os.path.join(ROOT, "benches", template)) as handle:
            text = expand(handle.read(), dict(values, HEADER=self.header, NETLIST=self.netlist))
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text + "\n")
        log = os.path.join(self.folder, f"{name}.log")
        started = time.monotonic()
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
        self.runs += 1
        with open(log) as handle:
            output = handle.read()
        trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
        if status != 0 or trouble:
            raise MeasurementError(f"{name}: ngspice exit {status}, {trouble[:3]}; see {log}")
        progress(f"{name} ran in {time.monotonic() - started:.1f} s")
        return output


def line_fit(delays):
    """Intercept and slope of delay against code, by least squares over every code."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasurementError(f"delay line: need a finite delay at every code, got {delays}")
    step, intercept = np.polyfit(np.arange(delays.size), delays, 1)
    return float(intercept), float(step)


def ramp_capacitance(current, t_upper, t_trip, v_upper, v_trip):
    """C = I dt / dV for a bitline pulled down by a constant current."""
    if current <= 0 or t_trip <= t_upper or v_upper <= v_trip:
        raise MeasurementError(f"ramp: no fall from {v_upper} V at {t_upper} s to {v_trip} V at {t_trip} s "
                               f"under {current} A")
    return current * (t_trip - t_upper) / (v_upper - v_trip)


def percent_error(value, reference):
    if not reference > 0:
        raise MeasurementError(f"no percentage against a reference of {reference}")
    return 100 * abs(value - reference) / reference


def bisect(trial, low, high, resolution):
    """Narrow [low, high] to the resolution around the edge where trial() starts to pass.

    trial(x) returns (passed, figures). The low end must fail and the high end pass, or
    the bracket does not hold and the search stops. Returns the figures at both ends.
    """
    low_pass, low_figures = trial(low)
    high_pass, high_figures = trial(high)
    if low_pass or not high_pass:
        raise MeasurementError(f"bracket does not hold: {'passes' if low_pass else 'fails'} at {low:.4g}, "
                               f"{'passes' if high_pass else 'fails'} at {high:.4g}")
    while high - low > resolution:
        middle = (low + high) / 2
        passed, figures = trial(middle)
        if passed:
            high, high_figures = middle, figures
        else:
            low, low_figures = middle, figures
    return low_figures, high_figures


def write_params(path, params):
    with open(path, "w") as handle:
        handle.write("# model parameters from this corner's block simulations\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.6g}\n")


# Reference cells of the replica column, each a data cell, so the model's replica draws
# this many data cells' read current
REFERENCE_CELLS = 4

READS = ((140e-9, 0), (160e-9, 1), (440e-9, 0), (460e-9, 1))
MID_READ = 160e-9
KEPT_READ = 460e-9


def analyse_read_path(waves, supply):
    """Access at code 4 and at the kept code, the calibration's codes and the reads' data."""
    time = wave(waves, "time")
    half = supply / 2
    edges = rising_crossings(time, wave(waves, "clk"), half)
    if edges.size < 20:
        raise MeasurementError(f"read path: {edges.size} clock edges")
    period = float(np.median(np.diff(edges)))

    def edge_near(nominal):
        index = int(np.argmin(np.abs(edges - nominal)))
        if abs(edges[index] - nominal) > 0.25 * period:
            raise MeasurementError(f"read path: no clock edge near {nominal * 1e9:.0f} ns")
        return index

    def level(name, at):
        return sample(time, wave(waves, name), at) > half

    def code(at):
        return sum(level(f"code{bit}", at) << bit for bit in range(3))

    result = {}

    # Check the data of every read
    dout = wave(waves, "dout0")
    correct = 0
    for nominal, expected in READS:
        edge = edges[edge_near(nominal)]
        correct += int(level("dout0", edge + 0.95 * period) == bool(expected))
    result["reads_correct"] = correct

    # Time the reads of 1 from CLK to DOUT0
    for name, nominal in (("access_mid_ns", MID_READ), ("access_ns", KEPT_READ)):
        edge = edges[edge_near(nominal)]
        crossing = first_crossing(time, dout, half, edge, edge + period)
        if crossing is None or not level("dout0", edge + 0.95 * period):
            raise MeasurementError(f"read path: DOUT0 did not rise after the edge at {edge * 1e9:.1f} ns")
        result[name] = (crossing - edge) * 1e9

    # Confirm the bypass code and find the calibration's first pass after the second release
    mid_code = code(edges[edge_near(MID_READ)] - 0.1 * period)
    if mid_code != 4:
        raise MeasurementError(f"read path: code {mid_code} in use with CAL_BYPASS high")
    releases = rising_crossings(time, wave(waves, "rst_n"), half)
    if releases.size < 2:
        raise MeasurementError(f"read path: {releases.size} reset releases, expected 2")
    first_pass = None
    for index in range(edge_near(KEPT_READ)):
        edge = edges[index]
        if edge < releases[1] or not level("rrd", edge - 0.1 * period):
            continue
        if level("rq", edges[index + 1] - 0.1 * period):
            first_pass = code(edge - 0.1 * period)
            break
    kept_edge = edges[edge_near(KEPT_READ)]
    if not level("ready", kept_edge - 0.1 * period):
        raise MeasurementError("read path: READY is low at the calibrated read")
    result["cal_code"] = code(kept_edge - 0.1 * period)
    result["cal_first_pass"] = 8 if first_pass is None else first_pass
    result["cal_fail"] = int(level("cal_fail", kept_edge - 0.1 * period))
    return result


MODEL_SOURCES = ["rtl/cal_ctrl.sv", "model/sinew_boost_model.sv", "model/sinew_boost_top.sv", "model/model_run_tb.sv"]
MODEL_FIGURES = ["model_code", "model_first_pass", "model_cal_fail", "model_replica_ns", "model_data_ns", "model_ratio",
                 "access_model_ns", "access_model_mid_ns", "model_ready_cycles", "model_reads_correct"]


def run_model(folder, params):
    """Compile the model with cal_ctrl from source and run it on this corner's parameters."""
    program = os.path.join(folder, "model_run.vvp")
    log = os.path.join(folder, "model_run.log")
    steps = (["iverilog", "-g2012", "-I", "verif", "-o", program] + MODEL_SOURCES,
             ["vvp", "-n", program, f"+params={params}"])
    with open(log, "w") as handle:
        for command in steps:
            status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
            if status != 0:
                raise MeasurementError(f"{command[0]} exit {status}; see {log}")
    with open(log) as handle:
        return model_figures(handle.read(), log)


def model_figures(output, source):
    """The figures that model_run_tb prints, every one of them, or an error."""
    if re.search(r"^(FATAL|ERROR)\b|\$fatal", output, re.MULTILINE):
        raise MeasurementError(f"the model stopped with an error; see {source}")
    return dict(zip(MODEL_FIGURES, require(parse_figures(output), MODEL_FIGURES, source)))


def report(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5g}", flush=True)


def measure_wordline(bench, supply):
    figures = parse_figures(bench.simulate("model_wordline.sp", "wordline"))
    t_wl, t_rrwl, t_out, dout_first = require(figures, ["t_wl", "t_rrwl", "t_out", "dout_first"], "wordline")
    if dout_first > supply / 2:
        raise MeasurementError("wordline: the read of 0 left DOUT high")
    return {"t_wl_ns": t_wl * 1e9, "t_rrwl_ns": t_rrwl * 1e9, "t_out_ns": t_out * 1e9}


def measure_delay_line(bench):
    figures = parse_figures(bench.simulate("model_delay_line.sp", "delay_line"))
    delays = require(figures, [f"delay_code{code}" for code in range(8)], "delay_line")
    return [delay * 1e9 for delay in delays]


def measure_port(bench, column, supply, kick):
    """Trip point of the sense inverter, and the read current with the bitline held half-way
    from its kicked start to the trip, settled and as waves from the wordline's edge on."""
    waves_path = os.path.join(bench.folder, f"{column}_port_waves.txt")
    figures = parse_figures(bench.simulate(f"model_{column}_port.sp", f"{column}_port", KICK=f"{kick:.6g}",
                                           WAVES=waves_path))
    names = ["v_trip", "i_read", "v_held", "v_mid", "v_wordline"] + (["v_cell"] if column == "data" else [])
    values = dict(zip(names, require(figures, names, f"{column}_port")))
    if abs(values["v_held"] - values["v_mid"]) > 2e-3 or values["v_wordline"] < 0.95 * supply:
        raise MeasurementError(f"{column}_port: bitline at {values['v_held']} V for {values['v_mid']} V, "
                               f"wordline at {values['v_wordline']} V")
    if values.get("v_cell", supply) < supply / 2:
        raise MeasurementError(f"{column}_port: the read cell lost its 1")
    if not 0 < values["v_trip"] < supply or not -values["i_read"] > 0:
        raise MeasurementError(f"{column}_port: trip {values['v_trip']} V, current {values['i_read']} A")
    return values["v_trip"], -values["i_read"], read_waves(waves_path)


def wordline_mid(time, wordline, what):
    """Time of the wordline's one rising mid-point, in s."""
    edges = rising_crossings(time, wordline, float(np.max(wordline)) / 2)
    if edges.size != 1:
        raise MeasurementError(f"{what}: {edges.size} rising wordline edges, expected one")
    return edges[0]


def window_current(time, wordline, current, begin_ns, end_ns):
    """Mean of a held bitline's read current from begin_ns to end_ns after the wordline's mid-point, in A.

    The current is the held source's, which flows into the bitline, so the cell's current is its negative.
    """
    mid = wordline_mid(time, wordline, "window current")
    begin, end = mid + begin_ns * 1e-9, mid + end_ns * 1e-9
    if not begin < end <= time[-1]:
        raise MeasurementError(f"window current: window {begin_ns:.3f} to {end_ns:.3f} ns lies outside the run")
    grid = np.linspace(begin, end, 201)
    drawn = -float(np.mean(np.interp(grid, time, current)))
    if not drawn > 0:
        raise MeasurementError(f"window current: {drawn} A drawn from the bitline")
    return drawn


def discharge_current(port, start_ns, charge, settled):
    """Mean read current over a discharge that starts start_ns after the wordline's mid-point and
    removes charge (C times the swing, in C): the held current is integrated from the start until
    it has carried that charge. settled is the current at the end of the run, for the check."""
    time, wordline, current = port
    begin = wordline_mid(time, wordline, "discharge") + start_ns * 1e-9
    grid = np.linspace(begin, time[-1], 4001)
    drawn = -np.interp(grid, time, current)
    carried = np.concatenate(([0.0], np.cumsum((drawn[1:] + drawn[:-1]) / 2 * np.diff(grid))))
    # a brief coupling current against the read must not fold the running charge back
    carried = np.maximum.accumulate(carried)
    if not carried[-1] > charge or not settled > 0:
        raise MeasurementError(f"discharge: {carried[-1]:.4g} C carried by the end of the run, {charge:.4g} C needed")
    end = float(np.interp(charge, carried, grid))
    return charge / (end - begin)


def measure_kick(bench, column):
    """Rise of the bitline above its precharged level as its wordline comes up, in V, and the
    waves of the wordline and the bitline through the discharge."""
    waves_path = os.path.join(bench.folder, f"{column}_kick_waves.txt")
    figures = parse_figures(bench.simulate(f"model_{column}_kick.sp", f"{column}_kick", WAVES=waves_path))
    v_start, v_peak = require(figures, ["v_start", "v_peak"], f"{column}_kick")
    if v_peak < v_start:
        raise MeasurementError(f"{column}_kick: peak {v_peak} V below the start {v_start} V")
    return v_peak - v_start, read_waves(waves_path)


def ramp_start(time, wordline, bitline, v_trip):
    """Time after the wordline's mid-point at which the bitline's steady ramp meets its peak, in ns.

    The ramp is the line through the bitline's crossings at 30% and 80% of the way from its
    peak down to the sense trip point.
    """
    mid = wordline_mid(time, wordline, "ramp")
    after = time > mid
    peak_index = int(np.argmax(np.where(after, bitline, -np.inf)))
    v_peak = float(bitline[peak_index])
    if not v_peak > v_trip:
        raise MeasurementError(f"ramp: peak {v_peak} V not above the trip {v_trip} V")
    crossings = []
    for fraction in (0.3, 0.8):
        level = v_peak - fraction * (v_peak - v_trip)
        at = first_crossing(time, bitline, level, time[peak_index], time[-1])
        if at is None:
            raise MeasurementError(f"ramp: the bitline never fell to {level:.3f} V")
        crossings.append((at, level))
    (t_high, v_high), (t_low, v_low) = crossings
    slope = (v_high - v_low) / (t_low - t_high)
    return (t_high - (v_peak - v_high) / slope - mid) * 1e9


def measure_charge(bench, column, current, v_trip):
    figures = parse_figures(bench.simulate(f"model_{column}_charge.sp", f"{column}_charge",
                                           CURRENT=f"{current:.6g}", VTRIP=f"{v_trip:.6g}"))
    t_upper, t_trip, v_upper = require(figures, ["t_upper", "t_trip", "v_upper"], f"{column}_charge")
    return ramp_capacitance(current, t_upper, t_trip, v_upper, v_trip)


def spice_ns(seconds):
    """A time in s as a deck's value in ns, to 0.1 ps."""
    return f"{seconds * 1e9:.4f}n"


# RRWL's edge in the sense deck, after its first read that fails, whose SAE pulse ends at 1.8 ns
SENSE_WORDLINE = 4e-9


def measure_capture(bench, deck, v_trip, supply, **values):
    """Bisect the enable delay at which the capture flop first takes the flipped sense output.

    The deck's SAE comes from a delay line at code 0 whose input edge is moved. Returns the
    enable's delay after the bitline's trip in ns and, where the deck times a wordline, the
    enable and the trip after the wordline in ns and the bitline's highest excursion above
    Va in mV.
    """
    trials = []
    settle = [3.0e-9]

    def trial(delay):
        start = SENSE_WORDLINE + delay
        check = start + settle[0]
        name = f"{deck}_{len(trials)}"
        figures = parse_figures(bench.simulate(
            f"model_{deck}.sp", name, SAE_AT=spice_ns(start), SAE_TOP=spice_ns(start + 0.1e-9),
            CHECK=spice_ns(check), STOP=spice_ns(check + 0.1e-9), VTRIP=f"{v_trip:.6g}",
            WORDLINE=spice_ns(SENSE_WORDLINE), LOADED=spice_ns(SENSE_WORDLINE - 0.1e-9),
            PEAK_FROM=spice_ns(SENSE_WORDLINE - 0.5e-9), **values))
        names = ["t_enable", "t_trip", "v_captured", "v_loaded"] + (["t_wordline", "v_peak"] if "t_wordline" in figures else [])
        result = dict(zip(names, require(figures, names, name)))
        if result["v_loaded"] > supply / 2:
            raise MeasurementError(f"{name}: the first read left RQ at {result['v_loaded']:.3f} V, not 0")
        result["start"] = start
        trials.append(result)
        return result["v_captured"] > supply / 2, result

    # Bracket the edge from a late enable, then bisect to 5 ps
    late_pass, late = trial(6e-9)
    if not late_pass:
        raise MeasurementError(f"{deck}: the read fails even with the enable 6 ns late")
    lag = late["t_enable"] - late["start"]
    if not 0 < lag < 2.5e-9:
        raise MeasurementError(f"{deck}: SAE came {lag * 1e9:.3f} ns after the delay line's input")
    # Judge each capture 5 ns after SAE, well before cal_ctrl samples RQ. Near the edge the
    # flop resolves slowly, and at 1.4 ns it still sat half-way in trials that then fell
    # back to 0 (ss_cold, 2026-12-25), which put the edge early.
    settle[0] = lag + 5e-9
    guess = late["t_trip"] - lag - SENSE_WORDLINE
    ends = bisect(trial, guess - 0.5e-9, guess + 1.5e-9, 5e-12)
    after_trip = np.mean([end["t_enable"] - end["t_trip"] for end in ends]) * 1e9
    progress(f"{deck}: enable {after_trip:.4f} ns after the trip, {len(trials)} trials")
    if "t_wordline" not in late:
        return after_trip, None
    enable, trip, peak = (np.mean([end["t_enable"] - end["t_wordline"] for end in ends]) * 1e9,
                          np.mean([end["t_trip"] - end["t_wordline"] for end in ends]) * 1e9,
                          max(end["v_peak"] for end in ends))
    return after_trip, {"enable": enable, "trip": trip, "kick_mv": (peak - supply) * 1e3}


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VA"])
        bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as error:
        print(f"model: needs SIGNOFF_DIR, SIGNOFF_VA, SIGNOFF_HEADER and SIGNOFF_NETLIST ({error})", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        # Measure the model's parameters block by block
        progress(f"block simulations at {os.environ.get('SIGNOFF_CORNER', '?')}, Va {supply} V")
        params = {"va_v": supply}
        timing = measure_wordline(bench, supply)
        params["t_wl_ns"] = timing["t_wl_ns"]
        delays = measure_delay_line(bench)
        params["t0_ns"], params["step_ns"] = line_fit(delays)
        (kick_replica, waves_replica), (kick_data, waves_data) = measure_kick(bench, "replica"), measure_kick(bench, "data")
        v_trip_replica, i_replica, port_replica = measure_port(bench, "replica", supply, kick_replica)
        c_replica = measure_charge(bench, "replica", i_replica, v_trip_replica)
        v_trip_data, i_data_settled, port_data = measure_port(bench, "data", supply, kick_data)
        c_data = measure_charge(bench, "data", i_data_settled, v_trip_data)
        start_replica = ramp_start(wave(waves_replica, "time"), wave(waves_replica, "rrwl"),
                                   wave(waves_replica, "rrbl"), v_trip_replica)
        start_data = ramp_start(wave(waves_data, "time"), wave(waves_data, "rwl5"), wave(waves_data, "rbl"),
                                v_trip_data)

        # Average a data cell's current over its own discharge and over the replica's, while
        # the wordline settles
        data_cell = (wave(port_data, "time"), wave(port_data, "rwl5"), wave(port_data, "i(vbl)"))
        i_data = discharge_current(data_cell, start_data, c_data * (supply + kick_data - v_trip_data), i_data_settled)
        i_cell = discharge_current(data_cell, start_replica,
                                   c_replica * (supply + kick_replica - v_trip_replica) / REFERENCE_CELLS,
                                   i_data_settled)
        params.update(reference_cells=REFERENCE_CELLS, i_reference_ua=i_cell * 1e6,
                      c_replica_ff=c_replica * 1e15, v_trip_replica_v=v_trip_replica,
                      v_kick_replica_v=kick_replica, t_start_replica_ns=start_replica,
                      c_data_ff=c_data * 1e15, i_data_ua=i_data * 1e6, v_trip_data_v=v_trip_data,
                      v_kick_data_v=kick_data, t_start_data_ns=start_data)

        # Bisect the transistors' replica time
        # The capture setup is taken from the same bisection, on the replica's own discharge,
        # because the sense inverter's delay after the trip point follows the bitline's slope
        # there. Row model_replica therefore judges the bitline equation.
        replica_setup_ns, replica = measure_capture(bench, "replica_sense", v_trip_replica, supply)
        params["t_setup_ns"] = replica_setup_ns
        params["t_out_ns"] = timing["t_out_ns"]
        for name, value in params.items():
            report(name, value)
        report("t_rrwl_ns", timing["t_rrwl_ns"])
        i_reference = discharge_current((wave(port_replica, "time"), wave(port_replica, "rrwl"),
                                         wave(port_replica, "i(vbl)")), start_replica,
                                        c_replica * (supply + kick_replica - v_trip_replica), i_replica)
        report("i_replica_ua", i_reference * 1e6)
        report("reference_current_ratio", i_reference / (REFERENCE_CELLS * i_cell))
        for code, delay in enumerate(delays):
            report(f"delay_code{code}_ns", delay)
        write_params(os.path.join(folder, "model.params"), params)
        replica_ns = replica["enable"]
        report("replica_ns", replica_ns)
        report("replica_trip_ns", replica["trip"])
        report("replica_kick_mv", replica["kick_mv"])

        # Read before and after calibration on the reduced deck
        output = bench.simulate("model_read_path.sp", "read_path")
        analysis = re.search(r"Total analysis time \(seconds\) = (\S+)", output)
        if not analysis:
            raise MeasurementError("read_path: no analysis time in the log")
        read = analyse_read_path(read_waves(os.path.join(folder, "read_path_waves.txt")), supply)
        for name, value in read.items():
            report(name, value)
        report("read_path_cpu_s", float(analysis.group(1)))

        # Run the model on these parameters and compare
        progress("model in Icarus")
        model = run_model(folder, os.path.join(folder, "model.params"))
        for name in MODEL_FIGURES:
            value = model[name]
            report(name, int(value) if name in ("model_code", "model_first_pass", "model_cal_fail",
                                                "model_ready_cycles", "model_reads_correct") else value)
        report("agreement_pct", percent_error(model["access_model_ns"], read["access_ns"]))
        report("first_pass_diff", int(model["model_first_pass"]) - read["cal_first_pass"])
        report("replica_error_pct", percent_error(model["model_replica_ns"], replica_ns))
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    progress(f"done in {time.monotonic() - started:.0f} s, {bench.runs} ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
