// Calibration of the model by the state machine's RTL
`timescale 1ns / 1fs

module tb_calibration;

    import model_params::lookup;

    localparam real T_EN = 200.3;
    localparam real RECORD = 7000.0;

    real t_lo;
    real quiet = 0.0;
    logic lo = 1'b0;
    logic clk_ctl = 1'b0;
    logic en = 1'b0;

    // LO, and clk_ctl rising at the start of every frame of 32 LO cycles
    int unsigned lo_count = 0;

    initial begin
        t_lo = 1.0e9 / lookup("f_lo_hz");
        forever begin
            #(t_lo / 2.0) lo = 1'b1;
            if (lo_count % 32 == 0) clk_ctl = 1'b1;
            if (lo_count % 32 == 16) clk_ctl = 1'b0;
            lo_count++;
            #(t_lo / 2.0) lo = 1'b0;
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
        .rf_p(quiet), .rf_n(quiet), .if_p(if_p), .if_n(if_n), .dec(dec)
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
