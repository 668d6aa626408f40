"""Figures of the channel testbench on synthetic waveforms whose answers are known."""

import argparse
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
from woodamp import waveform  # noqa: E402

VDD, VB = 1.8, 1.2


def quiet_wave(periods=20):
    """Every vector the testbench saves, at rest: outputs and plates on VB, plates on their gain stages."""
    time = np.arange(0.0, channel.period_start(periods), channel.TICK / 8)
    wave = {name: np.zeros_like(time) for name in channel.WAVE_VECTORS}
    wave["time"] = time
    for letter in channel.AXES:
        for side in "pn":
            wave[f"v(xdut.{letter}out_{side})"] = np.full_like(time, VB)
        for side in "12":
            wave[f"v({letter}p{side})"] = np.full_like(time, VB)
        wave[f"v(ctl_{letter}g)"] = np.full_like(time, VDD)
    wave["v(xdut.c2v_out)"] = np.full_like(time, 0.6)
    return wave


def set_between(wave, name, start, stop, value):
    inside = (wave["time"] >= start) & (wave["time"] < stop)
    wave[name][inside] = value


def hold_vctrl(wave, letter, start, stop, volts):
    set_between(wave, f"v(xdut.{letter}out_p)", start, stop, VB + volts)
    set_between(wave, f"v(xdut.{letter}out_n)", start, stop, VB - volts)


@pytest.mark.parametrize("sign", [1, -1])
def test_read_sample_is_signal_less_baseline(sign):
    wave = quiet_wave()
    period, phase = 5, 2
    set_between(wave, "v(xdut.c2v_out)", channel.tick_start(period, phase, 5), channel.tick_start(period, phase, 12),
                0.6 + sign * 0.05)
    assert channel.read_sample(wave, period, "y") == pytest.approx(sign * 0.05, abs=1e-9)
    assert channel.read_sample(wave, period, "x") == pytest.approx(0.0, abs=1e-9)
    assert channel.read_sample(wave, period - 1, "y") == pytest.approx(0.0, abs=1e-9)


def test_hold_figures():
    wave = quiet_wave()
    # x: 2 mV up to its update in the enable period, 6 mV after, and one 1.5 mV step later on
    enabled = channel.tick_start(channel.ENABLED, 1, 0)
    hold_vctrl(wave, "x", 0.0, enabled, 0.002)
    hold_vctrl(wave, "x", enabled, channel.tick_start(12, 1, 0), 0.006)
    hold_vctrl(wave, "x", channel.tick_start(12, 1, 0), wave["time"][-1] + 1, 0.0075)
    # z drifts by 0.4 mV within one held stretch of period 10
    hold_vctrl(wave, "z", channel.tick_start(10, 5, 6), channel.tick_start(11, 4, 0), -0.0004)
    # y's S moves by 0.3 mV in one read
    set_between(wave, "v(xdut.c2v_out)", channel.tick_start(13, 2, 5), channel.tick_start(13, 3, 0), 0.6003)
    figures = channel.figures_hold(wave)
    assert figures["enable_change_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["vctrl_jump_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["hold_drift_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["s_spread_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["vctrl_x_0_mv"] == pytest.approx(6.0, abs=1e-6)
    assert figures["s_y_5_mv"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("first, second", [(3.0, 7.0), (7.0, 3.0)])
def test_range_picks_the_worst_other_axis_in_both_orders(first, second):
    wave = quiet_wave()
    start = channel.period_start(8)
    wave["v(dx)"] = 100.0 * np.clip((wave["time"] - start) / 1e-6, 0, 1)
    set_between(wave, "v(dy)", start + 20e-6, start + 30e-6, first)
    set_between(wave, "v(dz)", start + 40e-6, start + 50e-6, -second)
    figures = channel.figures_range(wave, start, channel.period_start(18), VDD, VB, ["x"])
    assert figures["other_peak_nm"] == pytest.approx(7.0)
    assert figures["peak_gap_pct"] == pytest.approx(100.0 / 1700 * 100)


def test_range_levels_and_held_vctrl():
    wave = quiet_wave()
    start = channel.period_start(8)
    # a plate swing while its switch is open does not count, one while closed does
    set_between(wave, "v(ctl_yg)", channel.tick_start(9, 2, 0), channel.tick_start(9, 3, 3), 0.0)
    set_between(wave, "v(yp2)", channel.tick_start(9, 2, 5), channel.tick_start(9, 3, 0), 0.0)
    set_between(wave, "v(yp1)", channel.tick_start(10, 0, 0), channel.tick_start(10, 1, 0), 1.45)
    # x held at +0.2 V, z at -0.15 V with its common mode 30 mV high
    hold_vctrl(wave, "x", start, channel.period_start(10), 0.2)
    set_between(wave, "v(xdut.zout_p)", channel.period_start(11), channel.period_start(12), VB + 0.03 - 0.15)
    set_between(wave, "v(xdut.zout_n)", channel.period_start(11), channel.period_start(12), VB + 0.03 + 0.15)
    figures = channel.figures_range(wave, start, channel.period_start(18), VDD, VB, ["y", "z"])
    assert figures["plate_max_v"] == pytest.approx(1.45)
    assert figures["plate_min_v"] == pytest.approx(VB)
    assert figures["vctrl_max_mv"] == pytest.approx(200.0)
    assert figures["vctrl_min_mv"] == pytest.approx(-150.0)
    assert figures["cm_error_mv"] == pytest.approx(30.0)
    assert figures["gain_max_v"] == pytest.approx(1.4)
    assert figures["gain_min_v"] == pytest.approx(1.0)


def test_range_without_plates_on_gain_stages_fails():
    wave = quiet_wave()
    for letter in channel.AXES:
        wave[f"v(ctl_{letter}g)"][:] = 0.0
    with pytest.raises(waveform.WaveformError):
        channel.figures_range(wave, channel.period_start(8), channel.period_start(18), VDD, VB, ["x"])


def test_events_from_the_command_line():
    assert channel.event("z:step:8") == ("z", 8.0, None)
    assert channel.event("y:shock:24:100") == ("y", 24.0, 100.0)
    for text in ("q:step:1", "x:step", "x:shock:24", "x:shock:24:0", "x:ramp:2", "x:step:lots"):
        with pytest.raises(argparse.ArgumentTypeError):
            channel.event(text)


def test_acceleration_shapes():
    start = 1e-4
    step = channel.acceleration(start, 8.0)
    assert step == f"pwl(0 0 {start:.9g} 0 {start + 1e-6:.9g} 8)"
    words = channel.acceleration(start, 24.0, 100.0)[4:-1].split()
    times, values = np.array(words[0::2], float), np.array(words[1::2], float)
    assert np.all(np.diff(times) > 0)
    assert values.max() == pytest.approx(24.0)
    assert times[values.argmax()] == pytest.approx(start + 50e-6)
    assert values[1] == pytest.approx(0.0) and values[-1] == pytest.approx(0.0, abs=1e-9)
    assert times[-1] == pytest.approx(start + 100e-6)
