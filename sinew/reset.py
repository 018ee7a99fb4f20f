"""Reset test of the calibration logic and the joined model in Icarus."""

import os
import sys

from sinew.logic import (CASE_FOLDER, BenchError, case_path, compile_bench, print_figures, read_figure, run_folder,
                         simulate)

# The model needs a parameter set, and any set that calibrates will do
PARAMETERS = "logic_first_pass_3"


def run(folder, case_folder=CASE_FOLDER):
    """Run the reset test once and return its figures."""
    os.makedirs(folder, exist_ok=True)
    path = case_path(case_folder, PARAMETERS)
    image = compile_bench("verif/reset_tb.sv", folder)
    print(f"reset_tb: running with {PARAMETERS}", flush=True)
    log = os.path.join(folder, "reset_tb.log")
    output = simulate(["vvp", "-n", image, f"+params={path}"], log)
    for line in output.splitlines():
        if line.startswith("reset_tb:"):
            print(line, flush=True)
    try:
        return {name: read_figure(output, name) for name in ("unknown_outputs", "reset_edges", "ready_cycles")}
    except BenchError as error:
        raise BenchError(f"reset_tb: {error}, see {log}") from error


def main():
    return print_figures("reset", run, run_folder("reset"))


if __name__ == "__main__":
    sys.exit(main())
