# Gain stage: trim gates precharged above VB, and a mid-code step of unlike devices

The trim gates were charged during autozero through an nfet from the bit line, so they stopped near vdd - Vth. At ff_hot that is about 1.68 V against VB = 1.176 V on the trim devices' sources, so the devices conducted while the offset was being stored. The autozero loop gain fell from 52.6 dB to 30 to 36 dB for every code but 10000, and the full scale ran from +-10.6 mV at ss_cold to +-27 mV at ff_hot. No bench had used a code other than 10000.

Each bit now charges its gate from VB through two lvt nfets in series, one gated by az and one by the bit. The gate then stops at VB, or at vdd - Vth where that is lower (about 1.07 V at ss_cold), so a trim device never has positive gate drive during autozero. Its charge still moves only when the slow clear nfet drops the gate after autozero has ended, so the trim is not stored with the offset. The trim testbench shows this: if a code acted during autozero, codes 00000 and 11111 would hold almost the same Vctrl as 10000.

With the sign element as a single 3.36 um device the step from 01111 to 10000 changed sign between corners, because a 16-unit device and the four narrow devices that make 15 units do not carry charge in proportion to their width. The sign element is now a copy of bits 3 to 0 on the other summing node plus one more bit-0 pair, and every element is 1.2 times wider so that the range covers 15 mV at ss_cold. The gates of the sign element are charged through 1.26 um devices, so that they reach the same level as the bits' gates within the tick. This also puts six device terminals on each summing node, which balances the gmin leakage described for the held-Vctrl drift: drift_mv in gain_overload (the held Vctrl at 0.12 V over the last 15.5 us of a period) went from -0.63 mV to -0.02 mV at tt.

trim testbench, held Vctrl in mV at the end of the third period after release (signoff sim, schematic, 2026-12-20):

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 00000 | 22.52 | 17.49 | 24.58 |
| 01111 | 1.15 | 1.13 | 1.43 |
| 10000 | 0.55 | 1.60 | 0.56 |
| 10001 | -0.89 | 0.53 | -1.29 |
| 11111 | -20.80 | -14.72 | -22.80 |

Code 00000 raises Vctrl and 11111 lowers it. At ss_cold the 01111 code still lands 0.47 mV below 10000, about 1.3 LSB from where it belongs, so the monotonic row is not met there. The testbench runs at reltol 1e-4 because at the default tolerance code 10000 moved by up to 3 mV between runs that differ only in devices that code leaves untouched.

With kd lowered to 4 the feedback capacitors doubled, so every trim element was made twice as wide
to keep about 1 mV a step. The sign element then came out about one unit short at every corner
(code 01111 read 0.1 to 0.3 mV below 10000), so it got a second bit-0 pair. The trim testbench then
gave 15.8 to 24.9 mV each way and a monotonic code at tt, ss_cold and ff_hot, and at ss, 1.98 V,
-40 C and ff, -40 C (signoff sim, schematic, 2026-12-21).
