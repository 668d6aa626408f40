# C2V read noise above the stretch target

The noise testbench gives 739 ug/rtHz at tt and 85 C (709 at ss, 766 at ff), against the 300 ug/rtHz stretch row. The kT/C of the two 1 pF samples is only 75 ug/rtHz of it. The C2V output noise after CDS weighting is 970 uV rms, against about 380 uV that the row allows.

The folding sinks are the cause. Each carries 5.3 uA in moderate inversion, because it copies the ibias diode, so its gm (about 88 uS) is larger than gm1 (65 uS). Each sink gives 590 uV rms at the output after CDS (475 uV thermal, 350 uV flicker). Each input device gives 245 uV and each top mirror device 180 uV. Even the input pair alone would give about 250 ug/rtHz.

This is not fixed in the present cut. Source degeneration of the sinks with res_high_po (about 33 kOhm, 0.18 V), fed from a degenerated reference branch, would cut their thermal noise about three times. Longer sinks would cut the flicker part. Meeting 300 ug/rtHz with margin also needs more gm1 than the 16 uA budget gives at the present split.

The estimate now includes every source of the read path, and degenerated sinks were tried and taken out again (see c2v-noise-read-path.md).
