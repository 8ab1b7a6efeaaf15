operating point of the output OTA and the comparator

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

* bias block stand-in
iota_bias ota_vbp 0 20u
xota_bias ota_vbp ota_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
.endc
.end
