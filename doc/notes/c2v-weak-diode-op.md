# C2V settling testbench without an operating point

With the cascode_n diode at W 0.42, L 20 (and also at L 19.5), c2v_settle at ss_cold printed no figure. Its first analysis is taken with the supply ramp at 0 V, and ngspice reported a singular matrix at cascode_n, then failed gmin stepping, source stepping and the transient operating point. At -40 C and 0 V the long diode and the pfet source that feeds it leave cascode_n with almost no conductance to anything. The same diode worked in c2v_ac, whose supply is up from the start.

The diode is now 12 um long, which the shorter nfet units allow (see c2v-unit-length.md), and the operating point at 0 V converges at ss_cold. A scratch copy of the settling deck that runs only that operating point is the quickest check for any change to the bias branches.
