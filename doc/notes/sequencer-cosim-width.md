# Sequencer: control vector wider than 31 bits

The first sequencer drove 34 control lines from one output vector. In the channel the lines
toggled in a pattern that matched neither bit order, and the reset state never appeared.

Cause: ngspice's Verilator shim tests each output bit with `1 << i` on an int, so bits 31 and up
of a wider vector are read wrongly. The vector is also sent most significant bit first, which the
deck's node list must follow.

Fix: the vector is 28 bits. The CMFB refresh, the start-up force and plate 1's power-down switch
are shared by the three axes, and the deck lists the nodes from bit 27 down to bit 0.
