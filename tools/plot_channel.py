#!/usr/bin/env python3
"""Plots x displacement and x Vctrl of a channel run: plot_channel.py WAVE.txt OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
from woodamp import waveform  # noqa: E402


def main(source, target):
    wave = waveform.read_wrdata(source, ["v(dx)", "v(xdut.xout_p)", "v(xdut.xout_n)"])
    time = wave["time"] * 1e3
    # held Vctrl of x at the end of each period's y read, when the x plates carry it
    ends, held = [], []
    for period in range(200):
        when = channel.tick_start(period, 3, 0) - 5e-9
        if when > wave["time"][-1]:
            break
        ends.append(when * 1e3)
        held.append(channel.held_vctrl(wave, when) * 1e3)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(time, wave["v(dx)"], linewidth=0.8)
    top.set_ylabel("x displacement (nm)")
    top.grid(alpha=0.3)
    bottom.step(ends, held, where="pre", linewidth=0.8, color="tab:red")
    bottom.set_ylabel("held x Vctrl (mV)")
    bottom.set_xlabel("time (ms)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"1 g x step, {Path(source).parent.name}")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
