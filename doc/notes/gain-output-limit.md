# Gain stage: outputs ran to the rails under overload

In 100-period channel runs at tt an 8 g step on z drove the held Vctrl of z to -482 mV with the gain-stage outputs at 0.55 and 1.81 V, and a 16 g step put both outputs on the rails for most of each damping window with their common mode far from VB. The plates then carried large and unequal voltages, the other axes were dragged and the mass pulled in. Nothing in the stage bounded its outputs: once the derivative input is far beyond range the pair is fully steered, one output sinks the whole tail against its load and the other is pushed up by its load alone, and the CMFB cannot hold the common mode with one output in triode.

The stage now has a differential output limit. Each output is sensed against VB by a wide regular pfet whose gate sits one lvt threshold below VB (a replica on VB). The sense current beyond a 60 nA sink is mirrored about ten times, out of the high output and into the low one. The limit current is purely differential, so the loads keep their balanced current and the CMFB keeps the common mode. Two things were learned on the way. A latching comparator (sense, inverter, pfet switch between the outputs) had a sharp threshold but ran as a relaxation oscillator against the plates, with the outputs swinging between 0.03 and 0.35 V, which is why every node in the path is now a mirror node. A source-driven sense also loads the output in its weak-inversion tail, and with an output conductance of about 70 nS a few nA of sense current cost several percent of kd and doubled the memory_mv carry-over in kd_tran. The threshold is therefore held high (about 0.36 V at tt) while the stage amplifies, and lowered by a second replica sink from the stage's own D.t0 on. A small latch, set by az and cleared by ref, selects it.

The gain_overload testbench drives the derivative and the stage on the tick table with S stepping +0.5, -0.5, +0.5, -0.5 V in successive periods, plates as load through the tgates, and reads the outputs during the reads of the other two axes (signoff sim, schematic, 2026-12-21, final sizes):

| Corner | out_high_mv | out_low_mv | vctrl_peak_mv | cm_peak_mv | recovery_mv |
|---|---|---|---|---|---|
| tt | 264 | 285 | 274 | 14.5 | -0.02 |
| ss_cold | 200 | 237 | 218 | 18.6 | 1.20 |
| ff_hot | 324 | 319 | 321 | 22.9 | -0.08 |

The threshold follows the lvt replica, so it rises with temperature and fast process, and ff_hot is 21 to 24 mV over the 300 mV rows. The reset phases are left out of the windows because the C2V reset holds the mass there; at ss_cold the low output dips to about -0.33 V for under 0.1 us at the ref edges of the other axes, and at ff_hot the common mode steps by about 75 mV for a tick when the plates join the outputs at D.t3. With the limit in place kd_tran gave kd 7.93 at tt and memory_mv -7.7 mV, as before it (2026-12-20); the final sizes give 8.09, 7.68 and 8.47 at tt, ss_cold and ff_hot. The replica draws 60 nA from VB while the stage amplifies and about 0.3 uA while it holds.

The limit was taken out of the stage again. It kept the outputs off the rails, but it also made
the summing node leave virtual ground at a lower signal, which corrupts the derivative's memory,
and the channel then rang without decay after an 8 g step at ff_hot
(derivative-memory-saturation.md). The stage runs at kd = 4 without a limit until the derivative's
holds no longer depend on the summing node.

With the memory referred to fixed potentials (derivative-memory-saturation.md) a limit no longer
touches the next period, and the stage has a simple one: two diode-connected lvt pfets (W 5, L 1)
across the outputs, one for each sign. They conduct once the outputs differ by about |Vt|, which
keeps the clipped output off its rail, so the CMFB holds the common mode. They carry only
differential current and need no bias, replica or latch. gain_overload with S stepping by up to 1 V,
and kd_tran (signoff sim, schematic, 2026-12-21, final sizes):

| Corner | vctrl_peak_mv | cm_peak_mv | recovery_mv | kd |
|---|---|---|---|---|
| tt | 278 | 12.3 | -0.29 | 3.99 |
| ss_cold | 356 | 24.9 | -0.25 | 3.76 |
| ff_hot | 206 | 19.4 | -2.29 | 4.12 |

W 1 held the common mode to only 53 mV at ss_cold, where the upper output has about 0.38 V of
headroom and the weak diodes let the lower one run 0.44 V below VB, and W 3 to 33 mV. The knee is
soft, and at ff_hot its weak-inversion current lowers a 0.1 V Vctrl by a few percent.
