* startup_iq: settling of both paths' self-biased nodes after en rises, on one ibias pin
.include $ROOT/cells/seltap.spice
.include $ROOT/cells/seltap_iq.spice
.include $ROOT/benches/clocks.inc
.options klu

.include $ROOT/benches/iq_inputs.inc
.include $ROOT/benches/startup.inc
xiq vdd_iq 0 rf_p rf_n lo_p lo_n lo_q_p lo_q_n ph_sa0 ph_sa1 ph_sa2 ph_sa3 ph_sb0 ph_sb1 ph_sb2 ph_sb3
+ ph_share0 ph_share1 ph_reset0 ph_reset1 ph_pre0 ph_pre1
+ ibias_iq en mute restart code0 code1 code2 code3 code4 code5
+ code0 code1 code2 code3 code4 code5 half strobe
+ if_i_p if_i_n if_q_p if_q_n dec_i dec_q seltap_iq
cl_ip if_i_p 0 2p
cl_in if_i_n 0 2p
cl_qp if_q_p 0 2p
cl_qn if_q_n 0 2p
.ic v(dec_i)=0 v(dec_q)=0

.control
set num_threads=1
save v(xiq.xi.gn_p) v(xiq.xi.gn_n) v(xiq.xi.xta_p.o) v(xiq.xi.xta_n.o) v(xiq.xi.vbp) v(xiq.vbpt)
+ v(xiq.xi.vcasn) v(xiq.xi.vcm) v(xiq.xi.vstep) v(xiq.xq.gn_p) v(xiq.xq.gn_n) v(xiq.xq.xta_p.o)
+ v(xiq.xq.xta_n.o) v(xiq.xq.vbp) v(xiq.xq.vcasn) v(xiq.xq.vcm) v(xiq.xq.vstep)
tran 20p 1.3u 0 40p
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xiq.xi.gn_p) v(xiq.xi.gn_n) v(xiq.xi.xta_p.o) v(xiq.xi.xta_n.o) v(xiq.xi.vbp) v(xiq.vbpt)
+ v(xiq.xi.vcasn) v(xiq.xi.vcm) v(xiq.xi.vstep) v(xiq.xq.gn_p) v(xiq.xq.gn_n) v(xiq.xq.xta_p.o)
+ v(xiq.xq.xta_n.o) v(xiq.xq.vbp) v(xiq.xq.vcasn) v(xiq.xq.vcm) v(xiq.xq.vstep)
.endc
.end
