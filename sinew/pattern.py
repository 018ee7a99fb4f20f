"""Operation schedules of the macro and active benches."""

PERIOD_NS = 20.0
FIRST_EDGE_NS = 20.0
EDGE_NS = 0.1
RAMP_NS = 5.0
RESET_RELEASE_NS = 50.0
# Inputs move this long after the clock source edge, as a register on the same clock would launch them
LAUNCH_NS = 0.2
WORDS = 16
BITS = 16
# Calibration ends by edge 15 at the latest (two synchroniser edges, one idle, eight codes, two to check)
FIRST_OP_EDGE = 16


def edge_time(edge):
    return FIRST_EDGE_NS + edge * PERIOD_NS


def checkerboard(word):
    return 0x5555 if word % 2 == 0 else 0xAAAA


def macro_ops():
    """Checkerboard written to every word and read back, then its inverse."""
    ops = []
    for invert in (False, True):
        for word in range(WORDS):
            data = checkerboard(word) ^ (0xFFFF if invert else 0)
            ops.append(("write", word, data))
        for word in range(WORDS):
            data = checkerboard(word) ^ (0xFFFF if invert else 0)
            ops.append(("read", word, data))
    return ops


def active_ops(words=8):
    """Each word written and read back in alternate cycles."""
    ops = []
    for word in range(words):
        data = checkerboard(word)
        ops.append(("write", word, data))
        ops.append(("read", word, data))
    return ops


SCHEDULES = {"macro": macro_ops, "active": active_ops}


def schedule(name):
    """Return (edge, kind, word, data) for every operation of a bench."""
    return [(FIRST_OP_EDGE + index, *op) for index, op in enumerate(SCHEDULES[name]())]


def stop_time(name):
    last_edge = schedule(name)[-1][0]
    return edge_time(last_edge + 1)
