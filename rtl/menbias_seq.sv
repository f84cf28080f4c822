`timescale 1ns/1ps

module menbias_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       pd,
    input  logic       ref_ok,
    input  logic [5:0] count,
    output logic       stup_rel,
    output logic       buf_en,
    output logic       ready
);

    // A plain gate, not a latch gate, so that nothing toggles in power-down.
    // pd falling while clk is high gives a short first edge; only the reset
    // synchroniser can see it, because every other flop holds 0 then.
    // Synthesis takes the gate and the output drivers as named cells, so that
    // the clock sees exactly one cell and ready exactly one gate after ref_ok.
    logic gated_clk;
`ifdef SYNTHESIS
    sky130_fd_sc_hd__and2b_1 clock_gate (.A_N(pd), .B(clk), .X(gated_clk));
`else
    assign gated_clk = clk & ~pd;
`endif

    logic reset;
    assign reset = pd | ~en;

    // reset release, also the en synchroniser
    logic [1:0] run_sync;
    always_ff @(posedge gated_clk or posedge reset)
        if (reset) run_sync <= 2'b00;
        else       run_sync <= {run_sync[0], 1'b1};

    logic running;
    assign running = run_sync[1];

    // ref_ok synchroniser and its last samples
    // The detector may toggle before the reference holds, so ref_ok is taken
    // only once three synchronised samples in a row are high. ref_ok low
    // clears the samples at once, so that a low between two clock edges still
    // restarts the sequence.
    logic ref_reset;
    assign ref_reset = reset | ~ref_ok;

    logic [3:0] ref_sync;
    always_ff @(posedge gated_clk or posedge ref_reset)
        if (ref_reset) ref_sync <= 4'b0000;
        else           ref_sync <= {ref_sync[2:0], 1'b1};

    logic ref_held;
    assign ref_held = &ref_sync[3:1];

    // release
    logic released;
    always_ff @(posedge gated_clk or posedge reset)
        if (reset) released <= 1'b0;
        else       released <= running && ref_held;

    // count
    // count is sampled on the edge that sets buf_en, and ready rises that many
    // edges later. Counts below the floor act as the floor, so that a small
    // count cannot raise ready before the outputs settle.
    localparam logic [5:0] COUNT_FLOOR = 6'd9;

    logic [5:0] remaining;
    always_ff @(posedge gated_clk or posedge reset)
        if (reset)                 remaining <= 6'd0;
        else if (!released)        remaining <= count < COUNT_FLOOR ? COUNT_FLOOR : count;
        else if (remaining > 6'd1) remaining <= remaining - 6'd1;

    // ready flop, cleared with the samples
    logic ready_reg;
    always_ff @(posedge gated_clk or posedge ref_reset)
        if (ref_reset) ready_reg <= 1'b0;
        else           ready_reg <= released && ref_held && remaining <= 6'd1;

    // outputs
    // ready drops with ref_ok at once, ahead of the synchroniser.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__buf_2 stup_rel_driver (.A(released), .X(stup_rel));
    sky130_fd_sc_hd__buf_2 buf_en_driver (.A(released), .X(buf_en));
    sky130_fd_sc_hd__and2_2 ready_gate (.A(ready_reg), .B(ref_ok), .X(ready));
`else
    assign stup_rel = released;
    assign buf_en   = released;
    assign ready    = ready_reg & ref_ok;
`endif

endmodule
