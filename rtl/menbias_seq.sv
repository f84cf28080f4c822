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
    logic gated_clk;
    assign gated_clk = clk & ~pd;

    logic reset;
    assign reset = pd | ~en;

    // reset release, also the en synchroniser
    logic [1:0] run_sync;
    always_ff @(posedge gated_clk or posedge reset)
        if (reset) run_sync <= 2'b00;
        else       run_sync <= {run_sync[0], 1'b1};

    logic running;
    assign running = run_sync[1];

    // ref_ok synchroniser
    logic [1:0] ref_sync;
    always_ff @(posedge gated_clk or posedge reset)
        if (reset) ref_sync <= 2'b00;
        else       ref_sync <= {ref_sync[0], ref_ok};

    logic ref_good;
    assign ref_good = ref_sync[1];

    // sequence
    // count is sampled on the edge that sets buf_en. ready rises count edges
    // later, and count = 0 behaves as 1 (ready on the next edge).
    logic       released;
    logic [5:0] remaining;
    always_ff @(posedge gated_clk or posedge reset)
        if (reset) begin
            released  <= 1'b0;
            ready     <= 1'b0;
            remaining <= 6'd0;
        end else if (!running || !ref_good) begin
            released  <= 1'b0;
            ready     <= 1'b0;
        end else if (!released) begin
            released  <= 1'b1;
            remaining <= count;
        end else if (!ready) begin
            if (remaining <= 6'd1) ready <= 1'b1;
            else                   remaining <= remaining - 6'd1;
        end

    assign stup_rel = released;
    assign buf_en   = released;

endmodule
