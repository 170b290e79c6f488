`timescale 1ns / 1ps

// Brings the upconverter up in order after enable and takes it down in reverse. bias_en
// follows enable at once, and two synchronizer stages later lo_en rises, with tx_en in
// the sensing mode, then pa_en a clock later and ready three clocks after the last stage.
// With rx_only high the transmit stages stay off and ready follows lo_en by three clocks,
// and a change of rx_only while enabled drops ready and moves the transmit stages in order.
module wake_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic rx_only,
    output logic bias_en,
    output logic lo_en,
    output logic tx_en,
    output logic pa_en,
    output logic ready
);

    logic       sync_first;
    logic       sync_second;
    logic       transmit_first;
    logic       transmit_second;
    logic [1:0] ready_delay;
    logic       bias_hold;
    logic       settled;
    logic       busy;
    logic       gated_clk;

    // Clock gate
    // busy counts every flop, the synchronizers too, so the clock stops only in the
    // reset state.
    assign busy = |{sync_first, sync_second, transmit_first, transmit_second, lo_en, tx_en,
                    pa_en, ready_delay, ready, bias_hold};

    // An OR gate holds gated_clk high while idle, so enable arriving while clk is high,
    // and busy falling just after a rising edge, make no edge at all. An enable pulse
    // that ends while clk is low makes one gated edge as it falls, but only the first
    // synchronizer stages can take new data there, because every other flop holds its
    // value while idle.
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

    // Transmit stages settled for the mode, all up in sensing and all down in receive
    assign settled = sync_second & (transmit_second ? pa_en : ~tx_en);

    // Sequence
    // rx_only enters the synchronizer only together with enable, as the transmit
    // request, so a disable empties every flop whatever rx_only does, and rx_only held
    // high can never raise tx_en. Every enable but bias_en is a flop, so none can
    // glitch. lo_en, and tx_en on a wake-up, take the first stages alongside the second
    // stages to keep the wake-up times. A first stage that resolves late can put them a
    // clock apart, which the sequence rides out.
    // A change of rx_only while enabled acts one clock after its second stage, where
    // ready falls as the first transmit stage moves.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first      <= 1'b0;
            sync_second     <= 1'b0;
            transmit_first  <= 1'b0;
            transmit_second <= 1'b0;
            lo_en           <= 1'b0;
            tx_en           <= 1'b0;
            pa_en           <= 1'b0;
            ready_delay     <= 2'b00;
            ready           <= 1'b0;
            bias_hold       <= 1'b0;
        end else begin
            sync_first      <= enable;
            transmit_first  <= enable & ~rx_only;
            sync_second     <= sync_first;
            transmit_second <= transmit_first;
            lo_en           <= sync_first | sync_second | pa_en | ready;
            tx_en           <= (sync_first & transmit_first & ~sync_second)
                             | (sync_second & transmit_second) | (tx_en & pa_en);
            pa_en           <= tx_en & sync_second & transmit_second;
            ready_delay     <= settled ? {ready_delay[0], 1'b1} : 2'b00;
            ready           <= settled & ready_delay[1];
            bias_hold       <= lo_en;
        end
    end

endmodule
