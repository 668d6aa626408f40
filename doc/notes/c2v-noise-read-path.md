# Read noise with every source of the read path

The noise testbench gave 739 ug/rtHz at tt and 85 C. It fed the C2V from an ideal current, held the mass plates on an ideal VB, silenced the vmq filter resistor and added the derivative's kT/C straight at the C2V output. It now takes the read configuration after the step as the channel has it: the bias block with its own noise, the x plates on VB and vss through the excitation block, the y and z plates held on their gain stages (holding, with DC-only inductor paths for their floating nodes), and the three derivatives. Three sampled terms are added to the CDS-weighted output noise: vm and the plate switches frozen on the x plates when m opens at R.t3 (they reach the output with 2 C0/Cfb), and the kT/C left on the derivative hold at R.t4 and R.t11, referred through the measured divider alpha.

The estimate is now 2201 ug/rtHz at tt (1855 at ss, 2669 at ff, all at 85 C; signoff sim noise, schematic, 2026-12-20). The CDS-weighted output noise of the continuous sources is 2.86 mV rms, split as follows in a run with per-device contributions (tt, 85 C):

| source | rms at the C2V output, after CDS (uV) |
|---|---|
| bias block (mostly the reference core, xp2, xn1, xn2) | 2000 |
| y gain stage holding, through its plates | 1030 |
| z gain stage holding, through its plates | 1030 |
| C2V (folding sinks 590 each, input devices 250 each) | 1000 |
| x gain stage | 70 |

Most of the bias block's share reaches the output through the y and z gain stages, whose tail current copies the reference. Their outputs then carry common-mode noise onto the held plates, and 4 C0 moves it onto the mass. The plan budgeted 0.07 fC for the held plates, and this is about 1.2 fC. The sampled terms add 401 ug/rtHz for the plates (vm is 260 uV rms) and 86 ug/rtHz for the derivative. The divider alpha is 0.75 rather than 0.5, because the gain stage input is pseudo-differential and its summing node follows half of a single-ended step.

We tried two changes, and neither was kept.

- 10 pF from vp to vdd in the bias block filters the core's noise before the output mirrors. It cut the bias share from 2.0 to 0.71 mV, but the start-up at ss_cold grew from 25.5 to 49.5 us, against 30 us.
- About 0.12 V of res_high_po in the source of every nfet copy of ibias in the C2V (the input diode, the bias_p and cascode_p sinks, the folding sinks and the output sink), with the cascode_n diode made of two weak devices in series to lift the folding nodes over that drop. The sinks then gave 150 uV each instead of 590 uV and the core 530 uV instead of 1000 uV, so the estimate fell to 2100 ug/rtHz at tt, and every block row still held at the three corners and the crossings. But the folded current at ss_cold fell from 2.0 to 1.4 uA, and the channel at ss_cold failed (see c2v-reset-slew.md).

The row is not met. It needs a quieter common mode on the held gain-stage outputs (or its noise kept off the plates during a read), a filtered or quieter reference for the gain stages that still starts within 30 us, and a lower-noise Vm buffer. The C2V's own share could then be cut with degenerated sinks once the reset slew has its own current.
