* quadrature: gain, balance and power of both paths of seltap_iq
.include $ROOT/cells/seltap.spice
.include $ROOT/cells/seltap_iq.spice
.include $ROOT/benches/clocks.inc
.options klu

* One set of phases serves both paths, and LO_I and the phases keep the single path's timing at
* the pins. The phase drivers delay the phases about 80 ps more than the LO buffers delay the LO,
* which puts every slot boundary inside the quarter period where both mixer nodes sit on their
* dump nodes at the gates, with margins in make phases.

xiq vdd_iq 0 iq_rf_p iq_rf_n lo_i_p lo_i_n lo_q_p lo_q_n
+ iph_sa0 iph_sa1 iph_sa2 iph_sa3 iph_sb0 iph_sb1 iph_sb2 iph_sb3
+ iph_share0 iph_share1 iph_reset0 iph_reset1 iph_pre0 iph_pre1
+ ibias_iq en mute restart code0 code1 code2 code3 code4 code5
+ code0 code1 code2 code3 code4 code5 half strobe
+ if_i_p if_i_n if_q_p if_q_n dec_i dec_q seltap_iq
.include $ROOT/benches/quadrature.inc
.include $ROOT/benches/quadrature_run.inc
.end
