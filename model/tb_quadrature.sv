// Calibration of both paths of the quadrature receiver by the state machine's RTL, and an
// optional tone at the pins once the codes are held
`timescale 1ns / 1fs

module tb_quadrature;

    import model_params::lookup;

    localparam real PI = 3.141592653589793;
    localparam real T_EN = 200.3;
    localparam real RECORD = 7000.0;
    localparam int QUIET_STEPS = 4;
    localparam int TONE_STEPS = 32;

    real f_lo;
    real t_lo;
    logic lo_i = 1'b0;
    logic lo_q = 1'b0;
    logic clk_ctl = 1'b0;
    logic en = 1'b0;

    // Tone at f_LO + tone_if (below f_LO for a negative tone_if), differential amplitude in V
    real tone_amplitude = 0.0;
    real tone_if = 0.0;
    real stop_ns = T_EN + RECORD;
    logic tone_on = 1'b0;
    logic tone_cycle = 1'b0;
    real rf_p = 0.0;
    real rf_n = 0.0;

    initial begin
        if ($value$plusargs("tone_amplitude=%f", tone_amplitude)) begin
            if (!$value$plusargs("tone_if=%f", tone_if) || !$value$plusargs("stop=%f", stop_ns))
                $fatal(1, "tb_quadrature: a tone needs +tone_if=HZ and +stop=NS");
            if (tone_amplitude <= 0.0 || tone_if == 0.0 || stop_ns <= T_EN)
                $fatal(1, "tb_quadrature: tone of %g V at %g Hz up to %g ns", tone_amplitude, tone_if, stop_ns);
        end
    end

    // LO_I, LO_Q a quarter period later, and clk_ctl rising at the start of every frame of 32
    // LO_I cycles. Each LO cycle is cut into QUIET_STEPS intervals, or TONE_STEPS from the first
    // cycle that starts with the tone on, which take the tone at their midpoints, so the model
    // integrates it by the midpoint rule. Every step waits until its absolute time, because a
    // delay of t_lo / 32 rounds to the femtosecond, and summing those would pull the LO about
    // 6 kHz high, 6% of a 0.1 MHz IF.
    int unsigned lo_count = 0;

    initial begin
        int steps;
        real t_cycle;
        real t_mid;

        #0;
        f_lo = lookup("f_lo_hz");
        t_lo = 1.0e9 / f_lo;
        t_cycle = t_lo / 2.0;
        #(t_cycle);
        forever begin
            tone_cycle = tone_on;
            steps = tone_cycle ? TONE_STEPS : QUIET_STEPS;
            for (int k = 0; k < steps; k++) begin
                if (k == 0) begin
                    lo_i = 1'b1;
                    if (lo_count % 32 == 0) clk_ctl = 1'b1;
                    if (lo_count % 32 == 16) clk_ctl = 1'b0;
                    lo_count++;
                end
                if (k == steps / 4) lo_q = 1'b1;
                if (k == steps / 2) lo_i = 1'b0;
                if (k == 3 * steps / 4) lo_q = 1'b0;
                if (tone_cycle) begin
                    t_mid = (t_cycle + (k + 0.5) * t_lo / steps) * 1.0e-9;
                    rf_p = 0.5 * tone_amplitude * $sin(2.0 * PI * (f_lo + tone_if) * t_mid);
                    rf_n = -rf_p;
                end
                #(t_cycle + (k + 1) * t_lo / steps - $realtime);
            end
            t_cycle += t_lo;
        end
    end

    // Both paths under one search
    logic mute;
    logic restart;
    logic [11:0] code;
    logic half;
    logic strobe;
    logic cal_done;
    logic [11:0] trim;
    logic [1:0] dec;
    real if_i_p;
    real if_i_n;
    real if_q_p;
    real if_q_n;

    seltap_ctrl #(.PATHS(2)) control (
        .clk_ctl(clk_ctl), .en(en), .dec(dec), .mute(mute), .restart(restart), .code(code),
        .half(half), .strobe(strobe), .cal_done(cal_done), .trim(trim)
    );

    seltap_model path_i (
        .lo(lo_i), .en(en), .mute(mute), .half(half), .strobe(strobe), .code(code[5:0]),
        .rf_p(rf_p), .rf_n(rf_n), .if_p(if_i_p), .if_n(if_i_n), .dec(dec[0])
    );

    seltap_model #(.PREFIX("q_")) path_q (
        .lo(lo_q), .en(en), .mute(mute), .half(half), .strobe(strobe), .code(code[11:6]),
        .rf_p(rf_p), .rf_n(rf_n), .if_p(if_q_p), .if_n(if_q_n), .dec(dec[1])
    );

    always @(posedge cal_done) if (tone_amplitude > 0.0) tone_on = 1'b1;

    // Records of each path in tb_calibration's form, each on its own LO: the output once a
    // slot and at each strobe; with a tone also the output every LO cycle while the tone is on
    int fd_i;
    int fd_q;
    int tone_i = 0;
    int tone_q = 0;
    string path;

    initial begin
        if (!$value$plusargs("trace_i=%s", path)) $fatal(1, "tb_quadrature: no +trace_i=FILE given");
        fd_i = $fopen(path, "w");
        if (fd_i == 0) $fatal(1, "tb_quadrature: cannot write %s", path);
        if (!$value$plusargs("trace_q=%s", path)) $fatal(1, "tb_quadrature: no +trace_q=FILE given");
        fd_q = $fopen(path, "w");
        if (fd_q == 0) $fatal(1, "tb_quadrature: cannot write %s", path);
        $fdisplay(fd_i, "en %.4f", T_EN);
        $fdisplay(fd_q, "en %.4f", T_EN);
        #0;
        if (tone_amplitude > 0.0) begin
            if (!$value$plusargs("record_i=%s", path)) $fatal(1, "tb_quadrature: a tone needs +record_i=FILE");
            tone_i = $fopen(path, "w");
            if (!$value$plusargs("record_q=%s", path)) $fatal(1, "tb_quadrature: a tone needs +record_q=FILE");
            tone_q = $fopen(path, "w");
            if (tone_i == 0 || tone_q == 0) $fatal(1, "tb_quadrature: cannot write the tone records");
        end
    end

    int unsigned q_count = 0;

    always @(posedge lo_i) begin
        if (lo_count % 8 == 0)
            $fdisplay(fd_i, "trace %.4f %.9e %0d %0d %0d", $realtime, if_i_p - if_i_n, code[5:0], half, cal_done);
        if (tone_cycle) $fdisplay(tone_i, "%.6f %.9e", $realtime, if_i_p - if_i_n);
    end

    always @(posedge lo_q) begin
        q_count++;
        if (q_count % 8 == 0)
            $fdisplay(fd_q, "trace %.4f %.9e %0d %0d %0d", $realtime, if_q_p - if_q_n, code[11:6], half, cal_done);
        if (tone_cycle) $fdisplay(tone_q, "%.6f %.9e", $realtime, if_q_p - if_q_n);
    end

    always @(posedge strobe) begin
        $fdisplay(fd_i, "strobe %.4f %.9e %0d", $realtime, if_i_p - if_i_n, code[5:0]);
        $fdisplay(fd_q, "strobe %.4f %.9e %0d", $realtime, if_q_p - if_q_n, code[11:6]);
    end

    initial begin
        #(T_EN) en = 1'b1;
        #(stop_ns - T_EN);
        $fdisplay(fd_i, "final %0d %0d", trim[5:0], cal_done);
        $fdisplay(fd_q, "final %0d %0d", trim[11:6], cal_done);
        $fclose(fd_i);
        $fclose(fd_q);
        if (tone_i != 0) begin
            $fclose(tone_i);
            $fclose(tone_q);
        end
        $finish;
    end

endmodule
