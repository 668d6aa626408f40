"""Ringing envelope of a step response: its shrink, its decay per ring cycle and the Q it implies."""

import math

import numpy as np


class EnvelopeError(Exception):
    """The record cannot give the figure asked for."""


def ring_period(time, values, start, final):
    """Mean period of the ringing about final, from its first six upward crossings after start."""
    chosen = time >= start
    t, x = time[chosen], values[chosen] - final
    rising = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    if len(rising) < 3:
        raise EnvelopeError("fewer than three ring cycles after the step")
    rising = rising[:6]
    crossings = t[rising] - x[rising] * (t[rising + 1] - t[rising]) / (x[rising + 1] - x[rising])
    return float(np.mean(np.diff(crossings)))


def cycle_envelopes(time, values, start, stop, period):
    """Half the peak-to-peak swing in each whole ring cycle from start to stop."""
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 2:
        raise EnvelopeError(f"the record holds {count} whole ring cycles after the step")
    envelopes = []
    for index in range(count):
        inside = (time >= start + index * period) & (time <= start + (index + 1) * period)
        if np.count_nonzero(inside) < 8:
            raise EnvelopeError(f"ring cycle {index} holds fewer than 8 points")
        envelopes.append(0.5 * float(np.ptp(values[inside])))
    return np.array(envelopes)


def final_value(time, values, stop, period):
    """Mean over the last whole ring cycle before stop."""
    inside = (time >= stop - period) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise EnvelopeError("too few points in the last ring cycle")
    return float(np.mean(values[inside]))


def ring_shrink(envelopes):
    """Envelope of the first ring cycle over that of the last."""
    if envelopes[-1] <= 0:
        raise EnvelopeError("the last ring cycle has no swing at all")
    return float(envelopes[0] / envelopes[-1])


def decay_per_cycle(envelopes, floor=0.05):
    """Envelope ratio from one ring cycle to the next, fitted while the envelope is above floor times its start.

    The ringing must shrink: a record whose fitted ratio is 1 or more raises EnvelopeError.
    """
    kept = np.nonzero(envelopes >= floor * envelopes[0])[0]
    kept = kept[kept == np.arange(len(kept))]
    if len(kept) < 3:
        raise EnvelopeError(f"only {len(kept)} ring cycles stay above {floor:g} of the start, 3 are needed for a fit")
    slope = np.polyfit(kept, np.log(envelopes[kept]), 1)[0]
    ratio = math.exp(slope)
    if ratio >= 1:
        raise EnvelopeError(f"the ringing grows by {ratio:.4g} a cycle")
    return ratio


def quality_factor(ratio):
    """Q of a second-order system whose envelope shrinks by ratio each damped cycle."""
    decrement = -math.log(ratio)
    return math.sqrt((math.pi / decrement) ** 2 + 0.25)


def step_ringing(time, values, start, stop):
    """(shrink, ratio per cycle, cycles, period) of the ringing after a step at start, up to stop.

    The ratio is None where too few cycles stay above 5 % of the start to fit it.
    """
    if stop > time[-1] * (1 + 1e-9) or start < time[0]:
        raise EnvelopeError("the window reaches outside the record")
    first = final_value(time, values, stop, (stop - start) / 10)
    period = ring_period(time, values, start, first)
    envelopes = cycle_envelopes(time, values, start, stop, period)
    shrink = ring_shrink(envelopes)
    try:
        ratio = decay_per_cycle(envelopes)
    except EnvelopeError:
        if envelopes[-1] >= envelopes[0]:
            raise
        ratio = None
    return shrink, ratio, envelopes, period
