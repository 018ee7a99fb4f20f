#!/usr/bin/env python3
"""Write the butterfly sweeps used by tests/test_snm.py (generated files, rerun to remake)."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SUPPLY = 0.9


def inverter(x, trip, gain=400.0):
    # Steep piecewise-linear inverter clipped to the rails
    return np.clip(SUPPLY / 2 - gain * (x - trip), 0.0, SUPPLY)


def write_case(name, trip_a, trip_b):
    folder = os.path.join(HERE, name)
    os.makedirs(folder, exist_ok=True)
    sweep = np.linspace(0.0, SUPPLY, 901)
    np.savetxt(os.path.join(folder, "snm_force_q.txt"), np.column_stack([sweep, inverter(sweep, trip_a)]), fmt="%.6e")
    np.savetxt(os.path.join(folder, "snm_force_qb.txt"), np.column_stack([sweep, inverter(sweep, trip_b)]), fmt="%.6e")
    print(f"wrote {folder}")


# Trip points (curve A, curve B) with known largest squares
write_case("snm_symmetric", 0.45, 0.45)
write_case("snm_skew_low", 0.5, 0.3)
write_case("snm_skew_high", 0.3, 0.5)

# Broken inputs
garbled = os.path.join(HERE, "snm_garbled")
os.makedirs(garbled, exist_ok=True)
with open(os.path.join(garbled, "snm_force_q.txt"), "w") as handle:
    handle.write("0.0 0.9\n0.1 0.9\nError: no such vector\n")
with open(os.path.join(garbled, "snm_force_qb.txt"), "w") as handle:
    handle.write("0.0 0.9\n")
missing = os.path.join(HERE, "snm_missing")
os.makedirs(missing, exist_ok=True)
np.savetxt(os.path.join(missing, "snm_force_q.txt"), np.column_stack([np.linspace(0, SUPPLY, 20), np.linspace(SUPPLY, 0, 20)]))
print("wrote broken cases")
