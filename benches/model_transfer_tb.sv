// ----------------------------------------------------------------------
// model_transfer_tb.sv: settled model current of every code and level
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module model_transfer_tb #(
    parameter PARAMETER_FILE = "bontra_dac.params"
);

    string output_file;
    logic [7:0] d = 8'd0;
    logic [7:0] seq = 8'd0;
    logic clk = 1'b1;
    logic te = 1'b0;
    real levels [3] = '{1.65, 1.2, 2.1};
    real v_out = 1.65;
    real i_out, q_out, v_tp;
    logic tes;
    logic [7:0] code;
    int file;

    initial begin
        if (!$value$plusargs("out=%s", output_file)) $fatal(1, "model_transfer_tb: +out= missing");
    end

    bontra_dac #(.PARAMS(PARAMETER_FILE)) dut (.*);

    always #25 clk = ~clk;

    // D changes 5 ns after a falling edge, is registered at the next
    // rising edge and reaches the switches at the falling edge after it.
    // The current is read 1 ns before the falling edge that follows.
    initial begin
        file = $fopen(output_file, "w");
        $fwrite(file, "level code isunk\n");
        foreach (levels[level]) begin
            v_out = levels[level];
            for (int value = 0; value < 256; value++) begin
                @(negedge clk);
                #5 d = value[7:0];
                @(negedge clk);
                @(negedge clk);
                #49;
                if (code !== value[7:0]) $fatal(1, "model_transfer_tb: code %0d at the switches, %0d expected", code, value);
                $fwrite(file, "%.3f %0d %.9e\n", v_out, value, dut.current_at($realtime));
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
