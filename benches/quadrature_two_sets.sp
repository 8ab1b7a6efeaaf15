* quadrature_two_sets: the quadrature bench with a second set of phases for Q, a quarter period behind
.include $ROOT/cells/seltap.spice
.include $ROOT/benches/clocks.inc
.options klu

* The other arrangement that was weighed for seltap_iq: each path keeps the single path's timing,
* its slot boundaries in the middle of its own LOB half-cycle, at the cost of 14 more ports.
.subckt seltap_iq_two_sets vdd vss rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n
+ ph_sa0 ph_sa1 ph_sa2 ph_sa3 ph_sb0 ph_sb1 ph_sb2 ph_sb3
+ ph_share0 ph_share1 ph_reset0 ph_reset1 ph_pre0 ph_pre1
+ qph_sa0 qph_sa1 qph_sa2 qph_sa3 qph_sb0 qph_sb1 qph_sb2 qph_sb3
+ qph_share0 qph_share1 qph_reset0 qph_reset1 qph_pre0 qph_pre1
+ ibias en mute restart code0 code1 code2 code3 code4 code5 half strobe
+ if_i_p if_i_n if_q_p if_q_n dec_i dec_q
xi vdd vss rf_p rf_n lo_i_p lo_i_n ph_sa0 ph_sa1 ph_sa2 ph_sa3 ph_sb0 ph_sb1 ph_sb2 ph_sb3
+ ph_share0 ph_share1 ph_reset0 ph_reset1 ph_pre0 ph_pre1
+ ibias en mute restart code0 code1 code2 code3 code4 code5 half strobe if_i_p if_i_n dec_i vbpt seltap
xq vdd vss rf_p rf_n lo_q_p lo_q_n qph_sa0 qph_sa1 qph_sa2 qph_sa3 qph_sb0 qph_sb1 qph_sb2 qph_sb3
+ qph_share0 qph_share1 qph_reset0 qph_reset1 qph_pre0 qph_pre1
+ ibias en mute restart code0 code1 code2 code3 code4 code5 half strobe if_q_p if_q_n dec_q vbpt seltap
cwire_rfp rf_p vss 30f
cwire_rfn rf_n vss 30f
.ends seltap_iq_two_sets

xphases_q qph_sa0 qph_sa1 qph_sa2 qph_sa3 qph_sb0 qph_sb1 qph_sb2 qph_sb3
+ qph_share0 qph_share1 qph_reset0 qph_reset1 qph_pre0 qph_pre1 rotation_phases delay={tlo/4}
xiq vdd_iq 0 iq_rf_p iq_rf_n lo_i_p lo_i_n lo_q_p lo_q_n
+ iph_sa0 iph_sa1 iph_sa2 iph_sa3 iph_sb0 iph_sb1 iph_sb2 iph_sb3
+ iph_share0 iph_share1 iph_reset0 iph_reset1 iph_pre0 iph_pre1
+ qph_sa0 qph_sa1 qph_sa2 qph_sa3 qph_sb0 qph_sb1 qph_sb2 qph_sb3
+ qph_share0 qph_share1 qph_reset0 qph_reset1 qph_pre0 qph_pre1
+ ibias_iq en mute restart code0 code1 code2 code3 code4 code5 half strobe
+ if_i_p if_i_n if_q_p if_q_n dec_i dec_q seltap_iq_two_sets
.include $ROOT/benches/quadrature.inc
.include $ROOT/benches/quadrature_run.inc
.end
