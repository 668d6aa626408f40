#!/usr/bin/env python3
"""Channel testbench: the whole Woodamp channel as transistors with the sequencer in d_cosim.

Modes:
  step  a 1 g x step after the hold-off, then --periods sample periods (the channel bench)
  rest  the mass at rest up to the end of x's first damping phase (the offset bench)
  wake  power-down held through the supply ramp and released with the mass at rest, up to the
        end of z's first damping phase: the first Vctrl that each axis applies
Figures go to standard output as 'name = number'.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from woodamp import envelope, waveform  # noqa: E402

TICK = 2 * 231.481e-9
PERIOD = 72 * TICK
FIRST_EDGE = 0.01e-9
RELEASE = 40e-6
WAKE = 60e-6
STEP_PERIOD = 8
VOLTS_PER_G = 10.8e-3
NM_PER_G = 15.45
MASS_PAD = "2p"

AXES = "xyz"
AXIS_SWITCHES = ["g", "m", "vb1", "vb2", "gnd2", "clamp", "conn", "az"]
SHARED_SWITCHES = {24: "ref", 25: "force", 26: "gnd1", 27: "rst"}
SUPPLIES = ["bias", "c2v", "gain", "sw", "logic"]


def control_names():
    names = {}
    for axis, letter in enumerate(AXES):
        for index, switch in enumerate(AXIS_SWITCHES):
            names[8 * axis + index] = letter + switch
    names.update(SHARED_SWITCHES)
    return [names[bit] for bit in range(28)]


def first_edge_after(when):
    """The sequencer's clock rises at FIRST_EDGE + k TICK."""
    count = int((when - FIRST_EDGE) / TICK) + 1
    return FIRST_EDGE + count * TICK


def period_start(period, mode="step"):
    """Start of tick 0 of a sample period, counted from reset release or, waking, from power-down release.

    Either release passes the sequencer's two-stage power-down synchroniser, so the third clock edge
    after it starts tick 1 of period 0.
    """
    release = WAKE if mode == "wake" else RELEASE
    return first_edge_after(release + 5e-9) + (72 * period + 1) * TICK


def tick_start(period, phase, tick, mode="step"):
    return period_start(period, mode) + (12 * phase + tick) * TICK


def deck(mode, periods, corner):
    vdd, vb = corner["vdd"], corner["vb"]
    step_at = period_start(STEP_PERIOD)
    stop = {"step": step_at + periods * PERIOD, "rest": tick_start(4, 2, 0), "wake": tick_start(5, 0, 6, mode)}[mode]
    accel = f"pwl(0 0 {step_at:.9g} 0 {step_at + 1e-6:.9g} 1)" if mode == "step" else "0"
    power_down = f"pwl(0 {vdd} {WAKE:.9g} {vdd} {WAKE + 5e-9:.9g} 0)" if mode == "wake" else "0"
    saved = WAVE_VECTORS + (WAKE_VECTORS if mode == "wake" else [])
    controls = control_names()
    digital = " ".join(f"d_{name}" for name in reversed(controls))
    driven = " ".join(f"n_{name}" for name in reversed(controls))
    lines = [
        f"* Woodamp channel, {mode}, corner {corner['name']}",
        f'.include "{corner["header"]}"',
        f'.include "{corner["netlist"]}"',
        f'.include "{ROOT}/cells/woodamp.spice"',
        "",
        "* supply with a 1 us ramp through 10 Ohm, one ammeter for each block group",
        f"vsup sup 0 pwl(0 0 1u {vdd})",
        "rsup sup vdd 10",
        "visup vdd vdd_meter 0",
    ]
    for name in SUPPLIES:
        lines.append(f"vi_{name} vdd_meter vdd_{name} 0")
    lines += [
        "",
        "* reference VB from the bench through 1 kOhm",
        f"vvbsrc vbsrc 0 pwl(0 0 1u {vb})",
        "vivb vbsrc vbmeter 0",
        "rvb vbmeter vb 1k",
        "",
        "* reset release and power-down, with real edges",
        f"vrstn rstn 0 pwl(0 0 {RELEASE:.9g} 0 {RELEASE + 5e-9:.9g} {vdd})",
        f"vpd pd 0 {power_down}",
        "apins [pd rstn] [d_pd d_rstn] pins",
        f".model pins adc_bridge in_low={vdd * 0.3:.4g} in_high={vdd * 0.7:.4g} rise_delay=1n fall_delay=1n",
        "* the sequencer runs its own 2.16 MHz clock, so only switch edges reach the analog time axis",
        f"aseq [d_pd d_rstn] [{digital}] sequencer",
        '.model sequencer d_cosim simulation="./seq_cosim.so"',
        "* the bridges give the inverse level, and a kit inverter drives each control line",
        f"aout [{digital}] [{driven}] drive",
        f".model drive dac_bridge out_low={vdd} out_high=0 t_rise=2n t_fall=2n",
    ]
    for name in controls:
        lines.append(f"xdrv_{name} n_{name} 0 0 vdd_logic vdd_logic ctl_{name} sky130_fd_sc_hd__inv_1")
    ports = " ".join(f"ctl_{letter}{switch}" for letter in AXES for switch in AXIS_SWITCHES)
    trims = " ".join(["vdd_logic", "0", "0", "0", "0"] * 3)
    lines += [
        "",
        "* transducer, pad and bond capacitance on the mass",
        # At rest the mass is held by a spring 100 times stiffer and overdamped, so that start-up
        # kicks and the plates' mean force do not move it into the offset reading.
        ".model accel mems" + (" k=350 f0=40100 q=0.5" if mode != "step" else ""),
        "nsensor mass xp1 xp2 yp1 yp2 zp1 zp2 ax 0 0 dx dy dz accel",
        f"vax ax 0 {accel}",
        f"cpad mass 0 {MASS_PAD}",
        "",
        "* trim codes at mid-code 10000",
        f"xdut vdd_bias vdd_c2v vdd_gain vdd_sw 0 vb pd mass xp1 xp2 yp1 yp2 zp1 zp2 {ports} ctl_ref ctl_force ctl_gnd1 ctl_rst {trims} woodamp",
        "",
        # 2e-3 keeps a step run under 1000 time points a period. A rest run is short, and its few-mV
        # offset needs the tighter tolerance.
        f".options reltol={2e-3 if mode == 'step' else 5e-4:g}",
        f".tran 1u {stop:.9g} 0 1u uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(name for name in saved if name.startswith("v(")) + " i(visup) "
        + " ".join(f"i(vi_{name})" for name in SUPPLIES) + " i(vivb)",
        "run",
        "let isup = i(visup)",
    ]
    for name in SUPPLIES:
        lines.append(f"let i_{name} = i(vi_{name})")
    lines += [
        "let ivb = i(vivb)",
        "wrdata wave.txt " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop, step_at


def run(folder, text):
    (folder / "channel.sp").write_text(text)
    library = ROOT / "build" / "cosim" / "seq_cosim.so"
    if not library.is_file():
        sys.exit(f"channel: {library} is missing; run 'make build' first")
    link = folder / "seq_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(library)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0 or "Timestep too small" in text or "simulation(s) aborted" in text:
        sys.exit(f"channel: ngspice failed (exit {done.returncode}); see {folder / 'ngspice.log'}")
    return text


def high_time(time, values, start, stop, level):
    """Time within [start, stop] that a control line spends above half its swing."""
    inside = (time >= start) & (time <= stop)
    t, high = time[inside], values[inside] > level / 2
    return float(sum(t[1:][high[1:]] - t[:-1][high[1:]]))


def figures_step(wave, stop, step_at, periods, vdd, points):
    time = wave["time"]
    figures = {}
    shrink, ratio, envelopes, ring = envelope.step_ringing(time, wave["v(dx)"], step_at, stop)
    figures["ring_shrink"] = shrink
    if ratio is not None:
        figures["decay_per_cycle"] = ratio
    figures["ring_cycles"] = len(envelopes)
    figures["ring_period_us"] = ring * 1e6
    figures["first_envelope_nm"] = envelopes[0]
    figures["last_envelope_nm"] = envelopes[-1]

    last = (stop - PERIOD, stop)
    figures["supply_ua"] = waveform.average(time, wave["isup"], *last) * 1e6
    for name in SUPPLIES:
        figures[f"{name}_ua"] = waveform.average(time, wave[f"i_{name}"], *last) * 1e6
    figures["vb_ua"] = waveform.average(time, wave["ivb"], *last) * 1e6
    for letter in AXES:
        figures[f"damp_time_{letter}_us"] = high_time(time, wave[f"v(ctl_{letter}g)"], *last, vdd) * 1e6
    figures["points_per_period"] = points / (stop / PERIOD)

    # plate voltages at the reset-phase ticks of x in the last period
    last_period = STEP_PERIOD + periods - 1
    for tick in (1, 2, 3, 4):
        when = tick_start(last_period, 1, tick) - 5e-9
        figures[f"xp2_d{tick - 1}_v"] = waveform.value_at(time, wave["v(xp2)"], when)

    # y reads while x rings: S_y less what y's own displacement gives, against the same before the step
    def sample_y(period):
        base = tick_start(period, 2, 4) - 5e-9
        signal = tick_start(period, 2, 11) - 5e-9
        read = waveform.value_at(time, wave["v(xdut.c2v_out)"], signal) - waveform.value_at(time, wave["v(xdut.c2v_out)"], base)
        return read + VOLTS_PER_G / NM_PER_G * waveform.value_at(time, wave["v(dy)"], signal)

    before = sample_y(STEP_PERIOD - 1)
    pickup = max(abs(sample_y(STEP_PERIOD + period) - before) for period in range(1, 6))
    figures["y_pickup_mg"] = pickup / VOLTS_PER_G * 1e3
    return figures


def figures_wake(wave):
    time = wave["time"]
    figures = {}
    for axis, letter in enumerate(AXES):
        when = tick_start(4, 2 * axis + 2, 0, "wake") - 5e-9
        vctrl = (waveform.value_at(time, wave[f"v(xdut.{letter}out_p)"], when) - waveform.value_at(time, wave[f"v(xdut.{letter}out_n)"], when)) / 2
        figures[f"first_vctrl_{letter}_mv"] = vctrl * 1e3
    return figures


def figures_rest(wave, stop):
    time = wave["time"]
    when = tick_start(4, 2, 0) - 5e-9
    vctrl = (waveform.value_at(time, wave["v(xdut.xout_p)"], when) - waveform.value_at(time, wave["v(xdut.xout_n)"], when)) / 2
    return {"vctrl_mv": vctrl * 1e3}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--mode", choices=("step", "rest", "wake"), default="step")
    parser.add_argument("--periods", type=int, default=100)
    args = parser.parse_args()
    try:
        corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                  "vb": float(os.environ["SIGNOFF_VB"]), "header": os.environ["SIGNOFF_HEADER"],
                  "netlist": os.environ["SIGNOFF_NETLIST"]}
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"channel: {missing} is not set; run it through signoff (make typ does)")
    text, stop, step_at = deck(args.mode, args.periods, corner)
    log = run(folder, text)
    points = None
    for line in log.splitlines():
        if "No. of Data Rows" in line:
            points = int(line.split(":")[1])
    if points is None:
        sys.exit("channel: ngspice gave no data rows; see ngspice.log")
    try:
        wave = waveform.read_wrdata(folder / "wave.txt", WAVE_VECTORS + (WAKE_VECTORS if args.mode == "wake" else []), until=stop)
        if args.mode == "step":
            figures = figures_step(wave, stop, step_at, args.periods, corner["vdd"], points)
        elif args.mode == "rest":
            figures = figures_rest(wave, stop)
        else:
            figures = figures_wake(wave)
    except (waveform.WaveformError, envelope.EnvelopeError) as error:
        sys.exit(f"channel: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


WAVE_VECTORS = ["v(dx)", "v(dy)", "v(xdut.xout_p)", "v(xdut.xout_n)", "v(xdut.c2v_out)", "v(xp1)", "v(xp2)",
                "v(ctl_xg)", "v(ctl_yg)", "v(ctl_zg)", "isup"] + [f"i_{name}" for name in SUPPLIES] + ["ivb"]
WAKE_VECTORS = ["v(xdut.yout_p)", "v(xdut.yout_n)", "v(xdut.zout_p)", "v(xdut.zout_n)"]

if __name__ == "__main__":
    main()
