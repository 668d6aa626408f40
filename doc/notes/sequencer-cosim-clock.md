# Sequencer: clock from an XSPICE source

To keep the clock's edges off the analog time axis, the clock was moved from the Verilog into
the deck, first as a d_osc oscillator and then as a d_source file. Both runs read garbage: the C2V
samples drifted through the phases by about a tick a period.

Cause: d_osc places its edges on the analog time steps, which were up to 1 us long. With d_source
the edges were exact, but whenever ngspice rejects a time step it replays the events after the
last good point, and d_cosim, which cannot roll the Verilog back, sees the clock rise again. The
sequencer then counts extra ticks. The `irreversible` parameter of d_cosim did not help.

Fix: the clock runs inside the co-simulated module (Verilator with --timing). ngspice still
reports "XSPICE time is behind vtime" about ten times a period, but no input edge is replayed,
and the control edges in the channel run land within 1 ns of their ticks (checked on the gain
lines over nine periods of a 5-period run).
