"""Hold static noise margin from two forced sweeps of a bitcell."""

import math
import os
import sys

import numpy as np

from sinew.waves import MeasurementError


def read_sweep(path):
    """Read an ngspice wrdata file of one swept source and one node voltage."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise MeasurementError(f"{path}: too few points or columns ({data.shape})")
    if not np.all(np.isfinite(data[:, :2])):
        raise MeasurementError(f"{path}: non-finite values")
    return data[:, 0], data[:, 1]


def _rotated_gap(q_forced, qb_response, qb_forced, q_response):
    """Map both curves onto axes turned by 45 degrees and sample them on one grid.

    Curve A is QB as a function of the forced Q, curve B is Q as a function of
    the forced QB. A square between the curves has its diagonal along v, so its
    side is the gap in v over the square root of two. Returns None for a cell
    with one crossing, which has no closed lobe.
    """
    xa, ya = np.asarray(q_forced, float), np.asarray(qb_response, float)
    xb, yb = np.asarray(q_response, float), np.asarray(qb_forced, float)

    # Rotate both curves
    ua, va = (ya - xa) / math.sqrt(2), (xa + ya) / math.sqrt(2)
    ub, vb = (yb - xb) / math.sqrt(2), (xb + yb) / math.sqrt(2)

    # Sort by u so that interpolation is defined
    order_a, order_b = np.argsort(ua), np.argsort(ub)
    ua, va = ua[order_a], va[order_a]
    ub, vb = ub[order_b], vb[order_b]

    if crossings(q_forced, qb_response, qb_forced, q_response) < 3:
        return None

    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise MeasurementError("the two curves share no range after rotation")
    grid = np.linspace(low, high, 4001)
    return grid, np.interp(grid, ua, va), np.interp(grid, ub, vb)


def lobe_squares(q_forced, qb_response, qb_forced, q_response):
    """Return the side of the largest square in each lobe of the butterfly."""
    profile = _rotated_gap(q_forced, qb_response, qb_forced, q_response)
    if profile is None:
        return 0.0, 0.0
    _, curve_a, curve_b = profile
    gap = curve_a - curve_b
    upper = max(gap.max(), 0.0) / math.sqrt(2)
    lower = max(-gap.min(), 0.0) / math.sqrt(2)
    return upper, lower


def smaller_square(q_forced, qb_response, qb_forced, q_response):
    """Return the corners (q, qb) of the smaller lobe's largest square, for plots."""
    profile = _rotated_gap(q_forced, qb_response, qb_forced, q_response)
    if profile is None:
        raise MeasurementError("the cell is monostable and has no square")
    grid, curve_a, curve_b = profile
    gap = curve_a - curve_b
    index = int(np.argmax(gap)) if gap.max() <= -gap.min() else int(np.argmin(gap))

    # Turn the diagonal's two ends back onto the Q and QB axes
    u, ends = grid[index], (curve_a[index], curve_b[index])
    return [((v - u) / math.sqrt(2), (u + v) / math.sqrt(2)) for v in ends]


def crossings(q_forced, qb_response, qb_forced, q_response, tolerance=1e-3):
    """Count the points where the two curves meet (three for a bistable cell)."""
    order = np.argsort(qb_forced)
    qb_sorted = np.asarray(qb_forced, float)[order]
    q_sorted = np.asarray(q_response, float)[order]
    x = np.linspace(min(q_forced), max(q_forced), 2001)
    y = np.interp(x, q_forced, qb_response)
    loop = np.interp(y, qb_sorted, q_sorted) - x
    signs = np.where(np.abs(loop) < tolerance, 0, np.sign(loop))

    count = 0
    previous = None
    for sign in signs:
        if sign == 0:
            if previous != 0:
                count += 1
        elif previous is not None and previous != 0 and sign != previous:
            count += 1
        previous = sign
    return count


def hold_snm(q_forced, qb_response, qb_forced, q_response):
    """Hold SNM: the smaller of the two lobes' largest squares, in volts."""
    return min(lobe_squares(q_forced, qb_response, qb_forced, q_response))


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if argv and len(argv) > 1:
        folder = argv[1]
    try:
        q_forced, qb_response = read_sweep(os.path.join(folder, "snm_force_q.txt"))
        qb_forced, q_response = read_sweep(os.path.join(folder, "snm_force_qb.txt"))
        upper, lower = lobe_squares(q_forced, qb_response, qb_forced, q_response)
    except MeasurementError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_lobe_q_low_mv = {upper * 1e3:.2f}")
    print(f"snm_lobe_q_high_mv = {lower * 1e3:.2f}")
    print(f"snm_mv = {min(upper, lower) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
