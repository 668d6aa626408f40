# Excitation: read plates sample an unsettled vm

With the mass at rest at ss_cold, S moved by 1 to 2 mV from read to read once the plates of the
axes not being read were held by their gain stages (from period 4). Before that it was steady to
0.1 mV. At tt it stayed steady.

The read charge is C0 (VB - V1 - V2), where V1 and V2 are the plate voltages left when m opens at
R.t3. When m closes at R.t1 the two plates come onto vm from about 1.2 V and push about 0.6 pC into
the Vm buffer. At ss_cold vm peaks about 38 mV high, undershoots, and at R.t3 it is still 1.1 to
1.9 mV below its resting value. Each millivolt there becomes about 2 mV of S. The undershoot also
picks up what reaches vm through the two read plates after the C2V reset opens at R.t2, and that
depends on how far the held plates and the mass are from rest, so it changes with the held Vctrl
of the other axes. In a 10-period rest run at ss_cold, S ranged from -9.1 to -10.3 mV. Feeding the
m switches of every axis from an ideal source at the resting vm left S within -7.32 to -7.57 mV.
Buffering the gain-stage outputs ideally onto the held plates cut the spread only by half, so the
held plates following the mass are a minor path.

The fix adds a 1.06 pF capacitor to each excitation block (twice a plate with its wiring and switch
junctions), emptied to vss while gnd2 is on and joined to vm with the plates while m is on. The
charge the plates bring is then taken back by the capacitor, and vm sees a kick of under 1 mV. In
the same run S now ranges from -7.14 to -7.34 mV from period 6 on, and its mean moved from about
-11 mV to -7.3 mV, since vm at R.t3 is within 0.4 mV of rest. The block grows from 22 to 24
devices.

The balance holds only for the plate capacitance the channel models (0.495 pF and 40 fF of wiring
a plate). Every extra 0.1 pF on a plate brings back 60 fC, and excitation_tran, with 0.305 pF of
routing a plate, reports qvm_fc of 250 to 420 fC. A sequencer change would not depend on the plate
capacitance: with vb1 and gnd2 also on for tick 0 of the read phase, the plates enter m at VB and
vss and bring no net charge to vm.
