* coupling: the quadrature bench with a lone path beside it, on its own sources
.include $ROOT/cells/seltap.spice
.include $ROOT/cells/seltap_iq.spice
.include $ROOT/benches/clocks.inc
.options klu

xiq vdd_iq 0 iq_rf_p iq_rf_n lo_i_p lo_i_n lo_q_p lo_q_n
+ iph_sa0 iph_sa1 iph_sa2 iph_sa3 iph_sb0 iph_sb1 iph_sb2 iph_sb3
+ iph_share0 iph_share1 iph_reset0 iph_reset1 iph_pre0 iph_pre1
+ ibias_iq en mute restart code0 code1 code2 code3 code4 code5
+ code0 code1 code2 code3 code4 code5 half strobe
+ if_i_p if_i_n if_q_p if_q_n dec_i dec_q seltap_iq
.include $ROOT/benches/quadrature.inc

* the lone path: the single path's own fixture on clocks.inc's LO and phases, with I's timing, so
* the difference in gain is what Q's running does to I
.param ripple=0
.include $ROOT/benches/dut.inc
vrf_p rfp_s 0 dc 0.9 sin(0.9 {arf/2} {flo+fif})
vrf_n rfn_s 0 dc 0.9 sin(0.9 {-arf/2} {flo+fif})
rs_p rfp_s rf_p 50
rs_n rfn_s rf_n 50

* settled as I
.ic v(xdut.h_p)=0.3233 v(xdut.h_n)=0.3229 v(xdut.x_p)=0.3247 v(xdut.x_n)=0.3243
.ic v(xdut.b_p)=0.3200 v(xdut.b_n)=0.3195 v(xdut.dump_p)=0.3249 v(xdut.dump_n)=0.3245
.ic v(xdut.xcore.ra0_p)=0.3198 v(xdut.xcore.ra0_n)=0.3194 v(xdut.xcore.ra1_p)=0.3198 v(xdut.xcore.ra1_n)=0.3194
.ic v(xdut.xcore.ra2_p)=0.3198 v(xdut.xcore.ra2_n)=0.3194 v(xdut.xcore.ra3_p)=0.3198 v(xdut.xcore.ra3_n)=0.3194
.ic v(xdut.xcore.rb0_p)=0.3200 v(xdut.xcore.rb0_n)=0.3196 v(xdut.xcore.rb1_p)=0.3197 v(xdut.xcore.rb1_n)=0.3193
.ic v(xdut.xcore.rb2_p)=0.3198 v(xdut.xcore.rb2_n)=0.3194 v(xdut.xcore.rb3_p)=0.3235 v(xdut.xcore.rb3_n)=0.3231

.control
set num_threads=1
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(iq_rfp_s) v(iq_rfn_s) v(iq_rf_p) v(iq_rf_n)
+ v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(vdd_iq) i(vsupply_iq) v(ibias_iq) i(vibias_iq)
+ v(xiq.xi.xmix.lo) v(xiq.xi.xmix.lob) v(xiq.xq.xmix.lo) v(xiq.xq.xmix.lob) v(xiq.xi.sa1) v(xiq.xq.sa1)
+ v(xiq.xi.sa2) v(xiq.xq.sa2)
tran 20p 2.6u 0 40p
set wr_singlescale
set wr_vecnames
wrdata quadrature.txt v(rf_p) v(rf_n) v(if_p) v(if_n) v(iq_rfp_s) v(iq_rfn_s) v(iq_rf_p) v(iq_rf_n)
+ v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(vdd_iq) i(vsupply_iq) v(ibias_iq) i(vibias_iq)
wrdata timing.txt v(xiq.xi.xmix.lo) v(xiq.xi.xmix.lob) v(xiq.xq.xmix.lo) v(xiq.xq.xmix.lob)
+ v(xiq.xi.sa1) v(xiq.xq.sa1) v(xiq.xi.sa2) v(xiq.xq.sa2)
.endc
.end
