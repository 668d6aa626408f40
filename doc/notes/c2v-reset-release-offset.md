# C2V read baseline after reset with a weaker output stage

In one cut the output sink was 12 units (3.1 uA at tt) to save current. c2v_ac still passed (reset PM 67.8 deg at tt), but in c2v_settle the output at the end of R.t4 sat 38 mV above vmq at tt and 43 mV below it at ss_cold, against 2 mV and -11 mV before.

The x plates switching at R.t1 kick the mass, and the reset loop must settle it before rst falls at R.t2, one tick later. With less driver current the output pole under the 5.3 pF of the mass is lower, the reset loop rings longer, and the mass was still 3.5 mV below vmq when reset opened. That error is frozen on the mass and the read loop then moves the output by about 11 times as much. CDS removes it, but it uses output range.

The output sink went back to 14 units (3.6 uA at tt, as before), which brought the baseline to 7.3 mV at tt and -17 mV at ss_cold. It is now 18 units for the channel's sake (see c2v-channel-reset-recovery.md), and the baseline is -4.6 mV at tt, -4.5 mV at ss_cold and 2.0 mV at ff_hot (signoff sim c2v_settle, schematic, 2026-12-21).
