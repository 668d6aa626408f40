# Gain-stage testbenches on an ideal current

The review of the first channel found that the block testbenches fed an ideal 0.5 uA at every
corner, where the bias block gives 0.36 uA at ss_cold and 0.69 uA at ff_hot. The C2V and noise
testbenches were moved onto the bias cell then (c2v-real-bias.md), and the review table said that
every block testbench was. gain_ac, kd_tran, trim and gain_overload still had
`ibias vdd ibias 0.5u`, so their kd, margins, trim range and overload figures were those of a stage
at the typical current. The channel itself always ran on the bias cell, so its figures were not
touched.

Cause: the repair was made testbench by testbench, and the gain-stage ones were left out; no check
looked for a current source on ibias.

Fix: benches/bias_source.spice holds the channel's bias block with the loads of its other outputs
(the C2V's bias diode, the other two stages' diodes, 3 pF on vm). The four testbenches take the
stage's current from its gain output through a 0 V source, vib, and the bias block sits on its own
branch of the supply, vsenseb, so that idd_ua is still the stage's own current with what it draws
through ibias. gain_ac and kd_tran print ibias_ua. The derivative keeps its ideal vm, so that these
testbenches judge the stage and not the Vm buffer (vm_ac and the channel do).

With the bias cell, kd is 3.77 at ss_cold (0.36 uA into the stage), 4.00 at tt and 4.14 at ff_hot,
against 3.76 to 4.12 on the ideal current (signoff sim, schematic, 2026-12-21).

The same runs showed how ill-conditioned gain_overload's recovery_mv is. The control sources of
the three testbenches are now written by tools/block_controls.py from the tick table, and their
edges moved by at most 0.1 ns against the hand-written ones. At ff_hot that moved v11 (the held
difference two periods after the overdrive, about 27 mV) by 0.46 mV, the carry taken from v11/v10
from 20.20 % to 20.74 %, and recovery_mv from -0.62 to -2.91 mV, because the expected output of
period 10 goes with the square of the carry. The figure is kept as it is; a difference of about
2 mV in it is within the numerical spread of the testbench and says nothing about the circuit.
