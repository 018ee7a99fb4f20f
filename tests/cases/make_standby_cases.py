#!/usr/bin/env python3
"""Write synthetic standby waveforms for tests/test_standby.py (generated files, rerun to remake)."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SUPPLY = 0.9


def write_case(name, per_bit_na, flipped=()):
    time = np.linspace(0, 200e-9, 41)
    # A settling spike early on, then a flat leakage that the late window must see
    current = -(per_bit_na * 256e-9 + 50e-6 * np.exp(-time / 5e-9))
    columns, names = [time, current], ["time", "i(vvaa)"]
    for bit in range(16):
        for word in range(16):
            high = (word + bit) % 2 == 1
            if (bit, word) in flipped:
                high = not high
            columns.append(np.full_like(time, SUPPLY if high else 0.0))
            names.append(f"v(xcolumn{bit}.q{word})")
    folder = os.path.join(HERE, name)
    os.makedirs(folder, exist_ok=True)
    np.savetxt(os.path.join(folder, "standby_waves.txt"), np.column_stack(columns), fmt="%.6e", header=" ".join(names), comments="")
    print(f"wrote {folder}")


write_case("standby_good", 1.0)
write_case("standby_flipped", 1.5, flipped={(3, 7)})
garbled = os.path.join(HERE, "standby_garbled")
os.makedirs(garbled, exist_ok=True)
with open(os.path.join(garbled, "standby_waves.txt"), "w") as handle:
    handle.write("time i(vvaa) v(xcolumn0.q0)\n0 -1e-7 0\n1e-9 -1e-7\n")
print("wrote broken case")
