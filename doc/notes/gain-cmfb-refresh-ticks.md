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

Fix: the refresh runs from D.t3 to D.t8 (rtl/sequencer.sv, and the gain-stage testbenches'
stand-ins through tools/block_controls.py). It closes with the plates' return at D.t3 and opens
three ticks after the mass has settled, which adds one switching instant to each reset phase.
A scratch copy of kd_tran that saves the refresh capacitors' bottom plate showed the share with
the control node complete within one tick (1.2 mV left to 0.09 mV at ss_cold, 12.9 mV to
0.01 mV at ff_hot), so the five ticks are ample.

Effect (signoff sim, schematic, 2026-12-21, commit 5d6a633, against the clean-clone CI run at
ff386d2 with the old ticks):

| Testbench, corner | held common mode (mV) | driven axis shrink | time points a period |
|---|---|---|---|
| overload, ff_hot | 84.1 to 16.1 | x 18.8 to 13.0, z 2.90 to 2.92 | 1103 |
| overload, ss_cold | 29.0 to 32.3 | x 22.3 to 21.5, z 7.14 to 6.97 | 1035 |
| range, ff_hot | 33.1 to 15.2 | y 9.84 to 9.55 | 1304 (gear) |

z's shrink after the shock is not moved, since it follows the output limit's level.
