"""Logic bench of the calibration logic around the real-number model."""

import os
import re
import subprocess
import sys

MODEL_SOURCES = ["rtl/cal_ctrl.sv", "model/sinew_boost_model.sv", "model/sinew_boost_top.sv"]
CASE_FOLDER = os.path.join("tests", "cases")

# Each typed parameter set and the first passing code its equations give, 8 for none
CASES = [
    ("logic_first_pass_0", 0),
    ("logic_first_pass_3", 3),
    ("logic_first_pass_6", 6),
    ("logic_first_pass_7", 7),
    ("logic_no_pass", 8),
]


class BenchError(Exception):
    pass


def run_folder(name):
    return os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic", name)


def read_figure(output, name):
    """The integer printed once as 'name = N' in a bench's output."""
    lines = [line for line in output.splitlines() if line.split("=")[0].strip() == name]
    if not lines:
        raise BenchError(f"no '{name} =' line")
    if len(lines) > 1:
        raise BenchError(f"'{name} =' printed {len(lines)} times")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0].strip())
    if not match:
        raise BenchError(f"garbled line '{lines[0].strip()}'")
    return int(match.group(1))


def simulate(command, log):
    """Run one command, keep its output in log and return its standard output."""
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        reason = next((line for line in lines if "FATAL" in line or "error" in line), lines[-1] if lines else "no output")
        raise BenchError(f"{os.path.basename(command[0])} exited with {result.returncode} ({reason.strip()}), see {log}")
    return result.stdout


def compile_bench(testbench, folder):
    """Compile the RTL, the model and one testbench from source into folder."""
    image = os.path.join(folder, os.path.splitext(os.path.basename(testbench))[0] + ".vvp")
    print(f"{testbench}: compiling with iverilog", flush=True)
    simulate(["iverilog", "-g2012", "-I", "verif", "-o", image, *MODEL_SOURCES, testbench], image + ".log")
    return image


def case_path(case_folder, case):
    path = os.path.join(case_folder, case + ".params")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such parameter set")
    return path


def run(folder, case_folder=CASE_FOLDER, cases=CASES):
    """Run every parameter set and return the summed failures and the slowest calibration."""
    os.makedirs(folder, exist_ok=True)
    paths = [(case, case_path(case_folder, case), first_pass) for case, first_pass in cases]
    image = compile_bench("verif/logic_tb.sv", folder)

    failures = 0
    ready_cycles_max = 0
    for case, path, first_pass in paths:
        print(f"{case}: running", flush=True)
        log = os.path.join(folder, case + ".log")
        output = simulate(["vvp", "-n", image, f"+params={path}", f"+first_pass={first_pass}"], log)
        for line in output.splitlines():
            if line.startswith("FAIL:"):
                print(f"{case}: {line}", flush=True)
        try:
            case_failures = read_figure(output, "failures")
            case_ready = read_figure(output, "ready_cycles_max")
        except BenchError as error:
            raise BenchError(f"{case}: {error}, see {log}") from error
        print(f"{case}: {case_failures} failed checks, READY after at most {case_ready} cycles", flush=True)
        failures += case_failures
        ready_cycles_max = max(ready_cycles_max, case_ready)
    return {"failures": failures, "ready_cycles_max": ready_cycles_max}


def print_figures(bench, run_bench, folder):
    """Run one Icarus bench, print its figures as 'name = N' and return the exit status."""
    try:
        result = run_bench(folder)
    except BenchError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


def main():
    return print_figures("logic", run, run_folder("run"))


if __name__ == "__main__":
    sys.exit(main())
