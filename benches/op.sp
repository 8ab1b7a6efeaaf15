operating point of the bias block, the TA, the output OTA and the comparator

* ---------------------------------------------------------------------------
* OTA and comparator at V_cm: both OTAs in unity gain from their buffer
* capacitors, the comparator across their outputs and held in reset.
* Device probes follow the schematic names, so on a design with a layout
* this deck must run with --schematic.
* The SR latch has a metastable DC solution, which op finds and .nodeset does
* not avoid. The operating point is therefore the start of a short transient
* with dec held low by .ic, and the probes read its last point.
* ---------------------------------------------------------------------------
.param ota_vcm=0.3
vdd vdd 0 {vdd}

* bias block, enabled, from a 20 uA source
vbias_rail nbr 0 {vdd}
ib nbr ibias 20u
ven en 0 {vdd}
xbias ibias en ota_vbp vbpt vbpt vcasn vcm vstep vdd 0 bias

* buffer capacitors, held at V_cm through a bench-only 1 Gohm
vota_cm ota_cm 0 {ota_vcm}
rota_cb_p ota_cm ota_cb_p 1g
rota_cb_n ota_cm ota_cb_n 1g
cota_cb_p ota_cb_p 0 2.48p
cota_cb_n ota_cb_n 0 2.48p

vota_sup_p vdd ota_vdd_p 0
xota_p ota_cb_p if_p if_p ota_vbp ota_vdd_p 0 ota
xota_n ota_cb_n if_n if_n ota_vbp vdd 0 ota
cota_load_p if_p 0 2p
cota_load_n if_n 0 2p

vcomparator_sup vdd comparator_vdd 0
vcomparator_strobe comparator_strobe 0 0
xcomparator if_p if_n comparator_strobe comparator_dec comparator_vdd 0 comparator
ccomparator_dec comparator_dec 0 10f
.ic v(comparator_dec)=0

* TA of the p side with its input network and its mixer node held at V_cm
vta_rf ta_rf_s 0 0.9
rta_rf ta_rf_s ta_rf 50
vta_x ta_x 0 0.3
vta_off ta_off 0 0
xta ta_rf ta_x ta_gn ta_gn vbpt vcasn ta_off ta_off vdd 0 ta

.control
set num_threads=1
save v(vdd) v(comparator_dec) i(vota_sup_p) i(vcomparator_sup)
tran 0.1n 20n
let last = length(time) - 1
if v(comparator_dec)[last] > 0.1*v(vdd)[last]
  echo "op: the comparator latch did not hold dec low"
  quit 1
end

* OTA: margins, |Vds| - |Vdsat|
let ota_ref_p_vmargin = abs(@m.xota_p.xref_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_p.xref_p.msky130_fd_pr__pfet_01v8[vdsat])
let ota_ref_n_vmargin = abs(@m.xota_p.xref_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_p.xref_n.msky130_fd_pr__nfet_01v8[vdsat])
let ota_sink_vmargin = abs(@m.xota_p.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_p.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let ota_diode_vmargin = abs(@m.xota_p.xdiode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_p.xdiode.msky130_fd_pr__pfet_01v8[vdsat])
let ota_tail_vmargin = abs(@m.xota_p.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_p.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let ota_inp_vmargin = abs(@m.xota_p.xinp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_p.xinp.msky130_fd_pr__pfet_01v8[vdsat])
let ota_inn_vmargin = abs(@m.xota_p.xinn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_p.xinn.msky130_fd_pr__pfet_01v8[vdsat])
let ota_load_d_vmargin = abs(@m.xota_p.xload_d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_p.xload_d.msky130_fd_pr__nfet_01v8[vdsat])
let ota_load_vmargin = abs(@m.xota_p.xload.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_p.xload.msky130_fd_pr__nfet_01v8[vdsat])
let ota_drive_vmargin = abs(@m.xota_p.xdrive.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota_p.xdrive.msky130_fd_pr__nfet_01v8[vdsat])
let ota_source_vmargin = abs(@m.xota_p.xsource.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota_p.xsource.msky130_fd_pr__pfet_01v8[vdsat])
print ota_ref_p_vmargin ota_ref_n_vmargin ota_sink_vmargin ota_diode_vmargin ota_tail_vmargin ota_inp_vmargin
print ota_inn_vmargin ota_load_d_vmargin ota_load_vmargin ota_drive_vmargin ota_source_vmargin

* OTA: branch currents
let ota_ref_p_ua = 1e6*abs(@m.xota_p.xref_p.msky130_fd_pr__pfet_01v8[id])
let ota_sink_ua = 1e6*abs(@m.xota_p.xsink.msky130_fd_pr__nfet_01v8[id])
let ota_tail_ua = 1e6*abs(@m.xota_p.xtail.msky130_fd_pr__pfet_01v8[id])
let ota_inp_ua = 1e6*abs(@m.xota_p.xinp.msky130_fd_pr__pfet_01v8[id])
let ota_inn_ua = 1e6*abs(@m.xota_p.xinn.msky130_fd_pr__pfet_01v8[id])
let ota_source_ua = 1e6*abs(@m.xota_p.xsource.msky130_fd_pr__pfet_01v8[id])
let ota_supply_ua = 1e6*i(vota_sup_p)[last]
print ota_ref_p_ua ota_sink_ua ota_tail_ua ota_inp_ua ota_inn_ua ota_source_ua
print ota_supply_ua

* comparator in reset: margins
let comparator_strobe_p_vmargin = abs(@m.xcomparator.xstrobe_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomparator.xstrobe_p.msky130_fd_pr__pfet_01v8[vdsat])
let comparator_strobe_n_vmargin = abs(@m.xcomparator.xstrobe_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcomparator.xstrobe_n.msky130_fd_pr__nfet_01v8[vdsat])
let comparator_tail_vmargin = abs(@m.xcomparator.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomparator.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let comparator_inp_vmargin = abs(@m.xcomparator.xinp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomparator.xinp.msky130_fd_pr__pfet_01v8[vdsat])
let comparator_inn_vmargin = abs(@m.xcomparator.xinn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomparator.xinn.msky130_fd_pr__pfet_01v8[vdsat])
let comparator_cross_pos_vmargin = abs(@m.xcomparator.xcross_pos.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomparator.xcross_pos.msky130_fd_pr__pfet_01v8[vdsat])
let comparator_cross_neg_vmargin = abs(@m.xcomparator.xcross_neg.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomparator.xcross_neg.msky130_fd_pr__pfet_01v8[vdsat])
let comparator_latch_pos_vmargin = abs(@m.xcomparator.xlatch_pos.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcomparator.xlatch_pos.msky130_fd_pr__nfet_01v8[vdsat])
let comparator_latch_neg_vmargin = abs(@m.xcomparator.xlatch_neg.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcomparator.xlatch_neg.msky130_fd_pr__nfet_01v8[vdsat])
let comparator_reset_dp_vmargin = abs(@m.xcomparator.xreset_dp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcomparator.xreset_dp.msky130_fd_pr__nfet_01v8[vdsat])
let comparator_reset_dn_vmargin = abs(@m.xcomparator.xreset_dn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcomparator.xreset_dn.msky130_fd_pr__nfet_01v8[vdsat])
let comparator_reset_pos_vmargin = abs(@m.xcomparator.xreset_pos.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcomparator.xreset_pos.msky130_fd_pr__nfet_01v8[vdsat])
let comparator_reset_neg_vmargin = abs(@m.xcomparator.xreset_neg.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcomparator.xreset_neg.msky130_fd_pr__nfet_01v8[vdsat])
let comparator_buf_pos_p_vmargin = abs(@m.xcomparator.xbuf_pos_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomparator.xbuf_pos_p.msky130_fd_pr__pfet_01v8[vdsat])
let comparator_buf_pos_n_vmargin = abs(@m.xcomparator.xbuf_pos_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcomparator.xbuf_pos_n.msky130_fd_pr__nfet_01v8[vdsat])
let comparator_buf_neg_p_vmargin = abs(@m.xcomparator.xbuf_neg_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomparator.xbuf_neg_p.msky130_fd_pr__pfet_01v8[vdsat])
let comparator_buf_neg_n_vmargin = abs(@m.xcomparator.xbuf_neg_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcomparator.xbuf_neg_n.msky130_fd_pr__nfet_01v8[vdsat])
let comparator_dec_pa_vmargin = abs(@m.xcomparator.xdec_pa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomparator.xdec_pa.msky130_fd_pr__pfet_01v8[vdsat])
let comparator_dec_pb_vmargin = abs(@m.xcomparator.xdec_pb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomparator.xdec_pb.msky130_fd_pr__pfet_01v8[vdsat])
let comparator_dec_na_vmargin = abs(@m.xcomparator.xdec_na.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcomparator.xdec_na.msky130_fd_pr__nfet_01v8[vdsat])
let comparator_dec_nb_vmargin = abs(@m.xcomparator.xdec_nb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcomparator.xdec_nb.msky130_fd_pr__nfet_01v8[vdsat])
let comparator_decb_pa_vmargin = abs(@m.xcomparator.xdecb_pa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomparator.xdecb_pa.msky130_fd_pr__pfet_01v8[vdsat])
let comparator_decb_pb_vmargin = abs(@m.xcomparator.xdecb_pb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomparator.xdecb_pb.msky130_fd_pr__pfet_01v8[vdsat])
let comparator_decb_na_vmargin = abs(@m.xcomparator.xdecb_na.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcomparator.xdecb_na.msky130_fd_pr__nfet_01v8[vdsat])
let comparator_decb_nb_vmargin = abs(@m.xcomparator.xdecb_nb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcomparator.xdecb_nb.msky130_fd_pr__nfet_01v8[vdsat])
print comparator_strobe_p_vmargin comparator_strobe_n_vmargin comparator_tail_vmargin comparator_inp_vmargin comparator_inn_vmargin comparator_cross_pos_vmargin
print comparator_cross_neg_vmargin comparator_latch_pos_vmargin comparator_latch_neg_vmargin comparator_reset_dp_vmargin comparator_reset_dn_vmargin comparator_reset_pos_vmargin
print comparator_reset_neg_vmargin comparator_buf_pos_p_vmargin comparator_buf_pos_n_vmargin comparator_buf_neg_p_vmargin comparator_buf_neg_n_vmargin comparator_dec_pa_vmargin
print comparator_dec_pb_vmargin comparator_dec_na_vmargin comparator_dec_nb_vmargin comparator_decb_pa_vmargin comparator_decb_pb_vmargin comparator_decb_na_vmargin
print comparator_decb_nb_vmargin

* comparator in reset: supply current
let comparator_supply_ua = 1e6*i(vcomparator_sup)[last]
print comparator_supply_ua

* bias block: margins and currents
let bias_mn0_vmargin = abs(@m.xbias.xmn0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmn0.msky130_fd_pr__nfet_01v8[vdsat])
let bias_mn0_ua = 1e6*abs(@m.xbias.xmn0.msky130_fd_pr__nfet_01v8[id])
let bias_mn1_vmargin = abs(@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let bias_mn1_ua = 1e6*abs(@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id])
let bias_mp0_vmargin = abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[vdsat])
let bias_mp0_ua = 1e6*abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[id])
let bias_mn2_vmargin = abs(@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
let bias_mn2_ua = 1e6*abs(@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[id])
let bias_mpt_vmargin = abs(@m.xbias.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
let bias_mpt_ua = 1e6*abs(@m.xbias.xmpt.msky130_fd_pr__pfet_01v8[id])
let bias_mptc_vmargin = abs(@m.xbias.xmptc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmptc.msky130_fd_pr__pfet_01v8[vdsat])
let bias_mptc_ua = 1e6*abs(@m.xbias.xmptc.msky130_fd_pr__pfet_01v8[id])
let bias_mntc_vmargin = abs(@m.xbias.xmntc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmntc.msky130_fd_pr__nfet_01v8[vdsat])
let bias_mntc_ua = 1e6*abs(@m.xbias.xmntc.msky130_fd_pr__nfet_01v8[id])
let bias_mnt_vmargin = abs(@m.xbias.xmnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmnt.msky130_fd_pr__nfet_01v8[vdsat])
let bias_mnt_ua = 1e6*abs(@m.xbias.xmnt.msky130_fd_pr__nfet_01v8[id])
let bias_mns_vmargin = abs(@m.xbias.xmns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmns.msky130_fd_pr__nfet_01v8[vdsat])
let bias_mns_ua = 1e6*abs(@m.xbias.xmns.msky130_fd_pr__nfet_01v8[id])
let bias_mnsc_vmargin = abs(@m.xbias.xmnsc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmnsc.msky130_fd_pr__nfet_01v8[vdsat])
let bias_mnsc_ua = 1e6*abs(@m.xbias.xmnsc.msky130_fd_pr__nfet_01v8[id])
let bias_mpa_vmargin = abs(@m.xbias.xmpa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpa.msky130_fd_pr__pfet_01v8[vdsat])
let bias_mpa_ua = 1e6*abs(@m.xbias.xmpa.msky130_fd_pr__pfet_01v8[id])
let bias_mpc1_vmargin = abs(@m.xbias.xmpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpc1.msky130_fd_pr__pfet_01v8[vdsat])
let bias_mpc1_ua = 1e6*abs(@m.xbias.xmpc1.msky130_fd_pr__pfet_01v8[id])
let bias_mnc1_vmargin = abs(@m.xbias.xmnc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmnc1.msky130_fd_pr__nfet_01v8[vdsat])
let bias_mnc1_ua = 1e6*abs(@m.xbias.xmnc1.msky130_fd_pr__nfet_01v8[id])
let bias_mpcm_vmargin = abs(@m.xbias.xmpcm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpcm.msky130_fd_pr__pfet_01v8[vdsat])
let bias_mpcm_ua = 1e6*abs(@m.xbias.xmpcm.msky130_fd_pr__pfet_01v8[id])
let bias_mpst_vmargin = abs(@m.xbias.xmpst.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpst.msky130_fd_pr__pfet_01v8[vdsat])
let bias_mpst_ua = 1e6*abs(@m.xbias.xmpst.msky130_fd_pr__pfet_01v8[id])

* TA: margins and currents
let ta_mn_vmargin = abs(@m.xta.xmn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xta.xmn.msky130_fd_pr__nfet_01v8[vdsat])
let ta_mn_ua = 1e6*abs(@m.xta.xmn.msky130_fd_pr__nfet_01v8[id])
let ta_mnc_vmargin = abs(@m.xta.xmnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xta.xmnc.msky130_fd_pr__nfet_01v8[vdsat])
let ta_mnc_ua = 1e6*abs(@m.xta.xmnc.msky130_fd_pr__nfet_01v8[id])
let ta_mp_vmargin = abs(@m.xta.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xta.xmp.msky130_fd_pr__pfet_01v8[vdsat])
let ta_mp_ua = 1e6*abs(@m.xta.xmp.msky130_fd_pr__pfet_01v8[id])
let ta_mpc_vmargin = abs(@m.xta.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xta.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
let ta_mpc_ua = 1e6*abs(@m.xta.xmpc.msky130_fd_pr__pfet_01v8[id])
print bias_mn0_vmargin bias_mn0_ua bias_mn1_vmargin bias_mn1_ua bias_mp0_vmargin bias_mp0_ua
print bias_mn2_vmargin bias_mn2_ua bias_mpt_vmargin bias_mpt_ua bias_mptc_vmargin bias_mptc_ua
print bias_mntc_vmargin bias_mntc_ua bias_mnt_vmargin bias_mnt_ua bias_mns_vmargin bias_mns_ua
print bias_mnsc_vmargin bias_mnsc_ua bias_mpa_vmargin bias_mpa_ua
print bias_mpc1_vmargin bias_mpc1_ua bias_mnc1_vmargin bias_mnc1_ua bias_mpcm_vmargin bias_mpcm_ua
print bias_mpst_vmargin bias_mpst_ua ta_mn_vmargin ta_mn_ua ta_mnc_vmargin ta_mnc_ua
print ta_mp_vmargin ta_mp_ua ta_mpc_vmargin ta_mpc_ua

* smallest V_DS - V_DSAT of the devices that must stay saturated
* diodes, switches and latch devices are left out, but the replica's NMOS input counts as the copy of the TA's
let saturated = vector(24)
let saturated[0] = ota_ref_p_vmargin
let saturated[1] = ota_sink_vmargin
let saturated[2] = ota_tail_vmargin
let saturated[3] = ota_inp_vmargin
let saturated[4] = ota_inn_vmargin
let saturated[5] = ota_load_vmargin
let saturated[6] = ota_drive_vmargin
let saturated[7] = ota_source_vmargin
let saturated[8] = bias_mn1_vmargin
let saturated[9] = bias_mn2_vmargin
let saturated[10] = bias_mpt_vmargin
let saturated[11] = bias_mptc_vmargin
let saturated[12] = bias_mntc_vmargin
let saturated[13] = bias_mnt_vmargin
let saturated[14] = bias_mns_vmargin
let saturated[15] = bias_mnsc_vmargin
let saturated[16] = bias_mpa_vmargin
let saturated[17] = bias_mpc1_vmargin
let saturated[18] = bias_mpcm_vmargin
let saturated[19] = bias_mpst_vmargin
let saturated[20] = ta_mn_vmargin
let saturated[21] = ta_mnc_vmargin
let saturated[22] = ta_mp_vmargin
let saturated[23] = ta_mpc_vmargin
let saturated_margin_mv = 1e3*vecmin(saturated)
print saturated_margin_mv
.endc
.end
