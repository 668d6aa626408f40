"""Settling time of a step response."""

import numpy as np


class SettlingError(Exception):
    """The response never settled within the record, or the record is unusable."""


def settling_time(time, values, start, final, initial, band=0.02):
    """Time from start until the response stays within band of its step (final - initial) about final."""
    step = final - initial
    if step == 0:
        raise SettlingError("the step has no size")
    after = time >= start
    t, error = time[after], np.abs(values[after] - final) / abs(step)
    if len(t) < 2:
        raise SettlingError("no record after the step")
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise SettlingError(f"still outside {band:g} of the step at the end of the record")
    # interpolate the last exit from the band
    e0, e1 = error[last], error[last + 1]
    crossing = t[last] + (e0 - band) / (e0 - e1) * (t[last + 1] - t[last])
    return float(crossing - start)
