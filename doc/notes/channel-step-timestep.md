# Channel: the step run at ss_cold stopped on a too small time step

In the clean-clone CI run at commit ac06090 (2026-12-21), the channel testbench's 1 g step run
at ss_cold stopped with "Timestep too small" at 1.206 ms, about period 34 and near the end of z's
reset phase, so ring_shrink has no value there. The runs at tt and ff_hot went on. The same deck
had run to its end at ss_cold before the C2V core was drawn and the CMFB refresh moved to D.t3 to
D.t11.

Cause: not found yet. The commit changed three things that reach this run: the extracted core with
its wiring capacitances in place of the schematic core, the refresh's new opening edge at D.t11,
and the filtered bias of the gain stages. The range testbench had already stopped the same way at
ss_cold and integrates with gear (channel-range-timestep.md).

A scratch configuration with --gear was started beside the CI run and stopped after 15 minutes to
leave the cores to that run, so it has no result.

Fix: the step run integrates with gear, as the range run does. A scratch configuration that differs
from signoff/woodamp.toml only in --gear on the channel's command ran the 100-period step at
ss_cold to its end (signoff sim, extracted core, 2026-12-21, 62 minutes beside other runs):
ring_shrink 36.9, decay 0.753 a ring cycle over 14 cycles, first envelope 14.9 nm, supply 20.6 uA,
cm_error_mv 2.4, 1374 time points a period. The channel's command now carries --gear at every
corner, so tt and ff_hot also integrate with gear. The clean-clone CI run at 582e048 (2026-12-22)
gave ring_shrink 58.96 / 36.88 / 94.67 at tt / ss_cold / ff_hot (50.7 and 101.6 at tt and ff_hot on the
trapezoidal rule at ac06090), about 1380 time points a period, and 49 to 56 minutes a run.
The cause of the trapezoidal stop is still not found. Gear's numerical damping at the ring
frequency is negligible (about 1400 time points a period against a ring of about 7 periods).
