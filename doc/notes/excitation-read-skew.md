# Read-step skew between the two plates

With plain switches (a 1 um pfet from VB and a 0.42 um nfet to vss), plate 2 crossed half its step 8.6 ns before plate 1 at tt. The nfet has the full supply as gate drive, while the pfet has only VB (1.2 V) less a threshold raised by body effect, so plate 1 charged with a time constant of about 12 ns against 2 ns for plate 2. The mass saw a 19 mV dip during the step. Resizing the two switches matched them at one corner but not at the others (3.6 ns at ss_cold with the n-well on VB), because the ratio of the two drives moves with supply and process.

The fix puts a 20 kOhm poly resistor in series with each read-step switch, so that the resistors set both time constants (about 18 ns), and widens the pfet to 6 um so that its on resistance stays small beside the resistor at ss_cold with 1.98 V. The nfet is now driven through two inverters, so that both switches fire at an inverter threshold rather than at the nfet threshold. The skew is at most 1.9 ns over the corners and crossings run, and both plates settle to 0.1 % within 160 ns.
