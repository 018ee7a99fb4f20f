"""Reads, access time and calibration of a whole-macro run."""

import os
import sys

import numpy as np

from sinew import pattern
from sinew.waves import MeasurementError, read_waves, wave


def rising_crossings(time, signal, level):
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return np.array([np.interp(level, signal[i:i + 2], time[i:i + 2]) for i in index])


def first_crossing(time, signal, level, start, stop):
    """Time of the first crossing of level in either direction within (start, stop), or None."""
    window = np.nonzero((time > start) & (time < stop))[0]
    if window.size < 2:
        return None
    above = signal[window] >= level
    change = np.nonzero(above[:-1] != above[1:])[0]
    if change.size == 0:
        return None
    i = window[change[0]]
    return float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))


def sample(time, signal, at):
    return float(np.interp(at, time, signal))


def word_at(time, waves, at, threshold):
    value = 0
    for bit in range(pattern.BITS):
        if sample(time, wave(waves, f"dout{bit}"), at) > threshold:
            value |= 1 << bit
    return value


def code_at(time, waves, at, threshold):
    return sum((sample(time, wave(waves, f"code{bit}"), at) > threshold) << bit for bit in range(3))


def analyse(waves, bench, supply):
    time = wave(waves, "time")
    threshold = supply / 2
    clock_edges = rising_crossings(time, wave(waves, "clk"), threshold)
    if clock_edges.size < 4:
        raise MeasurementError("the clock never toggled")
    period = np.median(np.diff(clock_edges))
    result = {}

    # Count clock edges from reset release to READY
    release = rising_crossings(time, wave(waves, "rst_n"), threshold)
    ready = rising_crossings(time, wave(waves, "ready"), threshold)
    if release.size == 0:
        raise MeasurementError("reset was never released")
    ready_after = ready[ready > release[0]]
    if ready_after.size == 0:
        result["ready_cycles"] = float(np.sum(clock_edges > release[0]))
        result["ready_seen"] = 0
    else:
        result["ready_cycles"] = float(np.sum((clock_edges > release[0]) & (clock_edges <= ready_after[0] + 0.5e-9)))
        result["ready_seen"] = 1

    # Find the first code whose replica read passed
    rrd, rq = wave(waves, "rrd"), wave(waves, "rq")
    first_pass = None
    for index, edge in enumerate(clock_edges[:-1]):
        if edge < release[0] or sample(time, rrd, edge - 0.1 * period) < threshold:
            continue
        code = code_at(time, waves, edge - 0.1 * period, threshold)
        if sample(time, rq, clock_edges[index + 1] - 0.1 * period) > threshold:
            first_pass = code
            break
    final_code = code_at(time, waves, time[-1], threshold)
    cal_fail = sample(time, wave(waves, "cal_fail"), time[-1]) > threshold
    result["cal_code"] = final_code
    result["cal_first_pass"] = -1 if first_pass is None else first_pass
    result["cal_fail"] = int(cal_fail)
    result["cal_ok"] = int(not cal_fail and first_pass is not None and final_code == first_pass + 1)

    # Check every read and time the bits that change
    reads_correct = 0
    worst_access = 0.0
    previous = None
    for edge_index, kind, word, data in pattern.schedule(bench):
        if kind != "read":
            continue
        matches = np.nonzero(np.abs(clock_edges - pattern.edge_time(edge_index) * 1e-9) < 0.25 * period)[0]
        if matches.size == 0:
            raise MeasurementError(f"no clock edge near {pattern.edge_time(edge_index)} ns")
        edge = clock_edges[matches[0]]
        before = word_at(time, waves, edge, threshold) if previous is None else previous
        got = word_at(time, waves, edge + 0.95 * period, threshold)
        if got == data:
            reads_correct += 1
        for bit in range(pattern.BITS):
            if (before ^ data) >> bit & 1:
                crossing = first_crossing(time, wave(waves, f"dout{bit}"), threshold, edge, edge + period)
                worst_access = max(worst_access, (crossing - edge) if crossing is not None else period)
        previous = got
    result["reads_correct"] = reads_correct if result["cal_ok"] else 0
    result["reads_seen"] = reads_correct
    result["access_ns"] = worst_access * 1e9

    # Average the supply current over the operations
    if all(f"i({name})" in waves for name in ("vva", "vvaa", "vvmax")):
        ops = pattern.schedule(bench)
        start, stop = pattern.edge_time(ops[0][0]) * 1e-9, pattern.edge_time(ops[-1][0] + 1) * 1e-9
        window = (time >= start) & (time <= stop)
        current = -(waves["i(vva)"] + waves["i(vvaa)"] + waves["i(vvmax)"])
        result["supply_ua"] = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * 1e6
    return result


def main(argv=None):
    argv = argv or sys.argv
    if len(argv) < 2 or argv[1] not in pattern.SCHEDULES:
        print("usage: python3 -m sinew.macro macro|active [folder]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_waves(os.path.join(folder, f"{bench}_waves.txt"))
        supply = float(os.environ.get("SIGNOFF_VA", "nan"))
        if len(argv) > 3:
            supply = float(argv[3])
        if not np.isfinite(supply):
            supply = float(np.max(wave(waves, "clk")))
        result = analyse(waves, bench, supply)
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if not result["cal_ok"]:
        print(f"{bench}: calibration did not keep the first pass plus one guard step, so no read counts", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
