// ----------------------------------------------------------------------
// seq_reset_tb.sv: reset of bontra_seq from an unknown start
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real HALF_PERIOD = 25.0;
    localparam int  RESET_CLOCKS = 4;
    localparam int  HOLD         = 2;
    localparam int  RUN_CLOCKS   = 40;

    // Every flop and input starts at X. tes and D stay X for the first
    // clocks, so the sequencer clocks unknown values before its reset.
    logic       clk = 1'b0;
    logic       tes;
    logic [7:0] d;
    logic [7:0] seq;

    int unknown_outputs = 0;
    int wrong_outputs   = 0;
    bit released        = 1'b0;

    bontra_seq sequencer (
        .clk (clk),
        .tes (tes),
        .d   (d),
        .seq (seq)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // ------------------------------------------------------------------
    // Output checks
    // ------------------------------------------------------------------
    function automatic int unknown_bits(input logic [7:0] value);
        int count = 0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (value[bit_index] === 1'bx || value[bit_index] === 1'bz) count += 1;
        return count;
    endfunction

    task automatic expect_code(input logic [7:0] expected, input string when);
        int unknown;
        unknown = unknown_bits(seq);
        unknown_outputs += unknown;
        if (unknown > 0 || seq !== expected) begin
            if (unknown == 0) wrong_outputs += 1;
            $display("FAIL %0t ps %s: seq %b, expected %b", $time, when, seq, expected);
        end
    endtask

    task automatic expect_known(input string when);
        int unknown;
        unknown = unknown_bits(seq);
        unknown_outputs += unknown;
        if (unknown > 0)
            $display("FAIL %0t ps %s: seq %b", $time, when, seq);
    endtask

    // ------------------------------------------------------------------
    // Unknown start, reset, release
    // ------------------------------------------------------------------
    initial begin
        repeat (3) @(posedge clk);
        $display("before reset: seq %b", seq);

        #5.0 tes = 1'b0;
        #0.1 expect_code(8'd0, "at once after tes fell");

        // D stays X through these clocks and must not reach the outputs.
        repeat (RESET_CLOCKS) begin
            @(negedge clk);
            expect_code(8'd0, "while tes is low");
        end

        @(negedge clk) d = 8'(HOLD);
        expect_code(8'd0, "while tes is low with D set");

        // The steps themselves are judged by the sequencer bench. Here the
        // outputs must stay known and leave code 0 once released.
        @(posedge clk) #1.0 tes = 1'b1;
        repeat (RUN_CLOCKS) begin
            @(negedge clk);
            expect_known("after tes rose");
            if (seq !== 8'd0) released = 1'b1;
        end
        if (!released) begin
            wrong_outputs += 1;
            $display("FAIL %0t ps: seq stayed at code 0 after tes rose", $time);
        end

        #10.0 tes = 1'b0;
        #0.1 expect_code(8'd0, "at once after tes fell again");
        @(negedge clk);
        expect_code(8'd0, "while tes is low again");

        $display("known outputs that are wrong: %0d", wrong_outputs);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs > 0 || wrong_outputs > 0)
            $fatal(1, "sequencer reset test failed");
        $finish;
    end

endmodule
