# VB/2 divider error from the power-down switch

With the divider switch xdsw at W 2 um, vmq sat 0.82 mV below VB/2 at tt and 1.1 mV below at ss_cold with no mismatch. The on resistance of the pfet, about 3 kOhm with 1.2 V of gate drive, is in series with the top resistor only. The divider resistors were also small for their job. Each was 0.35 um by 1320 um, and their mismatch alone gave vmq a sigma of 0.4 mV.

The switch is now W 10 um and each resistor is 1.2 um by 4855 um, with the same 1.3 MOhm. The nominal error of vmq is -0.16 mV at tt, -0.21 mV at ss_cold and -0.14 mV at ff_hot, and the mismatch sigma is 0.11 mV over ten draws. The larger resistors carry more parasitic capacitance, which lengthens the start-up time to 20.6 us at tt and 25.5 us at ss_cold.
