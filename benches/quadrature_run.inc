* quadrature run: 2.6 us, both paths' pins and outputs, the supply and the switch gates
.control
set num_threads=1
save v(iq_rfp_s) v(iq_rfn_s) v(iq_rf_p) v(iq_rf_n)
+ v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(vdd_iq) i(vsupply_iq) v(ibias_iq) i(vibias_iq)
+ v(xiq.xi.xmix.lo) v(xiq.xi.xmix.lob) v(xiq.xq.xmix.lo) v(xiq.xq.xmix.lob) v(xiq.xi.sa1) v(xiq.xq.sa1)
+ v(xiq.xi.sa2) v(xiq.xq.sa2)
tran 20p 2.6u 0 40p
set wr_singlescale
set wr_vecnames
wrdata quadrature.txt v(iq_rfp_s) v(iq_rfn_s) v(iq_rf_p) v(iq_rf_n)
+ v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(vdd_iq) i(vsupply_iq) v(ibias_iq) i(vibias_iq)
wrdata timing.txt v(xiq.xi.xmix.lo) v(xiq.xi.xmix.lob) v(xiq.xq.xmix.lo) v(xiq.xq.xmix.lob)
+ v(xiq.xi.sa1) v(xiq.xq.sa1) v(xiq.xi.sa2) v(xiq.xq.sa2)
.endc
