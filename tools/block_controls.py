"""Writes the sequencer stand-ins of the gain-stage testbenches from one axis's tick table.

kd_tran, trim and gain_overload drive the derivative, gain stage and excitation of one axis with
PWL sources in place of the sequencer and the C2V. Each testbench includes
benches/controls/NAME.spice, which this script writes: python3 tools/block_controls.py OUTDIR
writes all three into OUTDIR.

The lines follow rtl/sequencer.sv tick by tick for the axis read in phase 0, so the testbench's
period starts at tick 0 of that axis's read R, and D is the reset phase after it. Period 0 is the
forced state after release. The plates stay on VB up to D.t3 of the first period named in BENCHES,
which shortens the sequencer's hold-off of four periods. The C2V output stand-in carries S from
R.t5 to D.t0, where the derivative samples it, and rst is the C2V's reset, which joins that output
to the mass node.
"""
import sys
from pathlib import Path

TICK = 1 / 2.16e6              # s, one cycle of the 2.16 MHz clock
PERIOD = 72                    # ticks, six phases of twelve
EDGE = 5e-9                    # s, every stand-in's rise and fall
FORCED_START = 10e-9           # s, the forced state's lines rise at 10 ns
S_WINDOW = (5, 12)
HIGH = "{vdd}"

LINES = ["force", "az", "clamp", "conn", "merge", "ref", "rst", "g", "m", "vb1", "vb2", "gnd1", "gnd2"]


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


def closed(period, tick, plates_from):
    """The lines that are high in one tick, as rtl/sequencer.sv sets them for axis 0."""
    phase, step = divmod(tick, 12)
    read, after = phase == 0, phase == 1
    if period == 0:
        high = {"force", "az", "clamp", "conn", "merge", "rst"}
        if tick >= 2:
            high |= {"vb1", "vb2"}
        return high

    high = set()
    held_off = period < plates_from or (period == plates_from and (read or (after and step < 3)))
    if not (read or (after and step < 3)):
        high |= {"vb1", "vb2"} if held_off else {"g"}

    # read excitation
    if read and 1 <= step < 3:
        high.add("m")
    if read and step >= 5:
        high |= {"vb1", "gnd2"}
    if after and step < 2:
        high.add("vb1")
    if after and step == 1:
        high.add("vb2")

    # derivative and gain stage
    if read and 1 <= step < 3:
        high.add("az")
    if not ((read and step >= 2) or (after and step == 0)):
        high.add("merge")
    if read and 2 <= step < 4:
        high.add("clamp")
    if read and 3 <= step < 11:
        high.add("conn")

    # shared lines
    if phase % 2 and 3 <= step < 11:
        high.add("ref")
    if phase % 2 or step < 2:
        high.add("rst")
    return high


def controls(periods, plates_from, az_held=None):
    """The stand-in lines over PERIODS periods.

    AZ_HELD is a (first, last) tick span over which az stays at {vdd*azhold} between its
    pulses, so that a second run with azhold = 1 forms the memory with the summing node held.
    """
    levels = {line: [] for line in LINES}
    for tick in range(periods * PERIOD):
        high = closed(*divmod(tick, PERIOD), plates_from)
        for line in LINES:
            low = "0"
            if line == "az" and az_held and az_held[0] <= tick < az_held[1]:
                low = "{vdd*azhold}"
            levels[line].append(HIGH if line in high else low)

    sources = []
    for line in LINES:
        points, level = [(0, "0")], "0"
        for tick, new in enumerate(levels[line]):
            if new != level:
                start = FORCED_START if tick == 0 else at(tick)
                points += [(start, level), (start + EDGE, new)]
                level = new
        sources.append(pwl(f"v{line}", line, points) if len(points) > 1 else f"v{line} {line} 0 0")
    return sources


def c2v_source(levels):
    """The C2V output stand-in: vb/2, plus S[p] from R.t5 to D.t0 of each period p in LEVELS."""
    rest = "{vb/2}"
    points = [(0, rest)]
    for period in sorted(levels):
        start, stop = (at(PERIOD * period + tick) for tick in S_WINDOW)
        level = f"{{vb/2{levels[period]:+.4f}}}"
        points += [(start, rest), (start + EDGE, level), (stop, level), (stop + EDGE, rest)]
    return pwl("vc2v", "c2v", points)


# testbench: (periods, first period with the plates on the stage, S by period or None for a
# constant rest level, tick span of the held autozero or None)
BENCHES = {
    # a read step of -1 g twice, then +0.46 g
    "kd_tran": (7, 1, {4: -0.0108, 5: -0.0108, 6: 0.0050}, None),
    "trim": (7, 1, None, None),
    # full-swing S of both signs, rest, then 15 mV for kd after the overdrive; the reference run
    # holds az from R.t1 of period 4 to R.t3 of period 8
    "gain_overload": (14, 1, {4: 0.5, 5: -0.5, 6: 0.5, 7: -0.5, 13: 0.015}, (4 * PERIOD + 1, 8 * PERIOD + 3)),
}


def text(bench):
    periods, plates_from, levels, az_held = BENCHES[bench]
    head = [
        f"* Sequencer and C2V stand-ins of {bench}, {periods} periods of the tick table, 5 ns edges.",
        "* Generated by tools/block_controls.py; do not edit, run the script.",
        "",
        "rc2v c2v in 1k",
        c2v_source(levels) if levels else "vc2v c2v 0 {vb/2}",
        "",
    ]
    return "\n".join(head + controls(periods, plates_from, az_held)) + "\n"


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/controls")
    out.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        (out / f"{bench}.spice").write_text(text(bench))


if __name__ == "__main__":
    main()
