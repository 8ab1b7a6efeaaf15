* seltap_iq: quadrature receiver, two complete paths on one RF input
.subckt seltap_iq vdd vss rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n
+ ph_sa0 ph_sa1 ph_sa2 ph_sa3 ph_sb0 ph_sb1 ph_sb2 ph_sb3
+ ph_share0 ph_share1 ph_reset0 ph_reset1 ph_pre0 ph_pre1
+ ibias en mute restart
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5
+ code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 half strobe
+ if_i_p if_i_n if_q_p if_q_n dec_i dec_q

* Both bias blocks' reference diodes sit on the ibias pin, so the pin takes 40 uA and each
* path mirrors the same gate. Every other port is shared, except the LO, the codes and the outputs.
* Both paths' TA gate lines are joined, so the two replica loops set one vbpt and the TAs of I and
* Q differ only by their own arrays' mismatch. Apart, each path's current followed its one-finger
* replica, and the model's I/Q gain ratio spread over -2.9 to +1.6 dB in 20 samples. Joined, the
* pull-down and the load both double, so the loop and its start-up keep one path's dynamics.
xi vdd vss rf_p rf_n lo_i_p lo_i_n ph_sa0 ph_sa1 ph_sa2 ph_sa3 ph_sb0 ph_sb1 ph_sb2 ph_sb3
+ ph_share0 ph_share1 ph_reset0 ph_reset1 ph_pre0 ph_pre1
+ ibias en mute restart code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 half strobe
+ if_i_p if_i_n dec_i vbpt seltap
xq vdd vss rf_p rf_n lo_q_p lo_q_n ph_sa0 ph_sa1 ph_sa2 ph_sa3 ph_sb0 ph_sb1 ph_sb2 ph_sb3
+ ph_share0 ph_share1 ph_reset0 ph_reset1 ph_pre0 ph_pre1
+ ibias en mute restart code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 half strobe
+ if_q_p if_q_n dec_q vbpt seltap

* estimate: the RF pins' lines from the pads to both TA pairs, and the phase lines' run to the second path
cwire_rfp rf_p vss 30f
cwire_rfn rf_n vss 30f
.ends seltap_iq
