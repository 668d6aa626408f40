// Six-phase read and damping sequencer of the Woodamp channel. The 2.16 MHz clock is
// counted into ticks (12 a phase) and phases (6 a sample period): x, y and z are read in
// phases 0, 2 and 4, and each read is followed by a reset phase in which the C2V is reset
// and that axis's gain stage takes its plates again. After reset or power-down release the
// plates sit at VB for HOLD_PERIODS periods, y's one and z's two more. The first period has no
// reads, and the derivative and gain stages stay forced through it, so that every applied
// Vctrl comes from settled samples.

module sequencer #(
    parameter int HOLD_PERIODS = 4,
    // eight lines for each of three axes, four shared ones and a merge line an axis
    localparam int CTL_BITS = 31
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                pd,
    output logic [CTL_BITS-1:0] ctl
);

    // per-axis switches at bits 8a to 8a+7, shared ones above
    localparam int G = 0, M = 1, VB1 = 2, VB2 = 3, GND2 = 4, CLAMP = 5, CONN = 6, AZ = 7;
    localparam int AXIS_BITS = 8;
    localparam int REF = 24, FORCE = 25, GND1 = 26, C2V_RST = 27;
    // derivative memory joined to the gain-stage input, one bit an axis
    localparam int MERGE = 28;
    if (MERGE + 3 != CTL_BITS) begin : g_ctl_bits_check
        $error("CTL_BITS does not match the bit map");
    end
    // the hold-off count stops once z has its gain stage
    localparam int HELD_LAST = HOLD_PERIODS + 3;
    localparam int HELD_BITS = $clog2(HELD_LAST + 1);

    logic [1:0]  pd_sync;
    logic        running;
    logic [3:0]  tick, tick_next;
    logic [2:0]  phase, phase_next;
    logic [HELD_BITS-1:0] held, held_next;
    logic [CTL_BITS-1:0] ctl_next;

    // power-down synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) pd_sync <= 2'b11;
        else pd_sync <= {pd_sync[0], pd};
    end
    assign running = !pd_sync[1];

    // tick, phase and hold-off counters
    always_comb begin
        tick_next = tick + 4'd1;
        phase_next = phase;
        held_next = held;
        if (!running) begin
            tick_next = '0;
            phase_next = '0;
            held_next = '0;
        end else if (tick == 4'd11) begin
            tick_next = '0;
            phase_next = phase + 3'd1;
            if (phase == 3'd5) begin
                phase_next = '0;
                if (held != HELD_BITS'(HELD_LAST)) held_next = held + 1'b1;
            end
        end
    end

    // switch pattern of the tick entered at this edge
    always_comb begin
        logic read, after, hold_off;
        ctl_next = '0;
        for (int a = 0; a < 3; a++) begin
            read = phase_next == 3'(2 * a);
            after = phase_next == 3'(2 * a + 1);
            // Each axis leaves VB for its gain stage at its own D.t3, so no plate moves from VB to
            // the gain stage on one edge. y and z start a period after x and y, so that the two
            // samples behind each axis's first Vctrl see the other axes' plates held alike.
            hold_off = held_next < HELD_BITS'(HOLD_PERIODS + a)
                || (held_next == HELD_BITS'(HOLD_PERIODS + a) && (phase_next < 3'(2 * a + 1) || (after && tick_next < 4'd3)));
            if (running && held_next == '0) begin
                // first period: no reads, plates on VB after one open tick, so that no plate goes
                // straight from ground to VB
                if (!(phase_next == '0 && tick_next < 4'd2)) begin
                    ctl_next[AXIS_BITS * a + VB1] = 1'b1;
                    ctl_next[AXIS_BITS * a + VB2] = 1'b1;
                end
            end else if (running) begin
                // plates on the gain stage, or on VB while held off
                if (!(read || (after && tick_next < 4'd3))) begin
                    if (hold_off) begin
                        ctl_next[AXIS_BITS * a + VB1] = 1'b1;
                        ctl_next[AXIS_BITS * a + VB2] = 1'b1;
                    end else begin
                        ctl_next[AXIS_BITS * a + G] = 1'b1;
                    end
                end

                // read excitation
                if (read && tick_next >= 4'd1 && tick_next < 4'd3) ctl_next[AXIS_BITS * a + M] = 1'b1;
                if (read && tick_next >= 4'd5) begin
                    ctl_next[AXIS_BITS * a + VB1] = 1'b1;
                    ctl_next[AXIS_BITS * a + GND2] = 1'b1;
                end
                if (after && tick_next < 4'd2) ctl_next[AXIS_BITS * a + VB1] = 1'b1;
                if (after && tick_next == 4'd1) ctl_next[AXIS_BITS * a + VB2] = 1'b1;
            end else begin
                ctl_next[AXIS_BITS * a + GND2] = 1'b1;
            end

            // derivative and gain stage
            if (!running || held_next == '0) begin
                ctl_next[AXIS_BITS * a + AZ] = 1'b1;
                ctl_next[AXIS_BITS * a + CLAMP] = 1'b1;
                ctl_next[AXIS_BITS * a + CONN] = 1'b1;
                ctl_next[MERGE + a] = 1'b1;
            end else begin
                // The memory splits from the gain-stage input at R.t2, halfway through the
                // autozero, and joins it again at D.t1, two ticks after the sample ends.
                if (read && tick_next >= 4'd1 && tick_next < 4'd3) ctl_next[AXIS_BITS * a + AZ] = 1'b1;
                if (!((read && tick_next >= 4'd2) || (after && tick_next == 4'd0))) ctl_next[MERGE + a] = 1'b1;
                if (read && tick_next >= 4'd2 && tick_next < 4'd4) ctl_next[AXIS_BITS * a + CLAMP] = 1'b1;
                if (read && tick_next >= 4'd3 && tick_next < 4'd11) ctl_next[AXIS_BITS * a + CONN] = 1'b1;
            end
        end

        // CMFB refresh from D.t3 to D.t11. The C2V reset kicks the mass at D.t0 and D.t1 and takes
        // most of the phase to bring it back at ss_cold, and the refresh must end only once the mass
        // has settled, or every held stage stores the kick.
        ctl_next[REF] = running && held_next != '0 && phase_next[0] && tick_next >= 4'd3 && tick_next < 4'd11;
        ctl_next[FORCE] = !running || held_next == '0;
        ctl_next[GND1] = !running;
        // C2V reset: every reset phase and the first two ticks of each read
        ctl_next[C2V_RST] = !running || held_next == '0 || phase_next[0] || tick_next < 4'd2;
    end

    // reset state, as at power-down: plates on vss, every stage forced, C2V in reset
    function automatic logic [CTL_BITS-1:0] reset_pattern();
        logic [CTL_BITS-1:0] pattern = '0;
        for (int a = 0; a < 3; a++) begin
            pattern[AXIS_BITS * a + GND2] = 1'b1;
            pattern[AXIS_BITS * a + AZ] = 1'b1;
            pattern[AXIS_BITS * a + CLAMP] = 1'b1;
            pattern[AXIS_BITS * a + CONN] = 1'b1;
            pattern[MERGE + a] = 1'b1;
        end
        pattern[FORCE] = 1'b1;
        pattern[GND1] = 1'b1;
        pattern[C2V_RST] = 1'b1;
        return pattern;
    endfunction

    // A constant, since an always_comb block with no inputs never runs in some simulators.
    localparam logic [CTL_BITS-1:0] CTL_RESET = reset_pattern();

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick <= '0;
            phase <= '0;
            held <= '0;
            ctl <= CTL_RESET;
        end else begin
            tick <= tick_next;
            phase <= phase_next;
            held <= held_next;
            ctl <= ctl_next;
        end
    end

endmodule
