"""Array standby current and the checkerboard it was measured on."""

import os
import re
import sys

import numpy as np

from sinew.waves import MeasurementError, read_waves, wave

CELLS = 256


def analyse(waves, supply, late_share=0.25):
    time = wave(waves, "time")
    current = -wave(waves, "i(vvaa)")
    start = time[-1] - late_share * (time[-1] - time[0])
    window = time >= start
    if np.sum(window) < 2:
        raise MeasurementError("too few points in the late window")
    average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])

    # Check every cell against the checkerboard at the end of the run
    correct = 0
    seen = 0
    for name, values in waves.items():
        match = re.fullmatch(r"(?:v\()?xcolumn(\d+)\.q(\d+)\)?", name)
        if not match:
            continue
        bit, word = int(match.group(1)), int(match.group(2))
        seen += 1
        level = values[-1]
        expected_high = (word + bit) % 2 == 1
        if (expected_high and level > 0.9 * supply) or (not expected_high and level < 0.1 * supply):
            correct += 1
    if seen != CELLS:
        raise MeasurementError(f"found {seen} cell nodes, expected {CELLS}")
    return {"array_na_per_bit": average / CELLS * 1e9, "array_na": average * 1e9, "bits_ok": correct}


def main(argv=None):
    argv = argv or sys.argv
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_waves(os.path.join(folder, "standby_waves.txt"))
        supply = float(argv[2]) if len(argv) > 2 else float(os.environ.get("SIGNOFF_VA", "nan"))
        if not np.isfinite(supply):
            raise MeasurementError("no array supply given (SIGNOFF_VA)")
        result = analyse(waves, supply)
    except (MeasurementError, ValueError) as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1
    print(f"array_na_per_bit = {result['array_na_per_bit']:.4g}")
    print(f"array_na = {result['array_na']:.4g}")
    print(f"bits_ok = {result['bits_ok']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
