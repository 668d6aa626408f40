# Vm buffer undershoot after the plate kick

The first Vm buffer had a 1 MOhm resistor at its gain node x and a 3 MOhm version was tried next to speed it up. When the two plates of an axis (1.6 pF with routing, at about 1.2 V) are switched onto vm at R.t1, vm jumps by about 80 mV. With 3 MOhm the node x slewed up to 0.84 V at ss_cold, the sink xb6 pulled vm 20 mV below its target, and the class-A source xb7 (0.36 uA at ss_cold) could only bring it back at about 30 mV/us. At R.t3 vm was still 8 mV low at ss_cold, against a target of a few millivolts.

The cause is the slew at x, which holds the sink on after vm has already come back. A larger decoupling capacitor makes the kick smaller but slows the small-signal tail, so it did not help on its own.

The fix was a 2 MOhm resistor at x and 6 pF of decoupling on vm. This gives a phase margin of 66 to 71 degrees with 0.4 pF to 2 pF outside the block and a crossover of 0.56 to 1.1 MHz. With 5 pF outside (plates of one axis and three derivative clamps), vm is back within 0.4 mV of its resting value at R.t3 at tt, ss_cold and ff_hot, after a 75 mV peak.
