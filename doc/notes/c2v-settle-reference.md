# C2V settling: read instant and reference

The settling testbench read the signal at R.t12, one tick after the derivative's hold switch opens at R.t11, and took its reference from a point 20 us later in the same run. At ff_hot that later point drifts by 0.053 % every 20 us, as junction leakage charges the floating mass, so the reference moved with the length of the run.

The testbench now reads both samples 5 ns before the edges that end them (R.t4 for the baseline, R.t11 for the signal). The reference is the charge that the two plates moved between those instants, times their capacitance, over the value of Cfb at the corner, which a copy of the feedback capacitor gives from its admittance at 1 MHz. The core takes its current from the bias block, vmq comes from the bias block's divider, and the plates are driven by the x excitation block on the tick table.

With that reference a second effect appeared. The read step draws about 0.6 pC from VB through its 1 kOhm source, and the resulting dip (its area is the source resistance times the charge, whatever the decoupling) reaches vmq through the divider. vmq is still 22 to 24 uV low at R.t11, and the C2V passes it to its output with a gain of about 11.6. Every read then moves by 0.2 to 0.45 mV, whatever the sign of the charge. It is the same in every period, so CDS and the derivative remove it, but against the ideal charge it reads as 0.27 % (tt) to 0.58 % (ss_cold) on an 8 g step. A fourth run with no charge step (0 g) measures this shift. error_pct is the error of the 8 g step with the 0 g shift taken out, and error_total_pct and offset_mv print the rest.

| signoff sim c2v_settle, schematic, 2026-12-20 | tt | ss_cold | ff_hot |
|---|---|---|---|
| error_pct, worse 8 g sign (%) | 0.041 | 0.032 | 0.048 |
| 16 g error (%) | 0.040 | 0.039 | 0.048 |
| error against the ideal charge alone (%) | 0.27 | 0.58 | 0.32 |
| shift of a 0 g read (mV) | -0.21 | -0.44 | -0.26 |
| 8 g steps (mV) | -89.0, +83.8 | -83.5, +72.7 | -96.8, +95.8 |
| output range, 8 g either sign (V) | 0.511 to 0.684 | 0.517 to 0.673 | 0.489 to 0.682 |
| lowest output, 16 g (V) | 0.425 | 0.438 | 0.393 |
| Cfb at the corner (fF) | 500 | 564 | 440 |

The 8 g steps differ by sign because vm sits a few millivolts from VB/2 and the plates then carry common-mode charge, which is part of the reference. With the earlier core (input pair W 60, Miller 1.37 pF) the same testbench gave 0.079 % at ss_cold and a 0 g shift of -0.91 mV.
