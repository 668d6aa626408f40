// Sequencer for co-simulation in ngspice through d_cosim. The 2.16 MHz clock is an
// XSPICE digital oscillator in the deck, so the sequencer has no delays of its own.
// One input vector {clk, pd, rst_n} and one output vector, since Verilator reorders ports.

module seq_cosim (
    input  wire [2:0]  in,
    output wire [27:0] out
);
    sequencer core (.clk(in[2]), .rst_n(in[0]), .pd(in[1]), .ctl(out));
endmodule
