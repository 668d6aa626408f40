# Read noise with every source of the read path

The noise testbench gave 739 ug/rtHz at tt and 85 C. It fed the C2V from an ideal current, held the mass plates on an ideal VB, silenced the vmq filter resistor and added the derivative's kT/C straight at the C2V output. It now takes the read configuration after the step as the channel has it: the bias block with its own noise, the x plates on VB and vss through the excitation block, the y and z plates held on their gain stages (holding, with DC-only inductor paths for their floating nodes), and the three derivatives. Three sampled terms are added to the CDS-weighted output noise: vm and the plate switches frozen on the x plates when m opens at R.t3 (they reach the output with 2 C0/Cfb), and the kT/C left on the derivative hold at R.t4 and R.t11, referred through the measured divider alpha.

With every source in, the first estimate was 2201 ug/rtHz at tt. A run with per-device contributions (tt, 85 C, 20 points a decade, so its total of 2.51 mV is a little below the testbench's 2.72 mV) splits the CDS-weighted output noise of the final circuit as follows:

| source | rms at the C2V output, after CDS (uV) |
|---|---|
| bias block (mostly the reference core, xp2, xn1, xn2) | 1980 |
| y gain stage holding, through its plates | 1020 |
| z gain stage holding, through its plates | 1020 |
| C2V (input devices 250 each, top mirror 190 each, sinks 150 each) | 530 |
| x gain stage | 70 |

Most of the bias block's share reaches the output through the y and z gain stages, whose tail current copies the reference. Their outputs then carry common-mode noise onto the held plates, and 4 C0 moves it onto the mass. The plan budgeted 0.07 fC for the held plates, and this is about 1.2 fC. The sampled terms add 401 ug/rtHz for the plates (vm is 260 uV rms) and 86 ug/rtHz for the derivative. The divider alpha is 0.75 rather than 0.5, because the gain stage input is pseudo-differential and its summing node follows half of a single-ended step.

In the C2V the folding sinks were the largest part (590 uV each). Each nfet copy of ibias now has about 0.12 V of res_high_po in its source (the input diode, the bias_p and cascode_p sinks, the folding sinks and the output sink), and the cascode_n diode is two weak devices in series to lift the folding nodes over that drop. The sinks now give 150 uV each and the core 530 uV instead of 1000 uV, and the folded current stays between 1.4 and 1.8 uA over the corners instead of 0.8 to 3 uA. The costs are 5 dB of open-loop gain at ff_hot (80.2 dB) and sinks at the edge of saturation at ss_cold (65 mV across, 76 mV saturation voltage), where the gain is still 93 dB.

| signoff sim noise at 85 C, schematic, 2026-12-20 | tt | ss | ff |
|---|---|---|---|
| estimate (ug/rtHz) | 2100 | 1743 | 2591 |
| continuous sources after CDS (ug/rtHz) | 2059 | 1697 | 2556 |
| x plates frozen at R.t3 (ug/rtHz) | 401 | 389 | 416 |
| derivative kT/C (ug/rtHz) | 86 | 85 | 86 |

We also tried 10 pF from vp to vdd in the bias block, which filters the core's noise before the output mirrors. It cut the bias share from 2.0 to 0.71 mV, but the start-up at ss_cold grew from 25.5 to 49.5 us, against 30 us, so it was not kept. The row is not met. It needs a quieter common mode on the held gain-stage outputs (or its noise kept off the plates during a read), a filtered or quieter reference for the gain stages that still starts within 30 us, and a lower-noise Vm buffer.
