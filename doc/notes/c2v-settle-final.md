# C2V settling: the final value, and the vmq filter that spoiled it

The specification holds the C2V output within 0.2 % of final at the end of the read phase.
c2v_settle took its reference from the charge that the x plates moved over the capacitance that an
unpowered copy of the drawn core shows between out and mass (534.7 fF at tt), and every read on the
extracted core missed by 0.8 to 1.3 % (doc/notes/c2v-layout.md).

## The copy's capacitance is not the core's

Two scratch runs of the c2v_settle deck at tt (the run folder's own netlist, extracted core, 8 g and
0 g, 2026-12-21) were carried on for 20 us after R2.t11, where nothing switches any more. The 0 g
run drifts as much as the 8 g run (about -0.37 mV every 5 us at tt), so their difference is flat:

| instant after R2.t11 | 0 | 3.2 us | 8.2 us | 13.2 us | 20 us |
|---|---|---|---|---|---|
| 8 g minus 0 g output (mV) | -81.637 | -81.622 | -81.613 | -81.611 | -81.609 |

The charge difference of the two runs is 43.15 fC, so the powered core settles as 529 fF, 1.1 %
less than the copy's 534.7 fF. In the copy the supplies are at 0 V and the internal nodes float, so
nodes such as stage1, tied to out by the 1.1 pF Miller capacitor, follow the output and bring their
own wiring capacitance to the mass into the measurement (an estimate from the extracted netlist,
where stage1 and comp_cap have 0.5 fF and 1.4 fF to mass; not traced further). The schematic core
has no such wiring, which is why the same reference served it.

## A later sample of the same run (2026-12-21, replaced)

Each run went on for 10 us after R2.t11, and that sample was the second read's final value. The
error of the second read was its step against that final value, with the 0 g run's step and final
value taken out, and the error of the first read was its step against the same final value scaled by
the charge that the plates moved in each read. cfb_ff printed the copy's capacitance,
cfb_settled_ff the capacitance that the settled output shows, and copy_excess_pct the difference.

| signoff sim c2v_settle, extracted core, 2026-12-21 | tt | ss_cold | ff_hot |
|---|---|---|---|
| error_pct (%) | 0.232 | 0.181 | 0.690 |
| first read, +8 g / -8 g (%) | 0.232 / 0.013 | 0.126 / 0.139 | 0.690 / 0.181 |
| second read, +8 g / -8 g (%) | 0.031 / 0.142 | 0.179 / 0.181 | 0.441 / 0.247 |
| 16 g, first / second read (%) | 0.182 / 0.222 | 0.117 / 0.176 | 0.480 / 0.360 |
| cfb_ff, copy (fF) | 534.7 | 598.9 | 475.4 |
| cfb_settled_ff (fF) | 528.7 | 594.8 | 472.9 |
| offset_mv, 0 g shift (mV) | -1.37 | -1.27 | -3.28 |

This broke the project's rule that a final value never comes from later in the same run, and the
section below replaces it with a separate analysis. The clean-clone CI run at 582e048 (2026-12-22)
gave the same error_pct at every corner.

## The slow part at ff_hot: vmq

At ff_hot the 8 g read is 0.47 % above its final value at R2.t11 and relaxes to it over about
10 us. Copies of the ff_hot deck (the run folder's netlist, 8 g and 0 g, 2026-12-21) went on to
101.75 us, one with the output sampled often and one with every node of the core and the bias
block sampled at R2.t4, R2.t11 and 1.7, 5.2 and 18.2 us after it:

| after R2.t11 | 0 | 0.75 us | 1.75 us | 3.25 us | 5.25 us | 8.25 us | 13.25 us | 30 us |
|---|---|---|---|---|---|---|---|---|
| 8 g minus 0 g output (mV) | -89.946 | -89.866 | -89.781 | -89.693 | -89.621 | -89.569 | -89.539 | -89.531 |

| 8 g minus 0 g (uV) | R2.t4 | R2.t11 | +1.7 us | +5.2 us | +18.2 us |
|---|---|---|---|---|---|
| vmq | -27.5 | -31.2 | -18.7 | -6.7 | -0.1 |
| vm | -28.8 | -32.6 | -19.7 | -7.1 | -0.1 |
| mass | -28.7 | -32.3 | -19.3 | -6.7 | +0.3 |

No other node of the core or the bias block differs between the two runs by more than 1 uV, but
for the bias block's buffer tail, which follows vm. So the 8 g read and the reset after it leave
vmq about 30 uV lower than the 0 g run does, vmq relaxes with the time constant of its filter
(650 kOhm and 6 pF, 3.6 us by the cell's own comment), and the C2V passes vmq to its output with
the gain of its feedback factor, about 1 + 5.5 pF / 0.47 pF = 12.6, so 31 uV make about 0.4 mV of
output. The charge that moves vmq is not traced to one device; the C2V's reference-side input
transistors (eight fingers of W 17.5 L 0.5, some 0.4 pF from gate to the tail, estimated) and the
Vm buffer's input on vmq are the candidates, both moved by the mass's excursion in the reset phase.

## The final value from a separate analysis (2026-12-22)

c2v_settle now takes the final value from a small-signal analysis of the powered circuit, run
before the transients. Every control source holds, as its DC value, the state at the end of a read
(reset open, x plate 1 on VB and plate 2 on ground, y and z on their stages); each transient still
starts from its PWL value at time 0. A 10 GOhm resistor from out to the mass gives the mass a DC
level for that operating point and is opened (1e20 Ohm) before the transients, and a current
source into the mass carries the AC signal and no transient current. With I into the mass the
output is -I/Y, and far below the core's dominant pole Im(Y)/w = Cfb + (Cfb + Cmass)/A, the
capacitance that a charge step sees once the read has settled. The bench takes it at 1 Hz and
prints it at 10 Hz too; they agree to 0.002 %. The same analysis with the output moved by -80 to
+40 mV (a DC current into the mass) gave the same 531.395 fF at tt, so the figure does not depend on
the output level. The error of each read is its step less the 0 g run's step, against the charge
that the x plates moved less the 0 g charge, over that capacitance. The runs now end at R2.t11.

| analysis at the end of a read, extracted core | tt | ss_cold | ff_hot |
|---|---|---|---|
| settled capacitance, 1 Hz (fF) | 531.395 | 595.614 | 471.086 |

This reference shows what the later sample hid. Copies of the tt and ff_hot decks of the
clean-clone CI run at 582e048 (old bias block), 8 g and 0 g, went on to 180 us with vmq, vm, the
mass and all plates sampled. The 8 g minus 0 g output of the second read settles to a constant, and
that constant is 0.51 % (tt) and -0.40 % (ff_hot) away from the charge over the settled capacitance:

| after R2.t11, 8 g minus 0 g | 0 | 1 us | 3 us | 10 us | 20 us | 40 us | 107 us |
|---|---|---|---|---|---|---|---|
| tt, against the final value (%) | 0.544 | 0.538 | 0.527 | 0.513 | 0.510 | 0.510 | 0.510 |
| ff_hot, against the final value (%) | 0.060 | -0.056 | -0.209 | -0.377 | -0.401 | -0.402 | -0.402 |
| ff_hot, vmq (uV) | -31.2 | -23.3 | -13.0 | -1.7 | -0.1 | 0.0 | 0.0 |

At R2.t4, where the second read takes its baseline, vmq was still 35 uV (tt) and -27 uV (ff_hot)
apart between the two runs, left by the first read and the reset after it, and the C2V passes vmq
about twelve times to its output. The baseline carries that offset, and the output 10 us later
carries it too, so a final value sampled in the same run took it out of the error. The read's step
is wrong by that much all the same: it is a settling error of the read, which CDS does not remove,
because vmq differs between the baseline and the signal. The y and z plates also stay 20 uV (tt)
and 48 uV (ff_hot) apart between the two runs to the end, what their common-mode refresh keeps of
x's 8 g read; over their four plates that is about 0.1 % of the step at ff_hot, and it does not move
during a read.

The new testbench on the old bias block (scratch copies of the signoff sim run folders, tt and
ff_hot, 2026-12-22) gives 0.544 % at tt (first read 0.281 %, second 0.544 / 0.411 %) and 0.363 % at
ff_hot (first read 0.306 %, second 0.059 / 0.363 %). The first read's error is the same for +8 g,
-8 g and 16 g to 0.001 %, as a residue of a linear settling is.

## vmq: a quarter of the resistance behind four times the capacitance

The kick that a read and a reset leave on vmq is charge into a node of 6 pF behind 650 kOhm. The
divider is now 325 kOhm a side (W 2.4, L 2427.5, the same area, so the same ratio matching) behind
24 pF (four units of the same MIM), so the same charge moves vmq a quarter as much and relaxes with
the same 3.6 us time constant, which the start-up row needs. The divider draws 1.84 uA from VB
instead of 0.46 uA; the power-down switch is four W 10 units, to keep its drop. The kT/C of vmq falls
to a quarter.

| signoff sim, extracted core, 2026-12-22 | tt | ss_cold | ff_hot |
|---|---|---|---|
| c2v_settle error_pct (%) | 0.164 | 0.121 | 0.121 |
| first read, +8 g / -8 g / 16 g (%) | 0.088 / 0.087 / 0.088 | 0.084 / 0.075 / 0.088 | 0.095 / 0.095 / 0.095 |
| second read, +8 g / -8 g / 16 g (%) | 0.164 / 0.127 / 0.101 | 0.121 / 0.099 / 0.126 | 0.029 / 0.121 / 0.064 |
| offset_mv, 0 g shift (mV) | -1.14 | -1.13 | -2.92 |
| reset_memory_mv (mV) | 0.015 | 0.061 | 0.009 |
| startup time_us (us) | 19.17 | 23.76 | 15.04 |
| startup vmq_err_mv (mV) | -0.160 | -0.209 | -0.144 |

The row is met at every corner. The noise bench (signoff sim, tt, 85 C) gives 1351 ug/rtHz against
1365 in the clean-clone CI run at 582e048; the C2V's CDS-weighted term falls from 1705 to 1686 uV.
