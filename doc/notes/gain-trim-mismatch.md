# Gain stage: mid-code trim elements set the untrimmed offset

With the channel's offset bench at tt (10 mismatch seeds, Vctrl of x after its first damping phase) the spread was a sigma of 2.4 mV. Mid-code 10000 set bit 4, so a 16-unit element on sum1 moved about 1 fC at autozero release, and an always-set element of the same size on sum2 balanced it. Their mismatch (the threshold of each set device, which fixes the precharge level, and the near-threshold channel charge of the elements themselves) reaches the outputs directly, because the island charge is set afresh at every release and nothing later takes it out. With both elements disconnected the same seeds gave a sigma of 1.7 mV.

Bit 4 is now a sign bit. When it is clear, an inverter on trim4 sets a single 16-unit element on sum2, and when it is set nothing large moves. The transfer is the same as before (code 10000 neutral, one LSB of 1.26 mV at tt, code 00000 at +19.1 mV and 11111 at -20.0 mV from kd_tran), the stage uses one device fewer, and the offset bench now gives a sigma of 1.8 mV with a 3 sigma interval of -5.9 to +4.8 mV.

We also checked whether the 24 mV drop of the summing-node common mode between autozero and hold was amplified by the noise gain of about 34. Because Y floats through autozero, C1 keeps its charge and each hold is compared with the previous hold rather than with the autozero point. In period 4 the differential summing-node voltage differed from period 3 by about 5 uV, worth 0.1 mV of Vctrl, so the common-mode shift is not what sets the offset.
