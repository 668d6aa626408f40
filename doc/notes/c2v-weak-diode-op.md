# C2V settling testbench without an operating point

With the cascode_n diode at W 0.42, L 20, c2v_settle at ss_cold printed no figure. Its first analysis is taken with the supply ramp at 0 V, and ngspice reported a singular matrix at cascode_n, then failed gmin stepping, source stepping and the transient operating point. Most likely, at -40 C and 0 V the long diode and the pfet source that feeds it leave cascode_n with almost no conductance to anything. The same diode worked in c2v_ac, whose supply is up from the start. A scratch copy of the settling deck that runs only that first operating point failed the same way at L 19.5 and converged at L 16 and L 12.

The diode is now 12 um long, which the shorter nfet units allow (see c2v-unit-length.md), and the operating point at 0 V converges at ss_cold. That scratch copy is the quickest check for any change to the bias branches.
