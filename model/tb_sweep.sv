// Every trim code held from en in its own copy of the model, muted, with the half unit off
`timescale 1ns / 1fs

module tb_sweep;

    import model_params::lookup;

    localparam real T_EN = 200.3;
    localparam real RECORD = 1500.0;

    real t_lo;
    real quiet = 0.0;
    logic lo = 1'b0;
    logic en = 1'b0;

    initial begin
        t_lo = 1.0e9 / lookup("f_lo_hz");
        forever begin
            #(t_lo / 2.0) lo = 1'b1;
            #(t_lo / 2.0) lo = 1'b0;
        end
    end

    real out_p[64];
    real out_n[64];

    for (genvar c = 0; c < 64; c++) begin : code
        real if_p;
        real if_n;
        logic dec;

        seltap_model chain (
            .lo(lo), .en(en), .mute(1'b1), .half(1'b0), .strobe(1'b0), .code(6'(c)),
            .rf_p(quiet), .rf_n(quiet), .if_p(if_p), .if_n(if_n), .dec(dec)
        );

        always @(negedge lo) begin
            out_p[c] = if_p;
            out_n[c] = if_n;
        end
    end

    int fd;
    string path;

    initial begin
        if (!$value$plusargs("trace=%s", path)) $fatal(1, "tb_sweep: no +trace=FILE given");
        #(T_EN) en = 1'b1;
        #(RECORD);
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "tb_sweep: cannot write %s", path);
        for (int c = 0; c < 64; c++) $fdisplay(fd, "sweep %0d %.9e", c, out_p[c] - out_n[c]);
        $fclose(fd);
        $finish;
    end

endmodule
