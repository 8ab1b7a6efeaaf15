// Calibration of seltap_ctrl around the real-number model of the chain, one model per path
`timescale 1ns / 1ps

module tb_sar #(
    parameter int PATHS = 1
);

    localparam real T_LO = 1.0e3 / 900.0;
    localparam real LSB = 0.65e-3;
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
    wire [PATHS-1:0] dec;
    logic mute;
    logic restart;
    logic [6*PATHS-1:0] code;
    logic half;
    logic strobe;
    logic cal_done;
    logic [6*PATHS-1:0] trim;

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

    seltap_ctrl #(.PATHS(PATHS)) dut (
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

    // Plant: one model per path, with its parameters from +params=FILE. Each case sets the output
    // OTA's offset on side p, the comparator's offset and sign and the DAC's step and sign in each
    // model itself, and every other offset in the file is zero.
    real v_offset[PATHS];
    real v_cmp_offset[PATHS];
    int case_dac_sign[PATHS];
    int case_cmp_sign[PATHS];
    real dac_sign[PATHS];
    real cmp_sign[PATHS];
    real quiet = 0.0;
    event configure;

    for (genvar path = 0; path < PATHS; path++) begin : paths
        real if_p;
        real if_n;

        seltap_model plant (
            .lo(lo), .en(en), .mute(mute), .half(half), .strobe(strobe), .code(code[6*path +: 6]),
            .rf_p(quiet), .rf_n(quiet), .if_p(if_p), .if_n(if_n), .dec(dec[path])
        );

        always @(configure) begin
            plant.side_p.os_out = v_offset[path];
            plant.cmp_offset = v_cmp_offset[path];
            plant.cmp_sign = cmp_sign[path];
            plant.dac_step = LSB * dac_sign[path];
        end
    end

    // Sign flips of path k by bit k, for the benches that must fail, and a shorter sweep for them
    int dac_flip = 0;
    int cmp_flip = 0;
    int sweep_points = 128;

    // Results
    int failures = 0;
    int path_failures[PATHS];
    int cases = 0;
    int inverted_cases[PATHS];
    int near_ties = 0;
    real max_residual = 0.0;

    function automatic string path_name(input int path);
        if (path < 0) return "shared";
        if (PATHS == 1) return "path";
        return path == 0 ? "I" : "Q";
    endfunction

    // A failure of one path's code counts against that path, path -1 being the shared outputs.
    task automatic fail(input int path, input string what);
        string settings;
        failures++;
        if (path >= 0) path_failures[path]++;
        if (failures > 20) return;
        settings = "";
        for (int p = 0; p < PATHS; p++) begin
            if (p > 0) settings = {settings, "; "};
            settings = {settings, $sformatf("%s offset %0.3f mV, comparator %0.3f mV, signs %0d %0d",
                        path_name(p), v_offset[p] * 1e3, v_cmp_offset[p] * 1e3,
                        $rtoi(dac_sign[p]), $rtoi(cmp_sign[p]))};
        end
        $display("FAIL: %s: %s (%s)", path_name(path), what, settings);
    endtask

    function automatic real code_residual(input int path, input int c);
        real residual;
        residual = v_offset[path] + LSB * ($itor(c) - 31.5) * dac_sign[path] + v_cmp_offset[path];
        return residual < 0.0 ? -residual : residual;
    endfunction

    function automatic int best_code(input int path);
        real best = 1.0e9;
        best_code = 0;
        for (int c = 0; c < 64; c++)
            if (code_residual(path, c) < best) begin
                best = code_residual(path, c);
                best_code = c;
            end
    endfunction

    function automatic bit is_strobe_edge(input int k);
        return k >= FIRST_STROBE_EDGE && k < DONE_EDGE && (k - FIRST_STROBE_EDGE) % STEP_CYCLES == 0;
    endfunction

    task automatic check_level(input string name, input logic seen, input logic expected, input int k);
        if (seen !== expected) fail(-1, $sformatf("%s = %b at edge %0d, expected %b", name, seen, k, expected));
    endtask

    // One calibration from the rise of en to power-down, with each path's offsets and signs as
    // set in v_offset, v_cmp_offset, case_dac_sign and case_cmp_sign
    task automatic run_case(input bit in_sweep);
        logic [5:0] model_code[PATHS];
        logic [5:0] final_code;
        int bit_index;
        int expected;
        real residual;

        for (int path = 0; path < PATHS; path++) begin
            dac_sign[path] = dac_flip[path] ? -case_dac_sign[path] : case_dac_sign[path];
            cmp_sign[path] = cmp_flip[path] ? -case_cmp_sign[path] : case_cmp_sign[path];
            if (case_dac_sign[path] < 0) inverted_cases[path]++;
        end
        -> configure;
        cases++;

        // Rise of en away from the clock edge
        @(negedge clk_ctl);
        #3 en = 1'b1;

        for (int path = 0; path < PATHS; path++) model_code[path] = MID_CODE;
        bit_index = 5;
        for (int k = 1; k <= LAST_EDGE; k++) begin
            @(posedge clk_ctl);
            @(negedge clk_ctl);

            // The model takes the decisions on the edge after each strobe, as the controller must.
            if (is_strobe_edge(k - 1)) begin
                for (int path = 0; path < PATHS; path++) begin
                    if (dec[path]) model_code[path][bit_index] = 1'b0;
                    if (bit_index > 0) model_code[path][bit_index-1] = 1'b1;
                end
                bit_index--;
            end

            check_level("restart", restart, k >= SYNC_EDGE && k <= RESTART_LAST_EDGE, k);
            check_level("mute", mute, k < DONE_EDGE, k);
            check_level("half", half, k >= SYNC_EDGE && k < DONE_EDGE, k);
            check_level("strobe", strobe, is_strobe_edge(k), k);
            check_level("cal_done", cal_done, k >= DONE_EDGE, k);
            for (int path = 0; path < PATHS; path++) begin
                if (code[6*path +: 6] !== model_code[path])
                    fail(path, $sformatf("code = %b at edge %0d, expected %b", code[6*path +: 6], k,
                         model_code[path]));
                if (trim[6*path +: 6] !== (k >= DONE_EDGE ? model_code[path] : MID_CODE))
                    fail(path, $sformatf("trim = %b at edge %0d", trim[6*path +: 6], k));
            end
        end

        // Final code of each path against its own exhaustive sweep
        for (int path = 0; path < PATHS; path++) begin
            final_code = code[6*path +: 6];
            expected = best_code(path);
            if (final_code !== 6'(expected)
                    && code_residual(path, final_code) - code_residual(path, expected) <= 2.0 * TIE_BAND)
                near_ties++;
            else if (final_code !== 6'(expected))
                fail(path, $sformatf("final code %0d, best code %0d", final_code, expected));
            residual = v_offset[path] + LSB * ($itor(final_code) - 31.5) * dac_sign[path];
            if (residual < 0.0) residual = -residual;
            if (in_sweep) begin
                if (residual > LSB / 2.0 + TIE_BAND)
                    fail(path, $sformatf("residual %0.4f mV above half an LSB", residual * 1e3));
                if (residual > max_residual) max_residual = residual;
            end
        end

        // Power-down must reset every output at once, between clock edges
        @(posedge clk_ctl);
        #7 en = 1'b0;
        #1;
        if ({mute, restart, half, strobe, cal_done} !== 5'b10000)
            fail(-1, $sformatf("control outputs %b after en fell", {mute, restart, half, strobe, cal_done}));
        if (code !== {PATHS{MID_CODE}} || trim !== {PATHS{MID_CODE}})
            fail(-1, $sformatf("code %b, trim %b after en fell", code, trim));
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
            fail(-1, $sformatf("cal_done after %0d edges, after %0d in an earlier case", edges_since_en, done_edges));
        done_edges = edges_since_en;
        calibration_ns = $realtime - en_rise_time;
    end

    initial begin
        string cases_path;
        string line;
        int fd;
        int line_number;
        int fields;
        real value[8];
        real listed[$];

        for (int path = 0; path < PATHS; path++) begin
            path_failures[path] = 0;
            inverted_cases[path] = 0;
        end
        void'($value$plusargs("dac_flip=%d", dac_flip));
        void'($value$plusargs("cmp_flip=%d", cmp_flip));
        void'($value$plusargs("sweep_points=%d", sweep_points));
        if (sweep_points < 2) $fatal(1, "a sweep needs two points or more");
        if (!$value$plusargs("cases=%s", cases_path)) $fatal(1, "no +cases=FILE given");
        if (PATHS < 1 || PATHS > 2) $fatal(1, "tb_sar runs one or two paths, not %0d", PATHS);

        // Listed cases, per path: offset and comparator offset in mV, DAC sign, comparator sign
        line_number = 0;
        fd = $fopen(cases_path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", cases_path);
        while ($fgets(line, fd) > 0) begin
            line_number++;
            if (line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%f %f %f %f %f %f %f %f", value[0], value[1], value[2], value[3],
                             value[4], value[5], value[6], value[7]);
            if (fields != 4 * PATHS)
                $fatal(1, "%s:%0d: %0d values in '%s', %0d expected", cases_path, line_number, fields,
                       line, 4 * PATHS);
            for (int i = 0; i < 4 * PATHS; i++) begin
                if (i % 4 >= 2 && value[i] != 1.0 && value[i] != -1.0)
                    $fatal(1, "%s:%0d: a sign must be 1 or -1", cases_path, line_number);
                listed.push_back(value[i]);
            end
        end
        $fclose(fd);
        if (listed.size() == 0) $fatal(1, "%s holds no case", cases_path);

        repeat (4) @(posedge clk_ctl);

        // Sweep with perfect comparators. Q runs I's sweep backwards and a quarter of an LSB
        // lower, so the paths' offsets and their codes' residuals differ at every point.
        for (int path = 0; path < PATHS; path++) begin
            v_cmp_offset[path] = 0.0;
            case_dac_sign[path] = 1;
            case_cmp_sign[path] = 1;
        end
        for (int i = 0; i < sweep_points; i++) begin
            v_offset[0] = -SWEEP_LIMIT + 2.0 * SWEEP_LIMIT * i / (sweep_points - 1);
            if (PATHS > 1) v_offset[1] = -v_offset[0] - LSB / 4.0;
            run_case(1'b1);
        end

        for (int i = 0; i < listed.size(); i += 4 * PATHS) begin
            for (int path = 0; path < PATHS; path++) begin
                v_offset[path] = listed[i + 4 * path] * 1e-3;
                v_cmp_offset[path] = listed[i + 4 * path + 1] * 1e-3;
                case_dac_sign[path] = $rtoi(listed[i + 4 * path + 2]);
                case_cmp_sign[path] = $rtoi(listed[i + 4 * path + 3]);
            end
            run_case(1'b0);
        end

        if (done_edges != DONE_EDGE)
            fail(-1, $sformatf("cal_done after %0d edges, planned %0d", done_edges, DONE_EDGE));

        $display("paths = %0d", PATHS);
        $display("cases = %0d", cases);
        for (int path = 0; path < PATHS; path++) begin
            $display("inverted_cases_%0d = %0d", path, inverted_cases[path]);
            $display("failures_%0d = %0d", path, path_failures[path]);
        end
        $display("near_ties = %0d", near_ties);
        $display("max_residual_mv = %0.4f", max_residual * 1e3);
        $display("calibration_cycles = %0d", done_edges);
        $display("calibration_us = %0.3f", calibration_ns * 1e-3);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
