"""Writes the sequencer stand-ins of the gain-stage testbenches from one axis's tick table.

kd_tran, trim and gain_overload drive the derivative and gain stage of one axis with PWL
sources in place of the sequencer. Each testbench includes benches/controls/NAME.spice, which
this script writes: python3 tools/block_controls.py OUTDIR writes all three into OUTDIR.

The testbench's period starts at tick 0 of the axis's read phase R (ticks 0 to 11). D is the
phase after it (ticks 12 to 23), in which the C2V resets and the plates return to the stage at
D.t3; the other axes' reads and resets fill ticks 24 to 71. The windows below are those of
rtl/sequencer.sv for the axis read in phase 0. Period 0 is the forced state after power-up. From
period 1 on, each period has:
  az     R.t1 to R.t3     the gain stage's autozero
  clamp  R.t2 to R.t4     the derivative's input clamp
  conn   R.t3 to R.t11    the derivative samples S onto its hold
  merge  off from R.t2 to D.t0, else on: the memory joined to the stage's input capacitor
  ref    ticks 3 to 8 of every odd phase: the CMFB refresh once the mass has settled
  plates on VB from R.t1 to D.t2 (a stand-in for the read excitation), on the stage's outputs
         from D.t3 to the period's end
The C2V output stand-in carries S from R.t5 to D.t0, where the derivative samples it.
"""
import sys
from pathlib import Path

TICK = 1 / 2.16e6              # s, one cycle of the 2.16 MHz clock
PERIOD = 72                    # ticks, six phases of twelve
EDGE = 5e-9                    # s, every stand-in's rise and fall
FORCED_START = 10e-9           # s, the forced state's lines rise at 10 ns

# (start, stop) in ticks of each period from period 1 on
AZ = (1, 3)
CLAMP = (2, 4)
CONN = (3, 11)
MERGE_OFF = (2, 12)
REF = [(15, 20), (39, 44), (63, 68)]
PLATE_VB = (1, 14)
PLATE_G = (15, 72)
S_WINDOW = (5, 12)


def at(tick):
    return tick * TICK


def us(seconds):
    return f"{seconds * 1e6:.4f}u"


def pwl(name, node, points, per_line=4):
    """A PWL source, a few points a line, with (time in s, level text) points."""
    pairs = [f"{us(t) if t else '0'} {level}" for t, level in points]
    lines = [f"{name} {node} 0 pwl(" + " ".join(pairs[:per_line])]
    lines += ["+ " + " ".join(pairs[k:k + per_line]) for k in range(per_line, len(pairs), per_line)]
    return "\n".join(lines) + ")"


def pulses(intervals, high="{vdd}", low="0"):
    """Points of a line that is high over each (start, stop) in seconds, with EDGE rises and falls."""
    points = [(0, low)]
    for start, stop in intervals:
        points += [(start, low), (start + EDGE, high), (stop, high), (stop + EDGE, low)]
    return points


def windows(window, periods, first=1):
    return [(at(PERIOD * p + window[0]), at(PERIOD * p + window[1])) for p in range(first, periods)]


def controls(periods, plates_from):
    """The stand-in lines over PERIODS periods; the plates take the stage's outputs from period PLATES_FROM."""
    forced = (FORCED_START, at(PERIOD))
    merge_on = [(FORCED_START, at(PERIOD + MERGE_OFF[0]))]
    merge_on += [(at(PERIOD * p + MERGE_OFF[1]), at(PERIOD * (p + 1) + MERGE_OFF[0])) for p in range(1, periods - 1)]
    merge_on_last = at(PERIOD * (periods - 1) + MERGE_OFF[1])
    merge = pulses(merge_on) + [(merge_on_last, "0"), (merge_on_last + EDGE, "{vdd}")]
    ref = [w for window in REF for w in windows(window, periods)]
    plate_vb = [(FORCED_START, at(PERIOD * plates_from + PLATE_VB[1]))] + windows(PLATE_VB, periods, plates_from + 1)
    return [
        pwl("vforce", "force", pulses([forced])),
        pwl("vaz", "az", pulses([forced] + windows(AZ, periods))),
        pwl("vclamp", "clamp", pulses([forced] + windows(CLAMP, periods))),
        pwl("vconn", "conn", pulses([forced] + windows(CONN, periods))),
        pwl("vmerge", "merge", merge),
        pwl("vref", "ref", pulses(sorted(ref))),
        pwl("vplatevb", "platevb", pulses(plate_vb)),
        # the plates stay on the stage's outputs at the end of the run
        pwl("vplateg", "plateg", pulses(windows(PLATE_G, periods, plates_from))[:-2]),
    ]


def c2v_source(levels):
    """The C2V output stand-in: vb/2, plus S[p] from R.t5 to D.t0 of each period p in LEVELS."""
    rest = "{vb/2}"
    points = [(0, rest)]
    for period in sorted(levels):
        start, stop = (at(PERIOD * period + tick) for tick in S_WINDOW)
        level = f"{{vb/2{levels[period]:+.4f}}}"
        points += [(start, rest), (start + EDGE, level), (stop, level), (stop + EDGE, rest)]
    return pwl("vc2v", "c2v", points)


# testbench: (periods, first period with the plates on the stage, S by period or None for a constant rest level)
BENCHES = {
    # a read step of -1 g twice, then +0.46 g
    "kd_tran": (7, 1, {4: -0.0108, 5: -0.0108, 6: 0.0050}),
    "trim": (7, 1, None),
    # full-swing S of both signs, rest, then 15 mV for kd after the overdrive
    "gain_overload": (14, 0, {4: 0.5, 5: -0.5, 6: 0.5, 7: -0.5, 13: 0.015}),
}


def text(bench):
    periods, plates_from, levels = BENCHES[bench]
    head = [
        f"* Sequencer and C2V stand-ins of {bench}, {periods} periods of the tick table, 5 ns edges.",
        "* Generated by tools/block_controls.py; do not edit, run the script.",
        "",
        "rc2v c2v in 1k",
        c2v_source(levels) if levels else "vc2v c2v 0 {vb/2}",
        "",
    ]
    return "\n".join(head + controls(periods, plates_from)) + "\n"


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/controls")
    out.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        (out / f"{bench}.spice").write_text(text(bench))


if __name__ == "__main__":
    main()
