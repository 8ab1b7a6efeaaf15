// Real-number model of the Seltap mixer: both sides, the trim DAC and the comparator.
// The DAC precharges side p with the code and side n with its complement and the half unit;
// one code up moves the differential precharge by dac_step_v and the half unit by half_ratio
// of that. The comparator decides on if_p - if_n plus its offset at each strobe, with its own
// sign and delay. A second path (Q of the quadrature receiver) takes the parameters whose names
// begin with PREFIX.
`timescale 1ns / 1fs

module seltap_model #(
    parameter PREFIX = ""
) (
    input  logic       lo,
    input  logic       en,
    input  logic       mute,
    input  logic       half,
    input  logic       strobe,
    input  logic [5:0] code,
    input  real        rf_p,
    input  real        rf_n,
    output real        if_p,
    output real        if_n,
    output logic       dec
);

    import model_params::lookup;

    real vcm;
    real dac_step;
    real half_ratio;
    real cmp_offset;
    real cmp_delay_ns;
    real cmp_sign;
    string prefix;

    initial begin
        prefix = PREFIX;
        vcm = lookup({prefix, "vcm_v"});
        dac_step = lookup({prefix, "dac_step_v"});
        half_ratio = lookup({prefix, "half_ratio"});
        cmp_offset = lookup({prefix, "cmp_offset_v"});
        cmp_delay_ns = lookup({prefix, "cmp_delay_s"}) * 1.0e9;
        cmp_sign = lookup({prefix, "cmp_sign"});
    end

    // DAC precharge of each side
    real code_offset;
    real precharge_p;
    real precharge_n;

    always @* begin
        code_offset = $itor(code) - 31.5;
        precharge_p = vcm + 0.5 * dac_step * code_offset;
        precharge_n = vcm - 0.5 * dac_step * code_offset - (half ? half_ratio * dac_step : 0.0);
    end

    seltap_side #(.SIDE("p"), .PREFIX(PREFIX)) side_p (
        .lo(lo), .en(en), .mute(mute), .rf(rf_p), .precharge(precharge_p), .out(if_p)
    );
    seltap_side #(.SIDE("n"), .PREFIX(PREFIX)) side_n (
        .lo(lo), .en(en), .mute(mute), .rf(rf_n), .precharge(precharge_n), .out(if_n)
    );

    // StrongARM with its SR latch: decides at the strobe, holds until the next one
    logic decision;

    initial dec = 1'b0;

    always @(posedge strobe) begin
        decision = cmp_sign * (if_p - if_n + cmp_offset) > 0.0;
        dec <= #(cmp_delay_ns) decision;
    end

endmodule
