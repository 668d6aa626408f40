"""Envelope and settling extractors against waveforms with known answers (tests/cases)."""

import math
from pathlib import Path

import numpy as np
import pytest

from woodamp import envelope, settling, waveform

CASES = Path(__file__).resolve().parent / "cases"
STEP = 1e-4
END = 3.4e-3 - 2e-6


def load(name, column="v(dx)", until=None):
    return waveform.read_wrdata(CASES / name, [column], until)


@pytest.mark.parametrize("q", [40, 8])
def test_damped_sine_gives_its_q_within_2_percent(q):
    wave = load(f"step_q{q}.txt", until=END)
    shrink, ratio, envelopes, period = envelope.step_ringing(wave["time"], wave["v(dx)"], STEP, END)
    assert envelope.quality_factor(ratio) == pytest.approx(q, rel=0.02)
    assert period == pytest.approx(1 / 4010, rel=0.01)


def test_shrink_matches_the_decay_over_the_record():
    q, f0 = 40, 4010
    wave = load("step_q40.txt", until=END)
    shrink, ratio, envelopes, period = envelope.step_ringing(wave["time"], wave["v(dx)"], STEP, END)
    expected = math.exp(2 * math.pi * f0 / (2 * q) * period * (len(envelopes) - 1))
    assert shrink == pytest.approx(expected, rel=0.03)
    assert shrink > 1


def test_shrink_is_first_over_last_in_both_orders():
    assert envelope.ring_shrink(np.array([4.0, 2.0, 1.0])) == pytest.approx(4.0)
    assert envelope.ring_shrink(np.array([1.0, 2.0, 4.0])) == pytest.approx(0.25)


def test_growing_sine_fails():
    wave = load("step_growing.txt")
    with pytest.raises(envelope.EnvelopeError):
        envelope.step_ringing(wave["time"], wave["v(dx)"], STEP, END)
    with pytest.raises(envelope.EnvelopeError):
        envelope.decay_per_cycle(np.array([1.0, 1.5, 2.2, 3.4]))


def test_missing_waveform_fails():
    with pytest.raises(waveform.WaveformError, match="no such"):
        load("no_such_run.txt")


def test_truncated_waveform_fails():
    with pytest.raises(waveform.WaveformError, match="ends at"):
        load("step_truncated.txt", until=END)


def test_garbled_waveform_fails():
    with pytest.raises(waveform.WaveformError):
        load("garbled.txt")


def test_missing_column_fails():
    with pytest.raises(waveform.WaveformError, match="no column"):
        load("step_q40.txt", column="v(dy)")


@pytest.mark.parametrize("sign", [1, -1])
def test_first_order_settling_time(sign):
    wave = load("settle_tau200.txt", column="v(out)")
    found = settling.settling_time(wave["time"], sign * wave["v(out)"], 5e-4, sign * -2.0, 0.0)
    assert found == pytest.approx(2e-4 * math.log(50), rel=0.01)


def test_wrong_final_value_never_settles():
    wave = load("settle_tau200.txt", column="v(out)")
    with pytest.raises(settling.SettlingError):
        settling.settling_time(wave["time"], wave["v(out)"], 5e-4, 2.0, 0.0)


def test_ringing_cut_short_has_not_settled():
    wave = load("step_truncated.txt")
    with pytest.raises(settling.SettlingError):
        settling.settling_time(wave["time"], wave["v(dx)"], STEP, 15.45, 0.0)


def test_average_and_value_at():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 2.0, 2.0])
    assert waveform.average(time, values, 0.0, 2.0) == pytest.approx(1.5)
    assert waveform.average(time, values, 1.0, 2.0) == pytest.approx(2.0)
    assert waveform.value_at(time, values, 0.5) == pytest.approx(1.0)
    with pytest.raises(waveform.WaveformError):
        waveform.average(time, values, 1.0, 3.0)
