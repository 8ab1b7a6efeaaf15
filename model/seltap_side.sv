// One side of the Seltap mixer as charge equations, one LO cycle a step.
// The TA's RF current is integrated over each LO-high half period onto the history node H
// (C_H with the active rotating capacitor C_R). The mixer node then carries G_HD / f_LO of
// charge per cycle between H and its dump node, whose OTA follows H with its own offset and
// bandwidth. Every eight LO cycles the next C_R joins H; a bank of four is shared into C_B,
// reset to V_cm and precharged by the DAC in its idle frame, and the output OTA follows C_B.
`timescale 1ns / 1fs

module seltap_side #(
    parameter string SIDE = "p",
    parameter PREFIX = ""
) (
    input  logic lo,
    input  logic en,
    input  logic mute,
    input  real  rf,
    input  real  precharge,
    output real  out
);

    import model_params::lookup;

    // Parameters of this side
    real f_lo;
    real gm;
    real mute_ratio;
    real g_hd;
    real c_h;
    real c_if;
    real c_r;
    real c_b;
    real os_out;
    real os_dump;
    real fu_out;
    real fu_dump;
    real vcm;
    real follow_out;
    real follow_dump;

    // Icarus cannot pass a string-typed parameter on, so PREFIX is untyped; copying it into a
    // string drops the NUL byte that an empty one holds.
    string prefix;

    initial begin
        prefix = PREFIX;
        f_lo = lookup({prefix, "f_lo_hz"});
        gm = lookup({prefix, "conv_gm_", SIDE, "_s"});
        mute_ratio = lookup({prefix, "mute_ratio"});
        g_hd = lookup({prefix, "g_hd_", SIDE, "_s"});
        // The TA's coupling capacitor, held on its TA side at the IF, adds c_if to H there
        c_h = lookup({prefix, "c_h_", SIDE, "_f"});
        c_if = lookup({prefix, "c_if_", SIDE, "_f"});
        c_h += c_if;
        c_r = lookup({prefix, "c_r_", SIDE, "_f"});
        c_b = lookup({prefix, "c_b_", SIDE, "_f"});
        os_out = lookup({prefix, "os_out_", SIDE, "_v"});
        os_dump = lookup({prefix, "os_dump_", SIDE, "_v"});
        fu_out = lookup({prefix, "fu_out_", SIDE, "_hz"});
        fu_dump = lookup({prefix, "fu_dump_", SIDE, "_hz"});
        vcm = lookup({prefix, "vcm_v"});

        // A single-pole follower closes this share of its error in one LO cycle
        follow_out = 1.0 - $exp(-2.0 * 3.141592653589793 * fu_out / f_lo);
        follow_dump = 1.0 - $exp(-2.0 * 3.141592653589793 * fu_dump / f_lo);
    end

    // Node voltages
    real v_h;
    real v_dump;
    real v_b;
    real v_r[2][4];
    int unsigned cycle = 0;

    task automatic power_down();
        v_h = vcm;
        v_dump = vcm;
        v_b = vcm;
        out = vcm;
        for (int bank = 0; bank < 2; bank++)
            for (int slot = 0; slot < 4; slot++) v_r[bank][slot] = vcm;
    endtask

    initial begin
        #0;
        power_down();
    end

    // Rotation at the end of each slot of eight LO cycles. Bank A samples in even frames and
    // bank B in odd ones; the idle bank shares in slot 1, resets in slot 2 and is precharged in
    // slot 3, ahead of its first capacitor joining H.
    task automatic end_slot();
        int slot;
        int active;
        int idle;
        real total;

        slot = (cycle / 8 - 1) % 4;
        active = ((cycle / 8 - 1) / 4) % 2;
        idle = 1 - active;

        case (slot)
            1: begin
                total = 0.0;
                for (int k = 0; k < 4; k++) total += v_r[idle][k];
                v_b = (c_b * v_b + c_r * total) / (c_b + 4.0 * c_r);
                for (int k = 0; k < 4; k++) v_r[idle][k] = v_b;
            end
            2: for (int k = 0; k < 4; k++) v_r[idle][k] = vcm;
            3: for (int k = 0; k < 4; k++) v_r[idle][k] = precharge;
            default: ;
        endcase

        v_r[active][slot] = v_h;
        if (slot < 3) v_h = (c_h * v_h + c_r * v_r[active][slot+1]) / (c_h + c_r);
        else v_h = (c_h * v_h + c_r * v_r[idle][0]) / (c_h + c_r);
    endtask

    // RF integration and the per-cycle step. The integral is exact for an input that holds
    // between its events, so a bench that updates rf at the midpoints of short intervals gets
    // the midpoint rule, and a quiet input costs two events per LO cycle.
    real integral = 0.0;
    real t_last = 0.0;
    real rf_last = 0.0;
    logic lo_last = 1'b0;

    always @(rf or lo) begin
        real charge;

        if (lo_last) integral += rf_last * ($realtime - t_last) * 1.0e-9;
        t_last = $realtime;
        rf_last = rf;

        if (lo_last && !lo) begin
            cycle++;
            if (!en) begin
                power_down();
            end else begin
                // TA charge, then the mixer node's exchange with the dump node. With D lagging
                // H by the dump OTA's bandwidth this exchange acts as G_HD / (2 pi f_u) on H,
                // and the dump OTA's offset moves H by G_HD / (f_s C_R).
                charge = gm * (mute ? mute_ratio : 1.0) * integral;
                charge += g_hd / f_lo * (v_dump - v_h);
                v_h += charge / (c_h + c_r);

                // Dump and output OTAs as single-pole followers with their offsets
                v_dump += (v_h + os_dump - v_dump) * follow_dump;
                out += (v_b + os_out - out) * follow_out;

                if (cycle % 8 == 0) end_slot();
            end
            integral = 0.0;
        end
        lo_last = lo;
    end

endmodule
