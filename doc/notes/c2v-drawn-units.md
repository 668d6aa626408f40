# C2V core in drawn units

The C2V core is written in the devices that its layout will contain. Every copy of the ibias diode is one nfet unit (W 0.5, L 8) and every copy of the bias_p diode one pfet unit (W 3.5, L 1), so each mirror ratio is a count of units and no longer depends on model bins. Groups of units are written with m and the same mult. The kit's mismatch term divides by the square root of mult, so a group gets the mismatch of its whole area, while LVS sees the parallel devices merged as usual. Junction areas are given per finger on 0.29 um strips, and a strip shared by two fingers is split between them.

| group | units or fingers | current at tt (uA) | drawn as |
|---|---|---|---|
| ibias diode | 2 nfet units | 0.52 | one pair |
| bias_p and cascode_p sinks | 1 nfet unit each | 0.26 each | single units with their own drain strip |
| folding sinks | 26 nfet units each | 6.6 each | two rows of 13 pairs, mass and ref alternating |
| output sink | 18 nfet units | 4.7 | nine pairs |
| bias_p diode | 1 pfet unit | 0.26 | single unit |
| cascode_n source | 2 pfet units | 0.52 | one pair |
| tail | 28 pfet units | 7.3 | 14 pairs |
| input pair | 8 fingers of W 17.5, L 0.5 a side | 3.6 a side | two rows, AABBBBAA over BBAAAABB |
| driver | 4 fingers of W 7.5, L 0.5 | 4.7 | sources at both ends and in the middle |
| reset compensation | 8 MIM units of 24.65 um | | 2 x 4 array, 9.84 pF at tt as before |

Each row of units and each row of the input pair ends in a dummy whose gate is tied off (vss for the nfet units, vdd for the pfets and the pair), so every active finger has shared strips on both sides.

## Folded current and sink noise

The diode is two units, so the reference branches can be single units, and the sinks are 13 times ibias against a tail of 14 times. The folded current is then 5.7 times ibias at every corner, measured in an operating point of the core with the bias block and the read load (scratch deck, rst low, schematic, 2026-12-21):

| corner | ibias (uA) | folded current before (uA) | folded current now (uA) | sink gm before (uS) | sink gm now (uS) | gm1 now (uS) |
|---|---|---|---|---|---|---|
| tt | 0.52 | 1.85 | 2.95 | 90.2 | 60.5 | 72.2 |
| ss_cold | 0.36 | 2.07 | 2.06 | 83.8 | 53.4 | 57.8 |
| ff_hot | 0.69 | 1.26 | 3.92 | 90.5 | 67.1 | 84.9 |

At L 8 a sink unit runs at a gm/Id of about 9 /V instead of 16 /V, and its flicker noise falls with the larger gate area (104 um2 a sink against 18 um2). Longer units were tried (see c2v-unit-length.md). The cascode_n diode is fed by two pfet units and is 12 um long, which puts the folding nodes 35 mV (ss_cold) to 60 mV (ff_hot) above the sinks' saturation voltage (see c2v-weak-diode-op.md for why it is not longer). The top mirror and its cascodes are W 7 for the larger folded current.

The noise testbench gives 2161 ug/rtHz at tt and 85 C, against 2236 before (signoff sim noise, schematic, 2026-12-21). The CDS-weighted output noise fell from 2.89 to 2.79 mV rms. Most of it comes from the bias block and the held gain stages (see c2v-noise-read-path.md). If those are unchanged, the C2V's own share has fallen from about 1.0 to about 0.66 mV rms, an estimate by difference that no per-device run has checked.

## Compensation switch

The compensation switch stays one standard nfet of W 1. In reset the output follows the mass up to 0.75 to 0.77 V, and at ss_cold the switch's resistance there rises well above the 33 kOhm nulling resistor. A pfet beside it would not help, since at ss_cold a pfet has 7.7 MOhm or more anywhere from 0.6 to 0.8 V. A low-threshold nfet of W 2 does conduct (on resistance with rst high, from a scratch DC deck):

| output level (V) | nfet W 1, ss_cold (kOhm) | lvt nfet W 2, ss_cold (kOhm) | lvt nfet W 2, tt (kOhm) |
|---|---|---|---|
| 0.60 | 5.6 | 1.1 | 0.66 |
| 0.70 | 26 | 2.1 | 0.81 |
| 0.77 | 129 | 5.5 | 0.99 |
| 0.80 | 289 | 10 | 1.09 |

It passed every block row, but the channel then lost its reset at ss_cold, because the 9.8 pF stayed on the output while a plate kick had it far up (see c2v-channel-reset-recovery.md). Near the 0.61 V rest level the standard switch has 5.6 kOhm at ss_cold, and the small-signal reset margin below is taken there.

## Results

Before is the core at 5d6a633, now is this core, both from `signoff sim signoff/woodamp.toml BENCH --corner X` (schematic, 2026-12-21).

| figure | tt before | tt now | ss_cold before | ss_cold now | ff_hot before | ff_hot now |
|---|---|---|---|---|---|---|
| c2v_ac gain_db (dB) | 88.4 | 86.6 | 90.4 | 91.6 | 85.1 | 80.2 |
| read PM (deg) | 79.4 | 81.1 | 82.4 | 80.7 | 79.2 | 82.3 |
| reset PM (deg) | 74.9 | 73.3 | 88.1 | 75.7 | 71.0 | 71.3 |
| c2v_ac pm_deg (deg) | 74.9 | 73.3 | 82.4 | 75.7 | 71.0 | 71.3 |
| read GBW (MHz) | 8.97 | 9.43 | 5.68 | 6.72 | 11.4 | 12.4 |
| gm1 (uS) | 73.9 | 72.2 | 57.7 | 57.8 | 88.7 | 84.9 |
| c2v_settle error_pct (%) | 0.041 | 0.042 | 0.032 | 0.042 | 0.048 | 0.045 |
| read baseline against vmq (mV) | 2.3 | -4.6 | -11.0 | -4.5 | -0.39 | 2.0 |
| core supply (uA) | 15.8 | 18.9 | 12.7 | 12.9 | 18.4 | 25.3 |

The core draws 3.1 uA more at tt than before, so it is that much over the C2V's 16 uA budget. Of that, 2.2 uA is the larger folded current and 1.0 uA the output sink. The ff_hot gain is lower with the folding nodes 75 mV higher, closer to the input pair's tail (see c2v-unit-length.md). The read baseline is the output at the end of reset against vmq. CDS removes it, but it uses output range (see c2v-reset-release-offset.md).
