// Calibration of seltap_ctrl around the real-number model of the chain
`timescale 1ns / 1ps

module tb_sar;

    localparam real T_LO = 1.0e3 / 900.0;
    localparam real LSB = 0.65e-3;
    localparam int SWEEP_POINTS = 128;
    localparam real SWEEP_LIMIT = 20.0e-3;

    // The plant settles each 16-cycle step to about 10 uV, so where an offset lies within
    // TIE_BAND of the midpoint between two codes either one is a correct end of the search.
    localparam real TIE_BAND = 20.0e-6;

    // Planned cycles, counted in clk_ctl edges from the rise of en
    localparam int SYNC_EDGE = 2;
    localparam int RESTART_LAST_EDGE = 17;
    localparam int FIRST_STROBE_EDGE = 50;
    localparam int STEP_CYCLES = 17;
    localparam int DONE_EDGE = 136;
    localparam int LAST_EDGE = 150;
    localparam logic [5:0] MID_CODE = 6'b100000;

    logic clk_ctl = 1'b0;
    logic en = 1'b0;
    logic dec;
    logic mute;
    logic restart;
    logic [5:0] code;
    logic half;
    logic strobe;
    logic cal_done;
    logic [5:0] trim;

    // LO, and clk_ctl rising at the start of every frame of 32 LO cycles, as the model rotates
    logic lo = 1'b0;
    int unsigned lo_count = 0;

    initial forever begin
        #(T_LO / 2.0) lo = 1'b1;
        if (lo_count % 32 == 0) clk_ctl = 1'b1;
        if (lo_count % 32 == 16) clk_ctl = 1'b0;
        lo_count++;
        #(T_LO / 2.0) lo = 1'b0;
    end

    seltap_ctrl dut (
        .clk_ctl (clk_ctl),
        .en      (en),
        .dec     (dec),
        .mute    (mute),
        .restart (restart),
        .code    (code),
        .half    (half),
        .strobe  (strobe),
        .cal_done(cal_done),
        .trim    (trim)
    );

    // Plant: the model with its parameters from +params=FILE. Each case sets the output OTA's
    // offset on side p, the comparator's offset and sign and the DAC's step and sign in the model
    // itself, and every other offset in the file is zero.
    real v_offset = 0.0;
    real v_cmp_offset = 0.0;
    real dac_sign = 1.0;
    int cmp_invert = 0;
    real quiet = 0.0;
    real if_p;
    real if_n;

    seltap_model plant (
        .lo(lo), .en(en), .mute(mute), .half(half), .strobe(strobe), .code(code),
        .rf_p(quiet), .rf_n(quiet), .if_p(if_p), .if_n(if_n), .dec(dec)
    );

    // Results
    int failures = 0;
    int cases = 0;
    int near_ties = 0;
    real max_residual = 0.0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL: %s (offset %0.3f mV, comparator %0.3f mV)", what, v_offset * 1e3,
                     v_cmp_offset * 1e3);
    endtask

    function automatic real code_residual(input logic [5:0] c);
        real residual;
        residual = v_offset + LSB * ($itor(c) - 31.5) * dac_sign + v_cmp_offset;
        return residual < 0.0 ? -residual : residual;
    endfunction

    function automatic int best_code();
        real best = 1.0e9;
        best_code = 0;
        for (int c = 0; c < 64; c++) begin
            real residual = v_offset + LSB * ($itor(c) - 31.5) * dac_sign + v_cmp_offset;
            if (residual < 0.0) residual = -residual;
            if (residual < best) begin
                best = residual;
                best_code = c;
            end
        end
    endfunction

    function automatic bit is_strobe_edge(input int k);
        return k >= FIRST_STROBE_EDGE && k < DONE_EDGE && (k - FIRST_STROBE_EDGE) % STEP_CYCLES == 0;
    endfunction

    task automatic check_level(input string name, input logic seen, input logic expected, input int k);
        if (seen !== expected) fail($sformatf("%s = %b at edge %0d, expected %b", name, seen, k, expected));
    endtask

    // One calibration from the rise of en to power-down
    task automatic run_case(input real offset, input real cmp_offset, input bit in_sweep);
        logic [5:0] model_code;
        logic [5:0] final_code;
        int bit_index;
        int expected;
        real residual;

        v_offset = offset;
        v_cmp_offset = cmp_offset;
        plant.side_p.os_out = offset;
        plant.cmp_offset = cmp_offset;
        plant.cmp_sign = cmp_invert ? -1.0 : 1.0;
        plant.dac_step = LSB * dac_sign;
        cases++;

        // Rise of en away from the clock edge
        @(negedge clk_ctl);
        #3 en = 1'b1;

        model_code = MID_CODE;
        bit_index = 5;
        for (int k = 1; k <= LAST_EDGE; k++) begin
            @(posedge clk_ctl);
            @(negedge clk_ctl);

            // The model takes the decision on the edge after each strobe, as the controller must.
            if (is_strobe_edge(k - 1)) begin
                if (dec) model_code[bit_index] = 1'b0;
                if (bit_index > 0) model_code[bit_index-1] = 1'b1;
                bit_index--;
            end

            check_level("restart", restart, k >= SYNC_EDGE && k <= RESTART_LAST_EDGE, k);
            check_level("mute", mute, k < DONE_EDGE, k);
            check_level("half", half, k >= SYNC_EDGE && k < DONE_EDGE, k);
            check_level("strobe", strobe, is_strobe_edge(k), k);
            check_level("cal_done", cal_done, k >= DONE_EDGE, k);
            if (code !== model_code)
                fail($sformatf("code = %b at edge %0d, expected %b", code, k, model_code));
            if (trim !== (k >= DONE_EDGE ? model_code : MID_CODE))
                fail($sformatf("trim = %b at edge %0d", trim, k));
        end

        // Final code against the exhaustive sweep
        final_code = code;
        expected = best_code();
        if (final_code !== 6'(expected) && code_residual(final_code) - code_residual(expected) <= 2.0 * TIE_BAND)
            near_ties++;
        else if (final_code !== 6'(expected))
            fail($sformatf("final code %0d, best code %0d", final_code, expected));
        residual = v_offset + LSB * ($itor(final_code) - 31.5) * dac_sign;
        if (residual < 0.0) residual = -residual;
        if (in_sweep) begin
            if (residual > LSB / 2.0 + TIE_BAND)
                fail($sformatf("residual %0.4f mV above half an LSB", residual * 1e3));
            if (residual > max_residual) max_residual = residual;
        end

        // Power-down must reset every output at once, between clock edges
        @(posedge clk_ctl);
        #7 en = 1'b0;
        #1;
        if ({mute, restart, half, strobe, cal_done} !== 5'b10000)
            fail($sformatf("control outputs %b after en fell", {mute, restart, half, strobe, cal_done}));
        if (code !== MID_CODE || trim !== MID_CODE)
            fail($sformatf("code %b, trim %b after en fell", code, trim));
        repeat (3) @(posedge clk_ctl);
    endtask

    // Edges and time from the rise of en to cal_done
    real en_rise_time = 0.0;
    int edges_since_en = 0;
    int done_edges = -1;
    real calibration_ns = 0.0;

    always @(posedge en) begin
        en_rise_time = $realtime;
        edges_since_en = 0;
    end

    always @(posedge clk_ctl) if (en) edges_since_en++;

    always @(posedge cal_done) begin
        if (done_edges >= 0 && edges_since_en != done_edges)
            fail($sformatf("cal_done after %0d edges, after %0d in an earlier case", edges_since_en, done_edges));
        done_edges = edges_since_en;
        calibration_ns = $realtime - en_rise_time;
    end

    initial begin
        string cases_path;
        string line;
        int fd;
        int line_number;
        int sign;
        real offset_mv;
        real cmp_mv;
        real listed_offset[$];
        real listed_cmp_offset[$];

        if ($value$plusargs("dac_sign=%d", sign)) dac_sign = $itor(sign);
        void'($value$plusargs("cmp_invert=%d", cmp_invert));
        if (!$value$plusargs("cases=%s", cases_path)) $fatal(1, "no +cases=FILE given");

        // Listed cases: offset and comparator offset in mV
        line_number = 0;
        fd = $fopen(cases_path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", cases_path);
        while ($fgets(line, fd) > 0) begin
            line_number++;
            if (line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%f %f", offset_mv, cmp_mv) != 2)
                $fatal(1, "%s:%0d: cannot read '%s'", cases_path, line_number, line);
            listed_offset.push_back(offset_mv * 1e-3);
            listed_cmp_offset.push_back(cmp_mv * 1e-3);
        end
        $fclose(fd);
        if (listed_offset.size() == 0) $fatal(1, "%s holds no case", cases_path);

        repeat (4) @(posedge clk_ctl);

        // Sweep with a perfect comparator
        for (int i = 0; i < SWEEP_POINTS; i++)
            run_case(-SWEEP_LIMIT + 2.0 * SWEEP_LIMIT * i / (SWEEP_POINTS - 1), 0.0, 1'b1);

        foreach (listed_offset[i]) run_case(listed_offset[i], listed_cmp_offset[i], 1'b0);

        if (done_edges != DONE_EDGE)
            fail($sformatf("cal_done after %0d edges, planned %0d", done_edges, DONE_EDGE));

        $display("cases = %0d", cases);
        $display("near_ties = %0d", near_ties);
        $display("max_residual_mv = %0.4f", max_residual * 1e3);
        $display("calibration_cycles = %0d", done_edges);
        $display("calibration_us = %0.3f", calibration_ns * 1e-3);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
