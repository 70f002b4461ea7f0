// ----------------------------------------------------------------------
// bontra_seq.sv: test-mode code sequencer of Bontra
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module bontra_seq (
    input  logic       clk,
    input  logic       tes,
    input  logic [7:0] d,
    output logic [7:0] seq
);

    // ------------------------------------------------------------------
    // Sequence definition
    // ------------------------------------------------------------------
    // The down ramp starts one below the top, so code 255 is held once
    // like every other code, and the sequence then repeats from code 0.
    localparam logic [7:0] RAMP_BOTTOM    = 8'h00;
    localparam logic [7:0] RAMP_TOP       = 8'hFF;
    localparam logic [7:0] DOWN_FIRST     = 8'hFE;
    localparam logic [7:0] CHECKER_FIRST  = 8'h55;
    localparam logic [7:0] CHECKER_SECOND = 8'hAA;
    localparam int         CHECKER_STEPS  = 16;

    localparam logic [3:0] CHECKER_LAST = 4'(CHECKER_STEPS - 1);

    typedef enum logic [1:0] {
        UP      = 2'd0,
        DOWN    = 2'd1,
        CHECKER = 2'd2
    } phase_t;

    phase_t     phase;
    logic       running;
    logic [7:0] hold;
    logic [7:0] count;
    logic [3:0] checker_step;
    logic [7:0] limit;
    logic       advance;

    // ------------------------------------------------------------------
    // Hold counter
    // ------------------------------------------------------------------
    // The first edge out of reset compares against D itself, because the
    // hold register is loaded on that same edge and code 0 is already
    // showing from reset.
    assign limit   = running ? hold : d;
    assign advance = (count == limit);

    always_ff @(posedge clk or negedge tes)
        if (!tes) begin
            running <= 1'b0;
            hold    <= 8'd0;
            count   <= 8'd0;
        end else begin
            running <= 1'b1;
            if (!running) hold <= d;
            count <= advance ? 8'd0 : count + 8'd1;
        end

    // ------------------------------------------------------------------
    // Code steps
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge tes)
        if (!tes) begin
            phase   <= UP;
            checker_step <= 4'd0;
            seq     <= RAMP_BOTTOM;
        end else if (advance) begin
            case (phase)
                UP:
                    if (seq == RAMP_TOP) begin
                        phase <= DOWN;
                        seq   <= DOWN_FIRST;
                    end else begin
                        seq <= seq + 8'd1;
                    end

                DOWN:
                    if (seq == RAMP_BOTTOM) begin
                        phase   <= CHECKER;
                        checker_step <= 4'd0;
                        seq     <= CHECKER_FIRST;
                    end else begin
                        seq <= seq - 8'd1;
                    end

                default:
                    if (checker_step == CHECKER_LAST) begin
                        phase <= UP;
                        seq   <= RAMP_BOTTOM;
                    end else begin
                        checker_step <= checker_step + 4'd1;
                        seq     <= (seq == CHECKER_FIRST) ? CHECKER_SECOND : CHECKER_FIRST;
                    end
            endcase
        end

endmodule
