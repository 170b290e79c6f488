`timescale 1ns / 1ps

// Brings the transmit path up in order after enable and takes it down in reverse.
// bias_en follows enable at once. After a two-flop synchronizer lo_en rises, pa_en
// follows one clock later and ready three clocks after pa_en. On disable ready and
// pa_en drop first, then lo_en and bias_en follow one clock apart, and the clock stops.
module wake_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic bias_en,
    output logic lo_en,
    output logic pa_en,
    output logic ready
);

    logic       sync_first;
    logic       sync_second;
    logic       sync_next;
    logic       lo_hold;
    logic [1:0] ready_delay;
    logic       bias_hold;
    logic       busy;
    logic       gated_clk;

    // Clock gate
    // busy counts every flop, the synchronizer too, so the clock stops only in the
    // reset state.
    assign busy = |{sync_first, sync_second, lo_hold, pa_en, ready_delay, ready, bias_hold};

    // An OR gate holds gated_clk high while idle, so enable arriving while clk is high,
    // and busy falling just after a rising edge, make no edge at all. An enable edge
    // while clk is low can clock early, but only sync_first has new data then, because
    // every other flop holds its value while idle.
`ifdef SYNTHESIS
    // The kit's OR gate is placed by hand and kept by the flow. Left to itself, ABC
    // maps this gate to sg13g2_nand2b_1, whose inner inverter toggles with clk while
    // idle. clk goes to the outer PMOS input (A), so no inner node moves with it.
    logic gate_closed;

    sg13g2_nor2_1 clock_gate_enable (.A(enable), .B(busy), .Y(gate_closed));
    sg13g2_or2_1  clock_gate (.A(clk), .B(gate_closed), .X(gated_clk));
`else
    assign gated_clk = clk | ~(enable | busy);
`endif

    assign bias_en = enable | busy;
    assign lo_en   = sync_second | lo_hold;

    // Synchronizer input
    // Once set, sync_first holds until sync_second has taken it, so lo_hold is set
    // before sync_second can fall. It ignores enable on the clock before lo_hold falls.
    // The two terms of lo_en then never switch in opposite directions on one edge, so
    // lo_en cannot glitch.
    always_comb begin
        if (sync_first)
            sync_next = enable | ~sync_second;
        else
            sync_next = enable & ~(pa_en & ~sync_second);
    end

    // Sequence
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
            lo_hold     <= 1'b0;
            pa_en       <= 1'b0;
            ready_delay <= 2'b00;
            ready       <= 1'b0;
            bias_hold   <= 1'b0;
        end else begin
            sync_first  <= sync_next;
            sync_second <= sync_first;
            lo_hold     <= sync_second | pa_en;
            pa_en       <= sync_second;
            ready_delay <= sync_second ? {ready_delay[0], pa_en} : 2'b00;
            ready       <= sync_second & ready_delay[1];
            bias_hold   <= lo_hold;
        end
    end

endmodule
