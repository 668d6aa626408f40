# Vm buffer offset under mismatch

In a mismatch sample at tt, vm sat 12 mV below VB/2, and the read step then put 12 fC of common-mode charge on the mass. Ten mismatch draws of the startup testbench give a sigma of 8.5 mV for vm - VB/2, against about 0.33 mV needed for 1 mV at 3 sigma. A DC sensitivity run (1 mV in series with each gate, Pelgrom constants of the combined kit models) agrees with it. The low-Vt input pair (W 4, L 1, 10.9 mV um) gives 5.4 mV from each device and the nfet mirror (W 1, L 2) 2.3 and 2.8 mV, because the mirror sits in weak inversion and its gm is as large as that of the pair. The sink xb6 adds 0.4 mV, since the gain at x is only about 4. The divider added 0.4 mV, and it is now fixed (see bias-divider-switch.md).

The first attempt sized the pair for the target: low-Vt pfets of W 240 and L 20 (the kit models stop at L 20.2), a mirror of W 30 and L 5 with 0.4 MOhm source resistors, and a 2 pF capacitor in series with the 2 MOhm resistor at x, so that the DC gain there is no longer limited. At DC this works, with a predicted sigma of 0.28 mV and a nominal error of -0.1 mV. In the kick test (1.6 pF at VB switched onto vm, 5 pF load), vm fell 72 mV below VB/2 at R.t3 and needed about 4 us to recover, and the pair's gate-source capacitance pulled vmq down by 4 mV. The drain and tail capacitance of the large pair brings the poles at x and at the mirror below the loop crossover, and the series capacitor holds the charge left by the slew at x. The same pair in the standard pfet (W 60, L 20) oscillated at tt and latched up at ss_cold.

A version with four times the gate area everywhere (pair W 8 L 2, mirror W 2 L 4, sink W 4 L 4) halves the sigma to 4.3 mV but leaves vm 5 mV (tt) and 8 mV (ss_cold) off at R.t3, so it was not kept either.

The buffer is unchanged. Reaching 1 mV at 3 sigma needs about 5000 um2 for each low-Vt input device, or 1500 um2 for an nfet_01v8_lvt pair. The kick must then be handled by a path whose capacitance stays out of the loop, for example a cascoded pair or a separate fast sink with a slow, accurate loop setting its DC level.
