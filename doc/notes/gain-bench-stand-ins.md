# Gain-stage testbenches: figures that held without the circuit working

kd_tran, trim and gain_overload could pass with parts of the channel missing or mismodelled.

1. gain_overload's recovery_mv judged period 10, three periods after S had returned to rest. A
   memory error left by the overdrive reaches period 10 only through (1 - b)^2, about 0.04, so a
   memory error of about 30 mV referred to S (120 mV of Vctrl in period 8) would still have passed
   the 5 mV row (estimate from kd = 4 and b = 0.8). The
   expected value came from the carry 1 - b measured in periods 10 and 11 and went with its
   square, so 0.1 ns of edge shift moved the figure by 2.3 mV at ff_hot
   (gain-bench-bias-current.md).
2. vm came from an ideal source through 1 kOhm, and the plates were switched by four tgates 2.4
   times the excitation's, onto 0.8 pF to ground. The Vm buffer's recovery from the plate charge at
   R.t1, which reaches the derivative's clamp and hold, and the excitation's own switch charge
   were not in any of the three testbenches, and VB had no decoupling.
3. The overload's common mode had no mass, no C2V reset and no reset phase on the plates.
4. The stand-ins closed merge at D.t0, where rtl/sequencer.sv closes it at D.t1.

## Fix

The stand-ins are now written tick by tick from the sequencer's logic for one axis, including the
excitation lines (g, m, vb1, vb2, gnd1, gnd2) and the C2V reset (rst). The three testbenches take
vm from the bias block's own buffer (bias_vm_source in benches/bias_source.spice, with 2 pF for the
other two axes and the wire), drive two 0.495 pF plates on a mass node through the excitation
block, hold VB with the top level's 20 pF, and join the C2V stand-in to the mass through a copy of
the C2V's reset switch on rst. The stage still takes its current from the bias cell.

recovery_mv now judges the held Vctrl of period 8, the first period after the overdrive, through
the memory that it starts from. The memory is read as the derivative's output pair at R.t2 of
period 8, where the autozero holds the summing node. A second run of the same deck holds az closed
from R.t1 of period 4 to R.t3 of period 8, so the summing node stays at virtual ground while the
same capacitors merge and hold, and its memory is the linear recursion m[n] = b S[n] + (1 - b)
m[n-1] with nothing assumed about b. The difference of the two memories, times the memory-to-Vctrl
gain of about 10.8 taken from the 15 mV step of period 13, is the figure. The reference run also
gives b (carry_pct), and sample_shift_mv shows how far the overdrive moved the sample on the hold.
With every stand-in edge 0.1 ns slower (5.1 ns, a scratch copy of the ss_cold deck, ngspice,
2026-12-21) recovery_mv moved from 12.64 to 12.40 mV, where the same kind of shift moved the old
figure by 2.3 mV at ff_hot.

What the testbenches still leave out: the C2V, whose output stand-in returns to rest at D.t0 and so
gives the mass none of the reset kick that moves the channel's common mode at ff_hot
(gain-limit-level.md), the virtual ground that holds the mass in the reads, and the other two axes.

recovery_mv now misses at ss_cold (12.6 mV against 5). The memory of the overdriven run is 1.25 mV
below the reference, and 1.06 mV of that comes from the sample of period 7, which the overdrive
moved by 1.33 mV on the hold (sample_shift_mv). A scratch copy of the ss_cold deck that also saves
vm, the plates and the mass (ngspice, schematic, 2026-12-21) shows the path. At R.t1 of period 7
the plates come onto vm from VB + 0.35 V and VB - 0.35 V in the overdriven run and from VB in the
reference, and vm is 6.0 mV apart between the two at R.t2. At R.t3, when the hold is emptied into
the clamped node, vm dips to 583 and 587 mV, and at the baseline (R.t4) it is still 9 to 12 mV
low and 3.5 mV apart. It recovers in both runs by R.t11, and the dummy half, whose Cs sits on vm, follows
that recovery while the signal half does not, so a times the 3.5 mV lands on the sample. In period
6, with the opposite Vctrl, the kick at R.t2 has the opposite sign (+4.7 mV). We have not yet
found why the plates' charge on vm depends on Vctrl. One candidate is that plate 2 carries the
drain of the 6 um vb2 pfet directly while plate 1's is behind the 20 kOhm step resistor, so the
two plates differ in junction capacitance. At tt the same path gives 0.19 mV of sample shift and
1.8 mV of recovery_mv, and at ff_hot nothing. The channel drives vm and the plates the same way,
so this is a property of the circuit, not of the testbench.

The first held Vctrl in kd_tran (vctrl_mv) moved by up to 5.6 mV, mostly because that testbench
runs at the default reltol. kd_tran's settle_us reads about 1.5 ns at every corner before and
after, so its band crossing is not found where it is looked for, and the figure means nothing yet.

## Figures

signoff sim, schematic, 2026-12-21, before (commit 5d6a633) and after the change:

| gain_overload figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| out_high_mv | 289.1 | 289.2 | 340.4 | 340.5 | 234.2 | 234.5 |
| out_low_mv | 270.3 | 270.2 | 355.9 | 355.9 | 202.7 | 202.6 |
| vctrl_peak_mv | 278.7 | 278.7 | 346.4 | 346.4 | 217 | 217 |
| cm_peak_mv | 11.49 | 11.51 | 9.527 | 9.595 | 18.15 | 18.38 |
| recovery_mv | 0.02427 | 1.838 | -0.6088 | 12.64 | -2.443 | 0.07006 |
| memory_mv | - | -124.6 | - | -128 | - | -124 |
| memory_ref_mv | - | -124.5 | - | -126.8 | - | -124 |
| sample_shift_mv | - | 0.1907 | - | 1.329 | - | 0.0004 |
| memory_gain | - | 10.72 | - | 10.1 | - | 10.95 |
| kd_after | 3.996 | 3.997 | 3.773 | 3.772 | 4.084 | 4.076 |
| carry_pct | 20.06 | 20.08 | 20.3 | 20.19 | 20.65 | 19.97 |
| drift_mv | 1.107 | 0.216 | 1.083 | 0.2228 | 0.9846 | 0.2289 |

| kd_tran figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| kd | 3.994 | 3.999 | 3.773 | 3.78 | 4.148 | 4.15 |
| kd_late | 4.337 | 4.436 | 4.184 | 4.192 | 4.552 | 4.531 |
| vctrl_mv | -4.773 | 0.8509 | 3.005 | 2.787 | -1.127 | 2.543 |
| memory_mv | -7.09 | -8.688 | -8.124 | -8.28 | -9.127 | -8.993 |
| cm_err_mv | 11.02 | 11.22 | 5.072 | 5.186 | 17.87 | 18.1 |
| settle_us | 0.001556 | 0.001556 | 0.001556 | 0.001556 | 0.001456 | 0.001556 |
| idd_ua | 2.547 | 2.546 | 2.011 | 2.011 | 3.186 | 3.184 |
| ibias_ua | 0.5187 | 0.5187 | 0.3604 | 0.3604 | 0.6926 | 0.6926 |

| trim figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| vctrl_00000_mv | 37.6 | 37.59 | 29.58 | 29.67 | 40.74 | 41.01 |
| vctrl_01111_mv | 3.871 | 3.902 | 3.712 | 3.837 | 4.831 | 4.818 |
| vctrl_10000_mv | 1.057 | 1.156 | 2.828 | 2.857 | 2.169 | 2.366 |
| vctrl_10001_mv | -1.153 | -1.065 | 1.048 | 1.114 | -0.01137 | -0.1034 |
| vctrl_11111_mv | -32.56 | -32.51 | -23.04 | -22.96 | -34 | -33.87 |
| up_mv | 36.54 | 36.43 | 26.75 | 26.82 | 38.57 | 38.64 |
| down_mv | 33.62 | 33.66 | 25.86 | 25.82 | 36.16 | 36.23 |
| lsb_mv | 2.512 | 2.484 | 1.332 | 1.362 | 2.421 | 2.461 |
| monotonic | 1 | 1 | 1 | 1 | 1 | 1 |

The hold testbench ran once at ff_hot without mismatch for the new drift row (signoff sim, 915 s):
hold_drift_mv 1.36, vctrl_jump_mv 0.29, enable_change_mv 0.30 and s_spread_mv 0.020. An earlier
call at ff_hot before that row existed ran the four mismatch samples of the tt rows there instead,
and gave a drift of 3.22, 2.06, 5.11 and 1.32 mV (samples 1 to 4) and a largest jump of 0.37 mV.
No row judges mismatch at ff_hot, so those figures are recorded here only.

## kd_tran's plate settling

kd_tran's settle_us read about 1.5 ns at every corner, because it measured the stage's outputs
over a two-tick window rather than the plates. It now takes the plates' difference from D.t3 of
period 6 until it first comes within 2 % of the held value. That gives 3.75 us at tt, 3.80 us at
ss_cold and 3.56 us at ff_hot (signoff sim, schematic, 2026-12-21), so the plates settle by about
D.t11. The outputs first fall to about 40 % of Vctrl when the plates join, and the stage's loop,
with its small feedback factor and the plates on its outputs, brings them back over eight ticks.
The refresh of the other two axes' reset phases dips the held difference by about 4 % for a few
ticks, which is why the first entry into the band is taken.
