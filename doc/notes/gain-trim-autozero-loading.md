# Gain stage: trim devices loading the autozero loop

The first trim version drove the gates of its overlap devices (drain on sum1, source on VB) to vdd during autozero. At tt the autozero loop gain fell to 33 dB, and at ff_hot it never crossed 0 dB, because with 1.98 V on the gate and VB 1.18 V on the source the devices turned on and tied the summing nodes to VB. The offset was then not stored.

The gate nodes are now charged through an nfet pass device gated by az or force, so they stop near vdd - Vth, below VB plus the devices' threshold. A slow nfet gated by the NOR output clears them after release. The LSB measured 0.8 mV at ss_cold, 1.3 mV at tt and 2.2 mV at ff_hot of Vctrl, with a range of about 20 LSB on either side of mid-code.
