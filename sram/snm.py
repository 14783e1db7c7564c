"""Static noise margin from a butterfly of two inverter transfer curves."""

from typing import NamedTuple

import numpy as np


class SnmError(ValueError):
    pass


class Margin(NamedTuple):
    snm: float
    lobes: tuple


def _rotated(x, y):
    u = (x - y) / np.sqrt(2)
    v = (x + y) / np.sqrt(2)
    step = np.diff(u)
    if np.all(step < 0):
        return u[::-1], v[::-1]
    if not np.all(step > 0):
        raise SnmError("a transfer curve is not single-valued along the diagonal")
    return u, v


def _check_inverter(name, inputs, outputs):
    if inputs.ndim != 1 or inputs.size < 2 or inputs.shape != outputs.shape:
        raise SnmError(f"{name} inverter: input and output must be 1-D, of one length, at least 2 points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise SnmError(f"{name} inverter: non-finite value")
    if not (np.all(np.diff(inputs) > 0) or np.all(np.diff(inputs) < 0)):
        raise SnmError(f"{name} inverter: input is not swept monotonically")
    if (outputs[-1] - outputs[0]) * (inputs[-1] - inputs[0]) >= 0:
        raise SnmError(f"{name} inverter: output does not fall as the input rises")


def static_noise_margin(first_in, first_out, second_in, second_out):
    """Side of the largest square in the smaller lobe of the butterfly.

    The first inverter drives node 2 from node 1 and the second drives node 1
    from node 2, so in the plane (node 1, node 2) the curves are
    (first_in, first_out) and (second_out, second_in). The lobes lie on either
    side of the metastable point, taken as the crossing of the curves nearest
    the diagonal node 1 = node 2. A side with no lobe gives zero, as does a
    pair of curves that crosses only once.
    """
    first_in, first_out, second_in, second_out = (
        np.asarray(values, dtype=float) for values in (first_in, first_out, second_in, second_out))
    _check_inverter("first", first_in, first_out)
    _check_inverter("second", second_in, second_out)

    # Squares with sides along the axes grow along (1, 1), so measure the gap
    # between the curves along that direction, in axes turned by 45 degrees.
    u_first, v_first = _rotated(first_in, first_out)
    u_second, v_second = _rotated(second_out, second_in)

    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if not low < high:
        raise SnmError("the curves do not overlap")
    u = np.union1d(u_first, u_second)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_first, v_first) - np.interp(u, u_second, v_second)

    sign_change = np.flatnonzero(np.sign(gap[:-1]) != np.sign(gap[1:]))
    if sign_change.size == 0:
        raise SnmError("the curves never cross")
    crossings = [
        u[i] if gap[i] == 0 else u[i] + (u[i + 1] - u[i]) * gap[i] / (gap[i] - gap[i + 1])
        for i in sign_change
    ]
    metastable = min(crossings, key=abs)

    # Upper-left lobe with the first curve above, lower-right lobe with the second above
    upper_left = gap[u <= metastable]
    lower_right = -gap[u >= metastable]
    lobes = tuple(
        float(max(0.0, side.max()) / np.sqrt(2)) if side.size else 0.0
        for side in (upper_left, lower_right))
    return Margin(min(lobes), lobes)
