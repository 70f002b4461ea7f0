// ----------------------------------------------------------------------
// bontra_dac.sv: timed real-number model of the Bontra DAC
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module bontra_dac #(
    parameter PARAMS = "bontra_dac.params"
) (
    input  logic [7:0] d,
    input  logic [7:0] seq,
    input  logic       clk,
    input  logic       te,
    output logic       tes,
    input  real        v_out,
    output real        i_out,
    output real        q_out,
    output real        v_tp,
    output logic [7:0] code
);

    // ------------------------------------------------------------------
    // Parameters of one corner, from its block simulations
    // ------------------------------------------------------------------
    // Cells 1 to 15 are the thermometer cells t1 to t15, 16 to 19 the
    // binary cells b3 to b0. Each current is the one that the cell pulls
    // from IOUT at v_ref, and each conductance its slope against IOUT.
    real v_ref;
    real cell_current [1:19];
    real cell_conductance [1:19];
    real midscale_current;
    real midscale_conductance;
    real delay_ns;
    real tau_ns;
    real sense_resistance;
    real tp_offset;

    // Sums of the cells and the mid-scale source for every code
    real code_current [0:255];
    real code_conductance [0:255];

    function automatic int cell_index(input string name);
        int number;
        string digits;
        if (name.len() < 2) return 0;
        digits = name.substr(1, name.len() - 1);
        number = digits.atoi();
        if (name[0] == "t" && number >= 1 && number <= 15) return number;
        if (name[0] == "b" && number >= 0 && number <= 3) return 19 - number;
        return 0;
    endfunction

    initial begin : read_parameters
        int file, fields, index, found;
        string line, key, name;
        real first, second;

        found = 0;
        file = $fopen(PARAMS, "r");
        if (file == 0) $fatal(1, "bontra_dac: cannot open %s", PARAMS);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s", key);
            if (key == "cell") begin
                fields = $sscanf(line, "%s %s %f %f", key, name, first, second);
                index = cell_index(name);
                if (fields != 4 || index == 0) $fatal(1, "bontra_dac: bad line in %s: %s", PARAMS, line);
                cell_current[index] = first;
                cell_conductance[index] = second;
                found += 1;
            end else if (key == "midscale") begin
                fields = $sscanf(line, "%s %f %f", key, first, second);
                if (fields != 3) $fatal(1, "bontra_dac: bad line in %s: %s", PARAMS, line);
                midscale_current = first;
                midscale_conductance = second;
                found += 1;
            end else begin
                fields = $sscanf(line, "%s %f", key, first);
                if (fields != 2) $fatal(1, "bontra_dac: bad line in %s: %s", PARAMS, line);
                if (key == "v_ref")                 v_ref = first;
                else if (key == "delay")            delay_ns = first * 1e9;
                else if (key == "tau")              tau_ns = first * 1e9;
                else if (key == "sense_resistance") sense_resistance = first;
                else if (key == "tp_offset")        tp_offset = first;
                else $fatal(1, "bontra_dac: unknown key %s in %s", key, PARAMS);
                found += 1;
            end
        end
        $fclose(file);
        if (found != 25) $fatal(1, "bontra_dac: %s holds %0d of 25 parameters", PARAMS, found);
        if (tau_ns <= 0.0 || delay_ns < 0.0) $fatal(1, "bontra_dac: delay and tau must be positive");

        // Thermometer cell k is on when code[7:4] >= k; binary cell b(n)
        // with code bit n.
        for (int value = 0; value < 256; value++) begin
            code_current[value] = -midscale_current;
            code_conductance[value] = -midscale_conductance;
            for (int k = 1; k <= 15; k++)
                if (value[7:4] >= k) begin
                    code_current[value] += cell_current[k];
                    code_conductance[value] += cell_conductance[k];
                end
            for (int n = 0; n <= 3; n++)
                if (value[n]) begin
                    code_current[value] += cell_current[19 - n];
                    code_conductance[value] += cell_conductance[19 - n];
                end
        end
    end

    // ------------------------------------------------------------------
    // TE synchroniser, code mux and input register
    // ------------------------------------------------------------------
    // The synchronised TE falls at once with TE and rises on the second
    // rising CLK edge after TE rises.
    logic sync_first;
    logic [7:0] registered;

    // A low TE holds both flops cleared, also from time zero, when it
    // has made no edge yet.
    initial {tes, sync_first} = 2'b00;

    always @(posedge clk or negedge te)
        if (!te) {tes, sync_first} <= 2'b00;
        else     {tes, sync_first} <= {sync_first, 1'b1};

    always @(posedge clk)
        registered <= tes ? seq : d;

    // ------------------------------------------------------------------
    // Switches: the driver latches open at the falling edge
    // ------------------------------------------------------------------
    initial code = 8'd0;
    initial registered = 8'd0;

    always @(negedge clk)
        code <= #(delay_ns) registered;

    // ------------------------------------------------------------------
    // Static transfer against the voltage at IOUT
    // ------------------------------------------------------------------
    // The current is that sunk at OUT, positive into the pin. The sums
    // are taken once, since summing the cells at every switching event
    // took two fifths of the loop bench's run time.
    function automatic real settled(input logic [7:0] value, input real v_iout);
        return code_current[value] + code_conductance[value] * (v_iout - v_ref);
    endfunction

    // In test mode IOUT sits below OUT by the drop on the sense resistor,
    // which itself depends on the current, so the point is iterated.
    function automatic real target(input logic [7:0] value, input real v_pin, input logic test);
        real current;
        current = settled(value, v_pin);
        if (test)
            repeat (3) current = settled(value, v_pin - current * sense_resistance);
        return current;
    endfunction

    // ------------------------------------------------------------------
    // Settling: one exponential segment from each switching event
    // ------------------------------------------------------------------
    // i(t) = i_final + (i_start - i_final) exp(-(t - t_start) / tau)
    // q(t) = q_start + i_final (t - t_start)
    //        + (i_start - i_final) tau (1 - exp(-(t - t_start) / tau))
    real t_start, i_start, i_final, q_start;

    function automatic real current_at(input real t);
        return i_final + (i_start - i_final) * $exp(-(t - t_start) / tau_ns);
    endfunction

    function automatic real charge_at(input real t);
        real elapsed;
        elapsed = t - t_start;
        return q_start + 1e-9 * (i_final * elapsed
                                 + (i_start - i_final) * tau_ns * (1.0 - $exp(-elapsed / tau_ns)));
    endfunction

    task automatic new_segment();
        real now;
        now = $realtime;
        q_start = charge_at(now);
        i_start = current_at(now);
        t_start = now;
        i_final = target(code, v_out, tes);
        i_out = i_start;
        q_out = q_start;
    endtask

    initial begin
        t_start = 0.0;
        q_start = 0.0;
        #0;
        i_start = target(code, v_out, tes);
        i_final = i_start;
        i_out = i_start;
        q_out = 0.0;
    end

    always @(code or v_out or tes)
        if ($realtime > 0.0) new_segment();

    // Outputs follow at every clock edge; charge_at() gives any instant.
    always @(clk) begin
        i_out = current_at($realtime);
        q_out = charge_at($realtime);
    end

    // ------------------------------------------------------------------
    // Test pin
    // ------------------------------------------------------------------
    // TP shows IOUT while the synchronised TE is high, and the tester's
    // 1 Mohm pulls it to ground otherwise.
    always @(i_out or v_out or tes)
        v_tp = tes ? v_out - i_out * sense_resistance + tp_offset : 0.0;

endmodule
