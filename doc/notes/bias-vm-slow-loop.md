# Slow trim loop for the Vm buffer

We kept the small Vm buffer as the fast path and added a slow loop that trims its offset. An error amplifier compares vm, through 500 kOhm, with vmq. Its input pair is nfet_01v8_lvt, W 100 and L 20, and its load is a pfet_01v8_lvt mirror with 3.2 MOhm in each source. The amplifier integrates onto vt. A pfet on vt, with its own source resistor, feeds current into x, and an nfet on vn takes the same current out of x. The amplifier tail and the trim each take 0.25 uA. The buffer keeps vmq on its reference input, so the trim only has to cover its offset of about +-35 mV. A pfet_01v8 (standard) pair is not possible at 0.6 V, because at ss_cold it needs its source at 1.67 V. An nfet_01v8 pair leaves 45 mV for the tail.

Three things failed on the way.

With a pfet_01v8 mirror the diode node collapsed to 0.18 V. A long pfet_01v8 has a threshold of about 1 V, and together with the 0.3 V across the source resistor that leaves no headroom. The low-Vt mirror fixed this.

With an nfet trim device whose gate sat 0.35 V above the mirror diode, the amplifier had a systematic offset of -2.05 mV. The unequal drain voltages of its two input devices cause it, because the long low-Vt nfets still have only about 40 MOhm of output resistance at 0.125 uA. The trim device is now a pfet_01v8_lvt of twice the mirror width with half its source resistance, so that at equilibrium vt equals the mirror diode voltage at every corner. The nominal error is then -0.17 mV (tt), -0.15 mV (ss_cold) and -0.20 mV (ff_hot).

Start-up is not solved. In power-down vt floats up with the mirror to about vdd - 0.3 V, and after power-up it starts at 0 V. In both cases the trim starts far from its operating point and has to slew. The mirror diode node (3.5 MOhm against about 4 pF of gate) and vt (1.4 pF plus the trim gate) are two slow poles, and vm rang with a period of about 30 us. With the large mirror the startup testbench gives 52 us at tt and 80 us at ss_cold. With mirror W 4 and trim W 8 it gives 38 us and 50 us, all against 30 us. The start-up pulse st lasts only about 2 us, which is too short to preset vt. With 30 pF on vm and 10 kOhm in series, the kick is back within 0.14 mV by R.t3 at tt, and the rest level moves by -0.21 mV.

Over ten mismatch draws at tt, vm - VB/2 has a sigma of 0.34 mV with the large mirror and 0.36 mV with the small one. The amplifier pair alone predicts 0.17 mV, so the mirror, the divider and the trim path still need their share worked out. The block draws 5.6 uA at tt and has 36 MOSFETs.
