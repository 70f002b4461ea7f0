// ----------------------------------------------------------------------
// seq_tb.sv: self-checking bench of bontra_seq around the model
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// Icarus 13 cannot bind a parameter of the bench to the model's string
// parameter, so the file name comes in as a macro (-DBONTRA_PARAMS=...).
`ifndef BONTRA_PARAMS
`define BONTRA_PARAMS "model/bontra_dac_tt.params"
`endif

module seq_tb;

    // ------------------------------------------------------------------
    // Clock, stimulus and tolerance
    // ------------------------------------------------------------------
    localparam real HALF_PERIOD = 25.0;
    localparam real LSB         = 125e-9;
    localparam real V_OUT       = 1.65;
    localparam int  SEED        = 4711;
    localparam int  TE_LATENCY  = 3;
    localparam int  MESSAGES    = 20;

    // The current is read 10 ps after a falling edge, before the model's
    // switch delay lets the next code in, so it is the held code's value
    // about 49 ns after its own switching, past the 40 ns settling limit.
    // The tolerance is that limit's band of 0.5 LSB plus the INL limit of
    // 1.0 LSB. Offset and span error also count against the ideal line;
    // the extracted tt runs put the end codes within 1.2 LSB of it.
    localparam real SAMPLE_LAG    = 0.01;
    localparam real TOLERANCE_LSB = 1.5;

    // ------------------------------------------------------------------
    // Sequence definition
    // ------------------------------------------------------------------
    localparam int         UP_STEPS       = 256;
    localparam int         DOWN_STEPS     = 255;
    localparam int         CHECKER_STEPS  = 16;
    localparam logic [7:0] CHECKER_FIRST  = 8'h55;
    localparam logic [7:0] CHECKER_SECOND = 8'hAA;
    localparam int         LENGTH         = UP_STEPS + DOWN_STEPS + CHECKER_STEPS;

    logic [7:0] pattern [LENGTH];

    initial begin : build_pattern
        for (int k = 0; k < UP_STEPS; k++)      pattern[k] = 8'(k);
        for (int k = 0; k < DOWN_STEPS; k++)    pattern[UP_STEPS + k] = 8'(254 - k);
        for (int k = 0; k < CHECKER_STEPS; k++)
            pattern[UP_STEPS + DOWN_STEPS + k] = (k % 2 == 0) ? CHECKER_FIRST : CHECKER_SECOND;
    end

    // ------------------------------------------------------------------
    // Sequencer and DAC model
    // ------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       te  = 1'b0;
    logic [7:0] d   = 8'd0;
    logic [7:0] seq;
    logic       tes;
    logic [7:0] code;
    real        v_out = V_OUT;
    real        i_out, q_out, v_tp;

    bontra_seq sequencer (
        .clk (clk),
        .tes (tes),
        .d   (d),
        .seq (seq)
    );

    bontra_dac #(.PARAMS(`BONTRA_PARAMS)) dac (
        .d     (d),
        .seq   (seq),
        .clk   (clk),
        .te    (te),
        .v_out (v_out),
        .i_out (i_out),
        .q_out (q_out),
        .v_tp  (v_tp),
        .tes   (tes),
        .code  (code)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // ------------------------------------------------------------------
    // Failure count by kind of check
    // ------------------------------------------------------------------
    typedef enum int {CODE, CURRENT, HOLD, ORDER, START, RESET, COVERAGE, KINDS} kind_t;

    int  checked [KINDS];
    int  failed  [KINDS];
    int  failures = 0;

    function automatic string kind_name(input int kind);
        case (kind)
            CODE:     return "code at the switches";
            CURRENT:  return "settled current";
            HOLD:     return "hold of D + 1 clocks";
            ORDER:    return "order of the steps";
            START:    return "start after TE";
            RESET:    return "sequencer in reset";
            default:  return "coverage";
        endcase
    endfunction

    function automatic void check(input kind_t kind, input bit good, input string message);
        checked[kind] += 1;
        if (good) return;
        failed[kind] += 1;
        failures += 1;
        if (failures <= MESSAGES)
            $display("FAIL %0t ps %s: %s", $time, kind_name(kind), message);
    endfunction

    // ------------------------------------------------------------------
    // Expected register content at each rising edge
    // ------------------------------------------------------------------
    // The register takes D while tes is low. From the first rising edge
    // at which tes is high, it takes step n / (hold + 1) of the pattern,
    // with the hold read from D at that same edge.
    logic [7:0] expected_register;
    bit         register_valid   = 1'b0;
    bit         register_from_seq = 1'b0;
    bit         running          = 1'b0;
    int         hold_clocks;
    int         run_clocks;
    int         edges_after_te   = 0;
    realtime    te_rise_time;
    realtime    latency_min      = 1.0e9;
    realtime    latency_max      = 0.0;
    bit         latency_pending  = 1'b0;

    always @(posedge te) begin
        te_rise_time   = $realtime;
        edges_after_te = 0;
    end

    always @(posedge clk) begin : predict
        if (register_valid)
            check(CODE, code === expected_register,
                  $sformatf("code %0d, expected %0d", code, expected_register));

        edges_after_te += 1;
        if (!tes) begin
            check(RESET, seq === 8'd0, $sformatf("seq %0d while tes is low", seq));
            running           = 1'b0;
            register_from_seq = 1'b0;
            expected_register = d;
        end else begin
            if (!running) begin
                running         = 1'b1;
                hold_clocks     = d + 1;
                run_clocks      = 0;
                latency_pending = 1'b1;
                check(START, te && edges_after_te == TE_LATENCY,
                      $sformatf("sequence started on rising edge %0d after TE", edges_after_te));
            end
            expected_register = pattern[(run_clocks / hold_clocks) % LENGTH];
            register_from_seq = 1'b1;
            run_clocks += 1;
        end
        register_valid = 1'b1;
    end

    // ------------------------------------------------------------------
    // Reset at once when tes falls
    // ------------------------------------------------------------------
    always @(negedge tes) begin
        #(SAMPLE_LAG);
        check(RESET, seq === 8'd0, $sformatf("seq %0d just after tes fell", seq));
    end

    // ------------------------------------------------------------------
    // Settled current of each held code
    // ------------------------------------------------------------------
    bit   switches_from_seq = 1'b0;
    real  worst_error_lsb   = 0.0;

    always @(negedge clk) begin : settled_current
        logic [7:0] held;
        bit         held_from_seq;
        real        error_lsb;

        held              = code;
        held_from_seq     = switches_from_seq && tes;
        switches_from_seq = register_from_seq;
        if (latency_pending) begin
            latency_min     = ($realtime - te_rise_time < latency_min) ? $realtime - te_rise_time : latency_min;
            latency_max     = ($realtime - te_rise_time > latency_max) ? $realtime - te_rise_time : latency_max;
            latency_pending = 1'b0;
        end

        #(SAMPLE_LAG);
        if (held_from_seq) begin
            error_lsb = (i_out - (real'(held) - 128.0) * LSB) / LSB;
            if (error_lsb < 0.0) error_lsb = -error_lsb;
            if (error_lsb > worst_error_lsb) worst_error_lsb = error_lsb;
            check(CURRENT, error_lsb <= TOLERANCE_LSB,
                  $sformatf("code %0d sinks %0.3f nA, %0.3f LSB off", held, i_out * 1e9, error_lsb));
        end
    end

    // ------------------------------------------------------------------
    // Steps seen at the switches: hold, order and wrap
    // ------------------------------------------------------------------
    // Codes count from the first rising edge after they reach the
    // switches. A step cut short by TE is not judged for its hold.
    bit         in_run     = 1'b0;
    logic [7:0] run_code;
    int         run_length;
    int         run_index;
    int         wraps      = 0;
    int         starts     = 0;
    int         drops      = 0;
    bit         seq_shown  = 1'b0;

    always @(posedge clk) begin : steps
        if (!(seq_shown && tes)) begin
            in_run = 1'b0;
        end else if (!in_run) begin
            in_run     = 1'b1;
            run_code   = code;
            run_length = 1;
            run_index  = 0;
            starts    += 1;
            check(START, code === pattern[0], $sformatf("first code %0d", code));
        end else if (code === run_code) begin
            run_length += 1;
        end else begin
            check(HOLD, run_length == hold_clocks,
                  $sformatf("code %0d held %0d clocks, expected %0d", run_code, run_length, hold_clocks));
            run_index = (run_index + 1) % LENGTH;
            if (run_index == 0) wraps += 1;
            check(ORDER, code === pattern[run_index],
                  $sformatf("step %0d is code %0d, expected %0d after %0d",
                            run_index, code, pattern[run_index], run_code));
            run_code   = code;
            run_length = 1;
        end
    end

    // The code at the switches came from the sequencer when the register
    // took SEQ on the rising edge before the last falling edge.
    always @(negedge clk) seq_shown <= register_from_seq;

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------
    int seed = SEED;

    function automatic real random_phase();
        return 1.0 + 47.0 * real'($unsigned($random(seed)) % 10000) / 10000.0;
    endfunction

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic set_te(input logic level);
        @(posedge clk);
        #(random_phase());
        te = level;
    endtask

    task automatic set_d(input int value);
        @(posedge clk);
        #(random_phase());
        d = 8'(value);
    endtask

    // TE high until the run has passed the given step, then low again
    task automatic run_to_step(input int hold, input int step);
        int started;
        set_te(1'b1);
        started = starts;
        clocks(TE_LATENCY + 8);
        set_d(random_below(256));
        clocks(step * (hold + 1));
        set_te(1'b0);
        check(COVERAGE, starts == started + 1, "TE rise without a fresh start");
        drops += 1;
        clocks(random_below(4));
        set_d(hold);
        clocks(random_below(3));
    endtask

    task automatic exercise(input int hold);
        int wraps_before;
        $display("sequence with a hold count of %0d", hold);
        set_d(hold);
        clocks(4);

        wraps_before = wraps;
        run_to_step(hold, LENGTH + 3);
        check(COVERAGE, wraps == wraps_before + 1,
              $sformatf("hold count %0d gave %0d full sequences", hold, wraps - wraps_before));

        run_to_step(hold, 60 + random_below(150));
        run_to_step(hold, UP_STEPS + 30 + random_below(200));
        run_to_step(hold, UP_STEPS + DOWN_STEPS + 2 + random_below(CHECKER_STEPS - 4));
    endtask

    // TE low for less than a clock period
    task automatic glitch(input int hold);
        int started;
        set_te(1'b1);
        clocks(TE_LATENCY + 40 * (hold + 1));
        started = starts;
        @(posedge clk);
        #(random_phase() / 2.0);
        te = 1'b0;
        #(2.0 + random_phase() / 4.0);
        te = 1'b1;
        clocks(TE_LATENCY + 10 * (hold + 1));
        check(COVERAGE, starts == started + 1, "short TE low pulse without a fresh start");
        set_te(1'b0);
        clocks(3);
    endtask

    initial begin : stimulus
        for (int kind = 0; kind < KINDS; kind++) begin
            checked[kind] = 0;
            failed[kind]  = 0;
        end
        clocks(5);

        exercise(0);
        exercise(31);
        glitch(31);
        glitch(0);
        exercise(255);

        $display("TE to the first code at the switches: %0.1f to %0.1f ns plus the switch delay",
                 latency_min, latency_max);
        $display("worst settled current error: %0.4f LSB (tolerance %0.1f LSB)", worst_error_lsb, TOLERANCE_LSB);
        $display("sequence starts %0d, TE drops %0d, full sequences %0d", starts, drops, wraps);
        for (int kind = 0; kind < KINDS; kind++)
            $display("%-22s checks %8d  failed %6d", kind_name(kind), checked[kind], failed[kind]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
