# Gain stage: the CMFB refresh stored the C2V's reset kick

The held common mode of the gain stages moved with the reads of other axes. In the overload
testbench at ff_hot it reached 84 mV against the 50 mV row, and a nearly full-range z read left x
and y about 50 mV high until their next refresh.

Cause: the refresh ran from D.t0 to D.t2, on the same instants as the C2V's reset. At D.t0 the
reset joins the C2V output, still at its end-of-read level, to the mass, and at D.t1 plate 2 of
the axis just read returns from ground to VB. Every plate on a gain stage carries that kick to
its stage's outputs. A block run at ff_hot saw the mass 123 to 178 mV high 7 ns after D.t1, still
25 to 53 mV off when the refresh opened at D.t2 and within 0.25 mV only by D.t5, so each refresh
stored a common mode set by the previous read.

First fix, D.t3 to D.t8 (commit 5d6a633, as reviewed). The overload's held common mode fell from
84.1 to 16.1 mV at ff_hot, but rose from 11.3 to 33.7 mV at tt, and at ss, 1.98 V, -40 C from 65.3
to 136.5 mV (signoff sim, schematic, 2026-12-21, with the earlier C2V core). The channel's C2V
output, which is the mass while the reset is closed, showed why. At ff_hot the mass is back by D.t3,
but at tt it swings from 0.79 V at D.t2 down to 0.12 V at D.t6 and is within 10 mV only at D.t11,
and at ss, 1.98 V, -40 C it has not come back when the next read begins. At D.t8 the refresh was
storing a mass 140 to 500 mV off.

Fix: the refresh runs from D.t3 to D.t11 (rtl/sequencer.sv, and the gain-stage testbenches'
stand-ins through tools/block_controls.py). It closes with the plates' return at D.t3, opens one
tick before the next read, and adds one switching instant to each reset phase. In 14-period
channel runs with the drawn unit-device core (signoff sim with a scratch configuration, schematic
core, 2026-12-21), the mass at the opening edge was within 2 mV of rest at tt, 5 mV at ss_cold and
0 mV at ff_hot, and the held common mode at rest settled at +7, +1 and +15 mV, against +7, -28 and
+15 mV with the refresh ending at D.t8. The +15 mV at ff_hot is a standing offset of the CMFB that
kd_tran shows on the block too (18 mV).

A scratch copy of kd_tran that saves the refresh capacitors' bottom plate showed the share with
the control node complete within one tick (1.2 mV left to 0.09 mV at ss_cold, 12.9 mV to
0.01 mV at ff_hot).

The C2V's long reset recovery is the root of the problem. It takes back about 0.6 pC at D.t1
through its output sink, and the same recovery is behind the misses of c2v_settle on the read
after a reset and of the reset margin at the top of the excursion (c2v-held-plates.md).
