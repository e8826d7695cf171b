// nerasdm width counter
`timescale 1ns / 1ps

module nerasdm_tdc (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       asdm,
    input  logic       pd,
    input  logic       ack,
    output logic       level,
    output logic [9:0] count,
    output logic       partial,
    output logic       saturated,
    output logic       valid,
    output logic       overrun
);

    localparam logic [9:0] COUNT_MAX = 10'd1023;

    typedef struct packed {
        logic       level;
        logic [9:0] count;
        logic       partial;
        logic       saturated;
        logic       overrun;
    } word_t;

    // synchronisers
    // The pd chain resets high, so that reset behaves as a power-down and the asdm chain has
    // filled before the first edge is looked for.
    logic asdm_meta, asdm_sync, asdm_last;
    logic pd_meta, pd_sync, running;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            asdm_meta <= 1'b0;
            asdm_sync <= 1'b0;
            asdm_last <= 1'b0;
            pd_meta   <= 1'b1;
            pd_sync   <= 1'b1;
            running   <= 1'b0;
        end else begin
            asdm_meta <= asdm;
            asdm_sync <= asdm_meta;
            asdm_last <= asdm_sync;
            pd_meta   <= pd;
            pd_sync   <= pd_meta;
            running   <= !pd_sync;
        end
    end

    // width counter
    logic [9:0] width;
    logic       fresh;
    logic       edge_seen, full, emit;

    assign edge_seen = asdm_sync != asdm_last;
    assign full      = width == COUNT_MAX;
    assign emit      = running && !pd_sync && (edge_seen || full);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            width <= 10'd1;
            fresh <= 1'b1;
        end else if (!running || pd_sync) begin
            width <= 10'd1;
            fresh <= 1'b1;
        end else if (emit) begin
            width <= 10'd1;
            fresh <= 1'b0;
        end else begin
            width <= width + 10'd1;
        end
    end

    // capture and output registers
    word_t capture, held;
    logic  capture_full, move, lost;

    assign move = capture_full && (!valid || ack);
    assign lost = emit && capture_full && !move;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            capture      <= '0;
            capture_full <= 1'b0;
        end else if (emit) begin
            // A word that replaces a saturated one carries on its half-period, so it is partial.
            capture      <= {asdm_last, width, fresh || (lost && capture.saturated), !edge_seen, lost};
            capture_full <= 1'b1;
        end else if (move) begin
            capture_full <= 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held  <= '0;
            valid <= 1'b0;
        end else if (move) begin
            held  <= capture;
            valid <= 1'b1;
        end else if (ack) begin
            valid <= 1'b0;
        end
    end

    assign level     = held.level;
    assign count     = held.count;
    assign partial   = held.partial;
    assign saturated = held.saturated;
    assign overrun   = held.overrun;

endmodule
