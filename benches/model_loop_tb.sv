// ----------------------------------------------------------------------
// model_loop_tb.sv: slow-time clutter loop around the model
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module model_loop_tb #(
    parameter PARAMETER_FILE = "bontra_dac.params"
);

    // ------------------------------------------------------------------
    // Pulse, range gate and modulator
    // ------------------------------------------------------------------
    localparam int  PULSES         = 4096;
    localparam int  GATE           = 256;
    localparam int  GUARD          = 4;
    localparam int  STEP_PULSES    = 32;
    localparam real PULSE_RATE     = 8e3;
    localparam real PERIOD_NS      = 50.0;
    localparam real CLUTTER_PEAK   = 12e-6;
    localparam real ECHO_FREQUENCY = 2.6e6;
    localparam real DOPPLER_PEAK   = 12e-8;
    localparam int  STATIC_PULSES  = 256;
    localparam int  DOPPLER_PULSES = 1024;
    localparam real PI             = 3.14159265358979;

    string output_file;
    int doppler;
    real shift;
    logic [7:0] d = 8'd128;
    logic [7:0] seq = 8'd0;
    logic clk = 1'b1;
    logic te = 1'b0;
    real v_out = 1.65;
    real i_out, q_out, v_tp;
    logic tes;
    logic [7:0] code;

    bontra_dac #(.PARAMS(PARAMETER_FILE)) dut (.*);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Charge of A sin(w (t - t0) + phase) from t_a to t_b, in coulomb
    function automatic real sine_charge(input real peak, input real phase,
                                        input real t_a, input real t_b, input real t0);
        real omega;
        omega = 2.0 * PI * ECHO_FREQUENCY;
        return peak / omega * ($cos(omega * (t_a - t0) * 1e-9 + phase)
                               - $cos(omega * (t_b - t0) * 1e-9 + phase));
    endfunction

    // ------------------------------------------------------------------
    // Loop
    // ------------------------------------------------------------------
    // Each pulse sets the gate's codes one a clock, GUARD clocks at mid-
    // scale before it. D set after falling edge n reaches the switches at
    // falling edge n + 2, so the window of sample k runs from falling edge
    // GUARD + k + 1 to GUARD + k + 2. The net charge into the CMUT node in
    // each window (echo less the charge sunk at OUT) is the residual that
    // the charge amplifier samples. Every STEP_PULSES pulses each sample's
    // code steps one LSB towards a zero residual.
    int codes [GATE];
    real decision [GATE];
    real clutter_power, residual_power, echo_power, doppler_power;
    real echo_re [GATE], echo_im [GATE], residual_re [GATE], residual_im [GATE];

    // Window charges of the clutter and of the echo's two quadratures.
    // Every gate starts at a falling edge, so they are the same in every
    // pulse and are taken in the first.
    real clutter_window [GATE], echo_cos_window [GATE], echo_sin_window [GATE];

    initial begin : loop
        int file, window;
        real q_edge, q_previous, t_edge, t_previous, t_gate, phase, phase_cos, phase_sin;
        real clutter, echo, residual;

        if (!$value$plusargs("out=%s", output_file)) $fatal(1, "model_loop_tb: +out= missing");
        if (!$value$plusargs("doppler=%d", doppler)) $fatal(1, "model_loop_tb: +doppler= missing");
        if (doppler && !$value$plusargs("shift=%f", shift)) $fatal(1, "model_loop_tb: +shift= missing");
        for (int k = 0; k < GATE; k++) begin
            codes[k] = 128;
            decision[k] = 0.0;
            echo_re[k] = 0.0;
            echo_im[k] = 0.0;
            residual_re[k] = 0.0;
            residual_im[k] = 0.0;
        end
        clutter_power = 0.0;
        residual_power = 0.0;

        @(negedge clk);
        for (int pulse = 0; pulse < PULSES; pulse++) begin
            phase = 2.0 * PI * shift * pulse / PULSE_RATE;
            phase_cos = $cos(phase);
            phase_sin = $sin(phase);
            for (int n = 0; n < GUARD + GATE + 2; n++) begin
                t_edge = $realtime;
                q_edge = dut.charge_at(t_edge);
                if (n == GUARD + 1) t_gate = t_edge;
                window = n - GUARD - 2;
                if (window >= 0) begin
                    if (pulse == 0) begin
                        clutter_window[window] = sine_charge(CLUTTER_PEAK, 0.0, t_previous, t_edge, t_gate);
                        echo_cos_window[window] = sine_charge(DOPPLER_PEAK, 0.0, t_previous, t_edge, t_gate);
                        echo_sin_window[window] = sine_charge(DOPPLER_PEAK, 0.5 * PI, t_previous, t_edge, t_gate);
                    end
                    clutter = clutter_window[window];
                    echo = doppler ? phase_cos * echo_cos_window[window] + phase_sin * echo_sin_window[window] : 0.0;
                    residual = clutter + echo - (q_edge - q_previous);
                    decision[window] += residual;
                    if (pulse >= PULSES - STATIC_PULSES) begin
                        clutter_power += clutter * clutter;
                        residual_power += residual * residual;
                    end
                    if (pulse >= PULSES - DOPPLER_PULSES) begin
                        echo_re[window] += echo * phase_cos;
                        echo_im[window] -= echo * phase_sin;
                        residual_re[window] += residual * phase_cos;
                        residual_im[window] -= residual * phase_sin;
                    end
                end
                q_previous = q_edge;
                t_previous = t_edge;
                #5 d = (n >= GUARD && n < GUARD + GATE) ? codes[n - GUARD][7:0] : 8'd128;
                @(negedge clk);
            end
            if ((pulse + 1) % STEP_PULSES == 0)
                for (int k = 0; k < GATE; k++) begin
                    if (decision[k] > 0.0 && codes[k] < 255) codes[k] += 1;
                    else if (decision[k] <= 0.0 && codes[k] > 0) codes[k] -= 1;
                    decision[k] = 0.0;
                end
        end

        echo_power = 0.0;
        doppler_power = 0.0;
        for (int k = 0; k < GATE; k++) begin
            echo_power += echo_re[k] * echo_re[k] + echo_im[k] * echo_im[k];
            doppler_power += residual_re[k] * residual_re[k] + residual_im[k] * residual_im[k];
        end
        file = $fopen(output_file, "w");
        $fwrite(file, "clutter_power %.9e\n", clutter_power);
        $fwrite(file, "residual_power %.9e\n", residual_power);
        $fwrite(file, "echo_power %.9e\n", echo_power);
        $fwrite(file, "doppler_power %.9e\n", doppler_power);
        $fclose(file);
        $finish;
    end

endmodule
