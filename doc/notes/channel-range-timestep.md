# Channel: range run stopped on "timestep too small" at ss_cold

With the merged derivative memory and the diode output limit, the 8 g range run at ss_cold stopped
at 1.7365 ms (period 50, z's reset phase, 60 ns before z's plates join its gain stage) with
"Timestep too small" (signoff run, schematic, 2026-12-21). The waveforms were smooth up to the last
accepted point, the mass was at 0.78 nm and the control lines settled, so nothing physical
diverged. With ten times the iteration limit (itl4 = 40) it stopped at the same instant.

The range testbench now integrates with gear (channel.py --gear). The same run then finished with
ring_shrink 8.04 and 0.744 a ring cycle, every range row met (signoff sim, schematic, 2026-12-21).
Gear took 1229 time points a period against about 930 for the trapezoidal rule, so the other
channel runs, which did not show the failure, keep the trapezoidal rule.

In the clean-clone sign-off run at 07b3276 one of the 40 offset seeds (sample 39) stopped the same
way 10 ns into its run, at the lvt merge switch of z's derivative. The offset deck integrates with
gear as well since.

At the crossing ss_cold with VB 1.176 V the range testbench on gear stopped the same way at
2.08 ms, with "cause unrecorded" (signoff sim, schematic, 2026-12-21, a run outside CI); the
trapezoidal rule had run there to its end. Neither integration method runs the range testbench at
every point of the specification's ranges, so the failure is open: the next step is to find the
node that stops the step (ngspice gives none here), as the lvt merge switch was for the offset deck.
