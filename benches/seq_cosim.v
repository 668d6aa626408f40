// Sequencer with its 2.16 MHz clock, for co-simulation in ngspice through d_cosim.
// One input vector {pd, rst_n} and one output vector, since Verilator reorders ports.
`timescale 1ns/1ps

module seq_cosim (
    input  wire [1:0]  in,
    output wire [30:0] out
);
    reg clk;

    // The clock runs inside the co-simulation: an XSPICE clock is replayed whenever ngspice
    // rejects a time step, and the sequencer would count that edge twice.
    initial begin
        clk = 1'b0;
        #0.01 clk = 1'b1;
        forever #231.481 clk = ~clk;
    end

    sequencer core (.clk(clk), .rst_n(in[0]), .pd(in[1]), .ctl(out));
endmodule
