# Gain stage: amplify phase too slow for the R.t3 step

The first transient run gave a held Vctrl in a period with unchanged S that carried about 18 % of the previous period's Vctrl. The cause was the closed-loop settling in the amplify phase. When conn closes at R.t3 the summing nodes take the step -C1 alpha S[n-1], and the clamp opens one tick later at R.t4. With a feedback factor near 0.025 and 120 fF of CMFB sense capacitance on each output, the loop time constant was about 0.6 us, so the summing nodes were still moving when X and Y were left floating. The residue then rode on Y into the signal sample.

We cut the sense capacitors to 20 fF each, moved the refresh capacitors (which only reach the outputs during ref, in reset phases) to 150 fF, and raised the pair current to about 0.75 uA a side. The carry-over is now about 8 % (memory_mv in kd_tran, -6.8 mV after a -86 mV Vctrl at tt). Closing it further needs a faster amplify loop or a hold capacitor on Y, and it is still open.
