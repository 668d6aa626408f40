# Gain stage: held Vctrl drooped at ff, 85 C and 1.62 V

At the crossing of fast transistors, 85 C and 1.62 V (VB 1.224 V) kd_tran gave kd 6.04 against 8.00 at tt, although gain_ac still showed 48 dB. The amplify phase was not at fault. The held difference reached -0.172 V by the end of amplify, as at tt, and then decayed through the hold to -0.130 V by the end of the period, while the summing nodes stayed put. The charge was leaving Cf through the autozero switches. Their lvt pfets are off with the gate at vdd, and at 1.62 V and VB + Vctrl on the output that is only about 0.3 V of off bias. At 85 C on fast silicon the 0.35 um device leaked about 20 pA, which is enough to move the output by 0.7 mV/us against 30 fF. At 1.98 V the off bias is 0.4 V larger and the leak three to four decades smaller, so ff_hot did not show it.

The autozero pfets are now 1 um long. kd_tran then gives kd 7.96 at that crossing, and 7.93 at tt, 7.55 at ss_cold and 8.24 at ff_hot (signoff sim, schematic, 2026-12-20, before the cascode-bias diode was lengthened), with memory_mv unchanged. The autozero phase margin in gain_ac fell by about 4 deg (67.0 deg at tt, 65.0 deg at ss_cold), still above the 55 deg row.
