"""Reading ngspice wrdata files."""

import os

import numpy as np


class MeasurementError(Exception):
    pass


def read_waves(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable ({error})") from error
    if not header or data.shape[0] < 10 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape} does not match the header {header}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    # Source currents may be named i(vname) or vname#branch
    waves = {}
    for column, name in enumerate(header):
        name = name.lower()
        if name.endswith("#branch"):
            name = f"i({name[:-7]})"
        waves[name] = data[:, column]
    return waves


def wave(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise MeasurementError(f"no vector {name}")
