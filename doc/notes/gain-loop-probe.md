# gain_ac: a single voltage probe misreads the CMFB loop

A plain series voltage source between cmc and the load gates gave a CMFB return ratio that flattened at +4.4 dB up to 1 GHz, so no crossover was found. The load gates present about 90 fF against the 40 fF of sense capacitance on cmc, so the probe's high-impedance assumption does not hold there. The bench now uses Tian's voltage and current runs at every break, which include the loading of the break.

A second trap in the same bench was `alter ... dc = $&vdd` after an ac run, which reads the AC value of node vdd (zero) and silently left conn open in the amplify case. The supply value is now copied into a string variable right after the operating point.
