// A tone at f_LO + f_IF into the model at mid code, unmuted, with the output recorded every LO cycle
`timescale 1ns / 1fs

module tb_conversion;

    import model_params::lookup;

    localparam real PI = 3.141592653589793;
    localparam int STEPS = 32;

    real f_lo;
    real f_if;
    real amplitude;
    real stop_ns;
    real t_lo;
    logic lo = 1'b0;
    real rf_p = 0.0;
    real rf_n = 0.0;
    real if_p;
    real if_n;
    logic dec;

    seltap_model chain (
        .lo(lo), .en(1'b1), .mute(1'b0), .half(1'b0), .strobe(1'b0), .code(6'b100000),
        .rf_p(rf_p), .rf_n(rf_n), .if_p(if_p), .if_n(if_n), .dec(dec)
    );

    // The RF source takes each short interval's midpoint value, so the model's integral over
    // an LO-high half period is the midpoint rule with 16 points.
    initial begin
        if (!$value$plusargs("f_if=%f", f_if)) $fatal(1, "tb_conversion: no +f_if=HZ");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "tb_conversion: no +amplitude=V");
        if (!$value$plusargs("stop=%f", stop_ns)) $fatal(1, "tb_conversion: no +stop=NS");
        f_lo = lookup("f_lo_hz");
        t_lo = 1.0e9 / f_lo;
        forever begin
            for (int k = 0; k < STEPS; k++) begin
                real t_mid;
                t_mid = ($realtime + 0.5 * t_lo / STEPS) * 1.0e-9;
                rf_p = 0.5 * amplitude * $sin(2.0 * PI * (f_lo + f_if) * t_mid);
                rf_n = -rf_p;
                if (k == 0) lo = 1'b1;
                if (k == STEPS / 2) lo = 1'b0;
                #(t_lo / STEPS);
            end
        end
    end

    int fd;
    string path;

    initial begin
        if (!$value$plusargs("trace=%s", path)) $fatal(1, "tb_conversion: no +trace=FILE given");
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "tb_conversion: cannot write %s", path);
        // after the stimulus block has read its plusargs
        #0.001;
        while ($realtime < stop_ns) begin
            @(posedge lo);
            $fdisplay(fd, "%.6f %.9e", $realtime, if_p - if_n);
        end
        $fclose(fd);
        $finish;
    end

endmodule
