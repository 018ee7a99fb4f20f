#!/usr/bin/env python3
"""Write synthetic macro waveforms for tests/test_macro.py (generated files, rerun to remake)."""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", ".."))

from sinew import pattern  # noqa: E402

SUPPLY = 0.9
RISE = 0.1


class Signal:
    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def set(self, time, level):
        if level != self.points[-1][1]:
            self.points.append((time, self.points[-1][1]))
            self.points.append((time + RISE, level))


def build(access=3.0, slow_bit=None, slow_access=None, first_pass=2, kept_code=None, cal_fail=False, wrong_read=None):
    """Return signals of an ideal run with the given timing and calibration."""
    stop = pattern.stop_time("macro")
    names = ["clk", "rst_n", "ready", "cal_fail", "rrd", "rq"] + [f"code{b}" for b in range(3)] + [f"dout{b}" for b in range(16)]
    signals = {name: Signal() for name in names}

    edge = 0
    while pattern.edge_time(edge) < stop:
        signals["clk"].set(pattern.edge_time(edge), SUPPLY)
        signals["clk"].set(pattern.edge_time(edge) + pattern.PERIOD_NS / 2, 0.0)
        edge += 1
    signals["rst_n"].set(pattern.RESET_RELEASE_NS, SUPPLY)

    # Issue codes from edge 4 on; a read in cycle N+1 sets RQ three nanoseconds after its edge
    kept = first_pass + 1 if kept_code is None else kept_code
    for code in range(8):
        issue = pattern.edge_time(4 + code) + 0.3
        for bit in range(3):
            signals[f"code{bit}"].set(issue, SUPPLY if code >> bit & 1 else 0.0)
        signals["rrd"].set(issue, SUPPLY)
        signals["rq"].set(pattern.edge_time(5 + code) + 3.0, SUPPLY if code >= first_pass else 0.0)
        if code == first_pass + 1:
            break
    done = pattern.edge_time(6 + first_pass) + 0.3
    signals["rrd"].set(done, 0.0)
    for bit in range(3):
        signals[f"code{bit}"].set(done, SUPPLY if kept >> bit & 1 else 0.0)
    signals["ready"].set(done, SUPPLY)
    if cal_fail:
        signals["cal_fail"].set(done, SUPPLY)

    # Drive DOUT after each read
    for index, (edge_index, kind, word, data) in enumerate(pattern.schedule("macro")):
        if kind != "read":
            continue
        if wrong_read == index:
            data ^= 1
        for bit in range(16):
            delay = slow_access if bit == slow_bit else access
            signals[f"dout{bit}"].set(pattern.edge_time(edge_index) + delay, SUPPLY if data >> bit & 1 else 0.0)
    return signals, stop


def write_case(name, **options):
    signals, stop = build(**options)
    grid = sorted({t for s in signals.values() for t, _ in s.points} | {stop})
    columns = [np.array(grid) * 1e-9]
    for signal in signals.values():
        times, levels = zip(*signal.points)
        columns.append(np.interp(grid, times, levels))
    folder = os.path.join(HERE, name)
    os.makedirs(folder, exist_ok=True)
    header = "time " + " ".join(f"v({n})" for n in signals)
    np.savetxt(os.path.join(folder, "macro_waves.txt"), np.column_stack(columns), fmt="%.6e", header=header, comments="")
    print(f"wrote {folder}")


write_case("macro_good")
write_case("macro_slow_bit_low", slow_bit=0, slow_access=4.5)
write_case("macro_slow_bit_high", slow_bit=15, slow_access=4.5)
write_case("macro_wrong_read", wrong_read=20)
write_case("macro_cal_fail", first_pass=7, kept_code=7, cal_fail=True)
write_case("macro_no_guard", kept_code=2)

garbled = os.path.join(HERE, "macro_garbled")
os.makedirs(garbled, exist_ok=True)
with open(os.path.join(garbled, "macro_waves.txt"), "w") as handle:
    handle.write("time v(clk)\n0 0\n1e-9 nan\ntimestep too small\n")
print("wrote broken case")
