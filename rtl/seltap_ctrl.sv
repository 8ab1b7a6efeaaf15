// Offset calibration sequencer of the Seltap mixer, clocked by clk_ctl (LO/32).
// A rising edge on en mutes the RF input, pulses restart and then runs a 6-bit successive
// approximation on the trim DAC code, MSB first, from the comparator decision dec.
// With PATHS = 2 (the quadrature receiver) one search trims both paths: each strobe takes
// one decision per path from its own comparator, so both codes settle in the same cycles.
// Path k's code is bits 6k+5 to 6k of code and trim, and its decision is dec[k].
// When the search ends the mixer is unmuted and the codes are held on code and trim until
// en falls, which powers the sequencer down and resets it asynchronously.
module seltap_ctrl #(
    parameter int PATHS = 1
) (
    input  logic                 clk_ctl,
    input  logic                 en,
    input  logic [PATHS-1:0]     dec,
    output logic                 mute,
    output logic                 restart,
    output logic [6*PATHS-1:0]   code,
    output logic                 half,
    output logic                 strobe,
    output logic                 cal_done,
    output logic [6*PATHS-1:0]   trim
);

    // Sign convention: a higher code raises if_p - if_n (the DAC's + side takes the code, its
    // - side the complement), and the half unit lowers if_p - if_n by half an LSB while it is on.
    // Each trial sets its bit and clears it again when dec = 1 (output above zero), so with the
    // half unit on the search ends on the code whose output without the half unit is within
    // half an LSB of zero.

    localparam logic [4:0] RESTART_LAST = 5'd15;
    localparam logic [4:0] SETTLE_LAST = 5'd15;
    localparam logic [4:0] STEP_LAST = 5'd15;
    localparam logic [5:0] MID_CODE = 6'b100000;

    typedef enum logic [1:0] {
        CLEAR,
        SETTLE,
        SEARCH,
        HOLD
    } state_t;

    // Enable synchroniser
    logic [1:0] en_sync;
    logic ready;

    always_ff @(posedge clk_ctl or negedge en)
        if (!en) en_sync <= 2'b00;
        else en_sync <= {en_sync[0], 1'b1};

    assign ready = en_sync[1];

    // Sequencer state
    state_t state;
    logic [4:0] timer;
    logic [2:0] bit_index;
    logic [6*PATHS-1:0] code_q;
    logic [6*PATHS-1:0] trim_q;
    logic mute_q;
    logic restart_q;
    logic half_q;
    logic strobe_q;
    logic done_q;

    // Trial update of each path
    logic [5:0] bit_mask;
    logic [6*PATHS-1:0] decided;
    logic [6*PATHS-1:0] next_trial;

    always_comb begin
        bit_mask = 6'b000001 << bit_index;
        for (int path = 0; path < PATHS; path++) begin
            decided[6*path +: 6] = dec[path] ? (code_q[6*path +: 6] & ~bit_mask) : code_q[6*path +: 6];
            next_trial[6*path +: 6] = decided[6*path +: 6] | (bit_mask >> 1);
        end
    end

    // The decision is taken on the edge that ends the strobe, so the comparator has a whole
    // clk_ctl period to resolve and dec is already held by its SR latch when it is sampled.
    always_ff @(posedge clk_ctl or negedge ready)
        if (!ready) begin
            state <= CLEAR;
            timer <= 5'd0;
            bit_index <= 3'd5;
            code_q <= {PATHS{MID_CODE}};
            trim_q <= {PATHS{MID_CODE}};
            mute_q <= 1'b1;
            restart_q <= 1'b1;
            half_q <= 1'b1;
            strobe_q <= 1'b0;
            done_q <= 1'b0;
        end else begin
            case (state)
                CLEAR:
                    if (timer == RESTART_LAST) begin
                        state <= SETTLE;
                        timer <= 5'd0;
                        restart_q <= 1'b0;
                    end else begin
                        timer <= timer + 5'd1;
                    end

                SETTLE:
                    if (timer == SETTLE_LAST) begin
                        state <= SEARCH;
                        timer <= 5'd0;
                    end else begin
                        timer <= timer + 5'd1;
                    end

                SEARCH:
                    if (strobe_q) begin
                        strobe_q <= 1'b0;
                        timer <= 5'd0;
                        if (bit_index == 3'd0) begin
                            state <= HOLD;
                            code_q <= decided;
                            trim_q <= decided;
                            mute_q <= 1'b0;
                            half_q <= 1'b0;
                            done_q <= 1'b1;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            code_q <= next_trial;
                        end
                    end else begin
                        if (timer == STEP_LAST) strobe_q <= 1'b1;
                        timer <= timer + 5'd1;
                    end

                HOLD: ;
            endcase
        end

    // Restart and half are gated by the synchroniser so that they start exactly at its output
    // and stay low while the sequencer is powered down.
    assign mute = mute_q;
    assign restart = restart_q & ready;
    assign half = half_q & ready;
    assign code = code_q;
    assign strobe = strobe_q;
    assign cal_done = done_q;
    assign trim = trim_q;

endmodule
