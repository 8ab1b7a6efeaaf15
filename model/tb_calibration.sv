// Calibration of the model by the state machine's RTL
`timescale 1ns / 1fs

module tb_calibration;

    import model_params::lookup;

    localparam real PI = 3.141592653589793;
    localparam real T_EN = 200.3;
    localparam real RECORD = 7000.0;
    localparam int TONE_STEPS = 32;

    real t_lo;
    logic lo = 1'b0;
    logic clk_ctl = 1'b0;
    logic en = 1'b0;

    // Optional in-band tone at the pins, differential amplitude in V
    real tone_amplitude = 0.0;
    real tone_if = 0.0;
    real tone_phase = 0.0;
    real rf_p = 0.0;
    real rf_n = 0.0;

    initial begin
        if ($value$plusargs("tone_amplitude=%f", tone_amplitude)) begin
            if (!$value$plusargs("tone_if=%f", tone_if) || !$value$plusargs("tone_phase=%f", tone_phase))
                $fatal(1, "tb_calibration: a tone needs +tone_if=HZ and +tone_phase=RAD");
            if (tone_amplitude < 0.0 || tone_if <= 0.0)
                $fatal(1, "tb_calibration: tone amplitude %g V at %g Hz", tone_amplitude, tone_if);
        end
    end

    // LO, and clk_ctl rising at the start of every frame of 32 LO cycles. With a tone each LO
    // cycle is cut into TONE_STEPS intervals that take the tone at their midpoints, so the
    // model integrates it by the midpoint rule; without one the LO cycle is two halves.
    int unsigned lo_count = 0;

    initial begin
        int steps;
        real f_rf;
        real t_mid;

        #0;
        t_lo = 1.0e9 / lookup("f_lo_hz");
        f_rf = lookup("f_lo_hz") + tone_if;
        steps = tone_amplitude > 0.0 ? TONE_STEPS : 2;
        #(t_lo / 2.0);
        forever
            for (int k = 0; k < steps; k++) begin
                if (k == 0) begin
                    lo = 1'b1;
                    if (lo_count % 32 == 0) clk_ctl = 1'b1;
                    if (lo_count % 32 == 16) clk_ctl = 1'b0;
                    lo_count++;
                end
                if (k == steps / 2) lo = 1'b0;
                if (steps == TONE_STEPS) begin
                    t_mid = ($realtime + 0.5 * t_lo / steps) * 1.0e-9;
                    rf_p = 0.5 * tone_amplitude * $sin(2.0 * PI * f_rf * t_mid + tone_phase);
                    rf_n = -rf_p;
                end
                #(t_lo / steps);
            end
    end

    // Chain under calibration
    logic mute;
    logic restart;
    logic [5:0] code;
    logic half;
    logic strobe;
    logic cal_done;
    logic [5:0] trim;
    logic dec;
    real if_p;
    real if_n;

    seltap_ctrl control (
        .clk_ctl(clk_ctl), .en(en), .dec(dec), .mute(mute), .restart(restart), .code(code),
        .half(half), .strobe(strobe), .cal_done(cal_done), .trim(trim)
    );

    seltap_model chain (
        .lo(lo), .en(en), .mute(mute), .half(half), .strobe(strobe), .code(code),
        .rf_p(rf_p), .rf_n(rf_n), .if_p(if_p), .if_n(if_n), .dec(dec)
    );

    // Records: the output once a slot and at each strobe
    int fd;
    string path;

    initial begin
        if (!$value$plusargs("trace=%s", path)) $fatal(1, "tb_calibration: no +trace=FILE given");
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "tb_calibration: cannot write %s", path);
        $fdisplay(fd, "en %.4f", T_EN);
    end

    always @(posedge lo)
        if (lo_count % 8 == 0)
            $fdisplay(fd, "trace %.4f %.9e %0d %0d %0d", $realtime, if_p - if_n, code, half, cal_done);

    always @(posedge strobe) $fdisplay(fd, "strobe %.4f %.9e %0d", $realtime, if_p - if_n, code);

    initial begin
        #(T_EN) en = 1'b1;
        #(RECORD);
        $fdisplay(fd, "final %0d %0d", trim, cal_done);
        $fclose(fd);
        $finish;
    end

endmodule
