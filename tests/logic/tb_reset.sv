// Unknown output bits of seltap_ctrl around power-down and reset
`timescale 1ns / 1ps

module tb_reset #(
    parameter int PATHS = 1
);

    localparam real PERIOD = 35.56;
    localparam int BURSTS = 60;
    localparam int SEED = 20250611;
    localparam int OUTPUT_BITS = 5 + 12 * PATHS;

    logic clk_ctl = 1'b0;
    logic en;
    logic [PATHS-1:0] dec = '0;
    logic mute;
    logic restart;
    logic [6*PATHS-1:0] code;
    logic half;
    logic strobe;
    logic cal_done;
    logic [6*PATHS-1:0] trim;

    always #(PERIOD / 2) clk_ctl = ~clk_ctl;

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

    int unknowns = 0;
    int checks = 0;
    bit armed = 1'b0;

    // Count output bits that are x or z
    task automatic check_outputs();
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {mute, restart, code, half, strobe, cal_done, trim};
        checks++;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknowns++;
    endtask

    // After the first fall of en, every output is checked on both clock edges
    always @(posedge clk_ctl) if (armed) #1 check_outputs();
    always @(negedge clk_ctl) if (armed) check_outputs();

    // Random decisions, changed away from the clock edges
    int dec_seed = SEED + 1;
    always @(negedge clk_ctl)
        for (int path = 0; path < PATHS; path++) dec[path] <= 1'($dist_uniform(dec_seed, 0, 1));

    initial begin
        int seed;
        int low_cycles;
        int high_cycles;
        real offset;

        seed = SEED;

        // Power-up: en leaves x for low with the clock already running
        #5 en = 1'b0;
        armed = 1'b1;
        #1 check_outputs();

        for (int burst = 0; burst < BURSTS; burst++) begin
            low_cycles = $dist_uniform(seed, 1, 4);
            high_cycles = (burst % 4 == 0) ? 160 : $dist_uniform(seed, 0, 150);

            repeat (low_cycles) @(posedge clk_ctl);
            offset = $dist_uniform(seed, 5, 340) * 0.1;
            #(offset) en = 1'b1;
            #1 check_outputs();

            repeat (high_cycles) @(posedge clk_ctl);
            offset = $dist_uniform(seed, 5, 340) * 0.1;
            #(offset) en = 1'b0;
            #1 check_outputs();
        end

        repeat (8) @(posedge clk_ctl);
        $display("reset_bits = %0d", OUTPUT_BITS);
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
