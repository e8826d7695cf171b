// nerasdm_tdc reset test
`timescale 1ns / 1ps

module nerasdm_tdc_reset_tb;

    localparam int OUTPUT_BITS = 15;
    localparam int CHECKS = 12000;
    localparam real CHECK_STEP = 50.0;

    // inputs start undriven
    logic clk, rst_n, asdm, pd, ack;
    logic level, partial, saturated, valid, overrun;
    logic [9:0] count;

    nerasdm_tdc dut (
        .clk(clk), .rst_n(rst_n), .asdm(asdm), .pd(pd), .ack(ack),
        .level(level), .count(count), .partial(partial), .saturated(saturated),
        .valid(valid), .overrun(overrun)
    );

    int checked = 0;
    int unknown_outputs = 0;
    int unknown_in_phase = 0;
    bit finished = 0;

    // stimulus
    integer seed = 20261220;

    initial begin
        rst_n = 1'b0;
        $display("reset asserted at time zero, clk, asdm, pd and ack undriven");

        #100 clk = 1'b0;
        forever #25 clk = ~clk;
    end

    initial begin
        #600;
        new_phase("reset, clock running, inputs driven low");
        {asdm, pd, ack} = 3'b000;

        #1000;
        new_phase("reset, asdm, pd and ack toggling");
        repeat (40) begin
            #($urandom(seed) % 200 + 13.7);
            {asdm, pd, ack} = $urandom(seed);
        end
        {pd, ack} = 2'b00;

        // release away from a clock edge
        @(posedge clk);
        #12.3;
        new_phase("running, asdm and pd toggling, ack after valid");
        rst_n = 1'b1;
        repeat (200) begin
            #($urandom(seed) % 3000 + 21.1);
            asdm = ~asdm;
            if ($urandom(seed) % 16 == 0) pd = ~pd;
        end

        new_phase("running, asdm held high past 1023 counts");
        pd = 1'b0;
        asdm = 1'b1;
        #60000;
        asdm = 1'b0;
        #2000;

        new_phase("second reset with the inputs undriven, then driven");
        #12.3 rst_n = 1'b0;
        {asdm, pd, ack} = 3'bxxx;
        #1000;
        {asdm, pd, ack} = 3'b100;
        #1000;
        @(posedge clk);
        #12.3;
        rst_n = 1'b1;
        repeat (100) begin
            #($urandom(seed) % 3000 + 21.1);
            asdm = ~asdm;
        end
    end

    // reader
    always @(negedge clk) begin
        if (rst_n === 1'b1) ack <= valid === 1'b1;
    end

    task automatic new_phase(input string name);
        if (checked > 0) $display("  %0d unknown output bits so far", unknown_outputs);
        unknown_in_phase = 0;
        $display("%10.1f ns  %s", $realtime, name);
    endtask

    // check every output bit, between clock edges
    initial begin
        #1;
        for (int i = 0; i < CHECKS; i++) begin
            check_outputs();
            #(CHECK_STEP);
        end
        finished = 1;
        $display("checked %0d output bits at %0d times", OUTPUT_BITS * checked, checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    task automatic check_outputs();
        logic [OUTPUT_BITS - 1:0] bits;
        int unknown;
        bits = {level, count, partial, saturated, valid, overrun};
        unknown = 0;
        for (int b = 0; b < OUTPUT_BITS; b++) unknown += $isunknown(bits[b]);
        if (unknown > 0 && unknown_in_phase < 5)
            $display("  %0.1f ns: level %b count %b partial %b saturated %b valid %b overrun %b",
                     $realtime, level, count, partial, saturated, valid, overrun);
        unknown_in_phase += unknown > 0;
        unknown_outputs += unknown;
        checked++;
    endtask

    // a run that stops early counts every check it missed as unknown
    final begin
        if (!finished) begin
            $display("error: the test ended after %0d of %0d checks", checked, CHECKS);
            $display("unknown_outputs = %0d", unknown_outputs + OUTPUT_BITS * (CHECKS - checked));
        end
    end

endmodule
