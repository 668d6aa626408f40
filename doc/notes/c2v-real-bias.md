# C2V targets with the bias block's own current

The C2V testbenches fed the core from an ideal 0.5 uA source at every corner. The bias block gives 0.36 uA at ss_cold and 0.69 uA at ff_hot, because its current is PTAT over the poly resistor. With that current at ss_cold the core had gm1 = 50.7 uS, a read GBW of 4.1 MHz and a read time constant of 0.40 us, against block targets of 55 uS, 5.3 MHz and 0.35 us.

The spread of the bias current is not the fault. A PTAT current over a resistor is what holds the gm of a weak-inversion pair roughly constant, and the pair (W 60, L 0.5) sat in moderate inversion at -40 C, where its gm/Id was only 21.6 /V. Scaling the C2V's mirrors up would have pushed it past its 16 uA budget at tt. We widened the input pair to W 140, which moves it further into weak inversion, and cut the Miller capacitor from 1.37 pF to 1.1 pF, since the read loop had 82 to 84 deg of margin. The supply current did not change.

| signoff sim c2v_ac, schematic, 2026-12-20 | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias current into the core (uA) | 0.519 | 0.360 | 0.693 |
| gm1 (uS) | 73.9 | 57.7 | 88.7 |
| read GBW (MHz) | 9.0 | 5.7 | 11.4 |
| read time constant (us) | 0.21 | 0.29 | 0.18 |
| read PM (deg) | 80.5 | 83.2 | 80.3 |
| reset PM (deg) | 75.1 | 88.5 | 71.3 |
| open-loop gain (dB) | 88.4 | 90.4 | 85.1 |
| core supply current (uA) | 15.8 | 12.7 | 18.4 |

Note that the C2V testbench needs starting guesses (.nodeset) for its operating point. Without them Newton fails at ss_cold once the bias block is in the circuit, and ngspice falls back to a transient operating point that leaves the read loop latched at a rail. The testbench now prints no figure when the loop inputs are more than 20 mV apart.
