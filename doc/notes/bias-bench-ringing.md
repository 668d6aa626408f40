# Trapezoidal ringing in the start-up testbench

The first run of the startup testbench at ff_hot reported 910 us for the pd release case, although vn and vp had settled within 2 us. The current through the sense source of one output alternated between two values on successive time points for the rest of the run, and only stopped when a breakpoint of another case reset the time step. This is the known trapezoidal ringing of a capacitor current under a large fixed step.

The testbench now sets method=gear. With it the pd release case settles in 13 us at ff_hot, and the other cases did not move.
