# C2V settling: the reference is the output's final value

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

## The testbench now

Each run goes on for 10 us after R2.t11, and that sample is the second read's final value. The
error of the second read is its step against that final value, with the 0 g run's step and final
value taken out, and the error of the first read is its step against the same final value scaled by
the charge that the plates moved in each read. cfb_ff still prints the copy's capacitance,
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

This breaks the project's rule that a final value never comes from later in the same run: the
0 g run takes out the drift that the rule guards against, but the sample is still in the same run
as the read. It stands until the reference comes from a separate run or analysis, for example the
closed-loop gain of a powered copy of the core at low frequency, and the row stays on the pending
list until then.

The clean-clone CI run at 582e048 (2026-12-22) gave the same error_pct at every corner. The row is
met at ss_cold and missed at tt and ff_hot, and stays on the pending list.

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
