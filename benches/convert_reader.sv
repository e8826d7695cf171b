// Convert bench word readers
`timescale 1ns / 1ps

// One counter and a reader that takes each word in the cycle after valid
module convert_reader (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       asdm,
    input  logic       pd,
    output logic       ack,
    output logic       valid,
    output logic       level,
    output logic [9:0] count,
    output logic       partial,
    output logic       saturated,
    output logic       overrun
);

    logic       taken, held_valid, held_level, held_partial, held_saturated, held_overrun;
    logic [9:0] held_count;
    logic       lamp;

    nerasdm_tdc counter (
        .clk, .rst_n, .asdm, .pd, .ack(taken),
        .level(held_level), .count(held_count), .partial(held_partial), .saturated(held_saturated),
        .valid(held_valid), .overrun(held_overrun)
    );

    // ack for exactly one cycle a word
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            taken <= 1'b0;
        else
            taken <= held_valid && !taken;
    end

    // drive the word outputs high through reset
    // After a long analog run in the same ngspice process, d_cosim can drop an output's first
    // change, so each word output is taken through both levels before the first word. ack is
    // left out, so that no word is read during reset; if its first change is dropped, only the
    // first word, which is partial, is lost.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lamp <= 1'b1;
        else
            lamp <= 1'b0;
    end

    assign ack       = taken;
    assign valid     = lamp | held_valid;
    assign level     = lamp | held_level;
    assign count     = lamp ? 10'h3ff : held_count;
    assign partial   = lamp | held_partial;
    assign saturated = lamp | held_saturated;
    assign overrun   = lamp | held_overrun;

endmodule

// Three channels on one clock, one for each input of the bench. A single d_cosim instance
// carries all three, because Icarus runs one simulation in each ngspice process.
module convert_readers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       asdm_minus,
    input  logic       pd_minus,
    input  logic       asdm_zero,
    input  logic       pd_zero,
    input  logic       asdm_plus,
    input  logic       pd_plus,
    output logic       ack_minus,
    output logic       valid_minus,
    output logic       level_minus,
    output logic [9:0] count_minus,
    output logic       partial_minus,
    output logic       saturated_minus,
    output logic       overrun_minus,
    output logic       ack_zero,
    output logic       valid_zero,
    output logic       level_zero,
    output logic [9:0] count_zero,
    output logic       partial_zero,
    output logic       saturated_zero,
    output logic       overrun_zero,
    output logic       ack_plus,
    output logic       valid_plus,
    output logic       level_plus,
    output logic [9:0] count_plus,
    output logic       partial_plus,
    output logic       saturated_plus,
    output logic       overrun_plus
);

    convert_reader minus (
        .clk, .rst_n, .asdm(asdm_minus), .pd(pd_minus),
        .ack(ack_minus), .valid(valid_minus), .level(level_minus), .count(count_minus),
        .partial(partial_minus), .saturated(saturated_minus), .overrun(overrun_minus)
    );

    convert_reader zero (
        .clk, .rst_n, .asdm(asdm_zero), .pd(pd_zero),
        .ack(ack_zero), .valid(valid_zero), .level(level_zero), .count(count_zero),
        .partial(partial_zero), .saturated(saturated_zero), .overrun(overrun_zero)
    );

    convert_reader plus (
        .clk, .rst_n, .asdm(asdm_plus), .pd(pd_plus),
        .ack(ack_plus), .valid(valid_plus), .level(level_plus), .count(count_plus),
        .partial(partial_plus), .saturated(saturated_plus), .overrun(overrun_plus)
    );

endmodule
