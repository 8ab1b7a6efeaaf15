stability_iq: the replica loop of the quadrature receiver, both bias blocks on one TA gate line

* Both bias blocks with their replicas' gates joined and their vbpt outputs joined, carrying the
* four TAs of the two paths, as in seltap_iq, with the TAs' sources and mixer nodes held at V_cm.
* The joined loop is broken by Tian injection at the joined replica gate.
vdd vdd 0 {vdd}
vbias_rail nbr 0 {vdd}
ib nbr ibias 40u
ven en 0 {vdd}
vta_restart ta_restart 0 0
vta_mute ta_mute 0 0
xbias_i ibias en vbp_i vbpt gate vcasn_i vcm_i vstep_i vdd 0 bias
xbias_q ibias en vbp_q vbpt gate vcasn_q vcm_q vstep_q vdd 0 bias
vrp_inject gate vbpt dc 0 ac 0
irp_inject 0 gate dc 0 ac 0

* TAs of both paths, each pair on its own path's cascode gate
vrf_p rf_ps 0 0.9
vrf_n rf_ns 0 0.9
rrf_p rf_ps rf_p 50
rrf_n rf_ns rf_n 50
vx x 0 0.3
xta_i_p rf_p x gn_i_p gn_i_p vbpt vcasn_i ta_restart ta_mute vdd 0 ta
xta_i_n rf_n x gn_i_n gn_i_n vbpt vcasn_i ta_restart ta_mute vdd 0 ta
xta_q_p rf_p x gn_q_p gn_q_p vbpt vcasn_q ta_restart ta_mute vdd 0 ta
xta_q_n rf_n x gn_q_n gn_q_n vbpt vcasn_q ta_restart ta_mute vdd 0 ta

.control
set num_threads=1
op
alter vrp_inject acmag=1
ac dec 50 1k 10g
set replica_voltage_run = $curplot
alter vrp_inject acmag=0
alter irp_inject acmag=1
ac dec 50 1k 10g
set replica_current_run = $curplot
let replica_a = {$replica_voltage_run}.i(vrp_inject)
let replica_b = {$replica_voltage_run}.v(gate)
let replica_c = {$replica_current_run}.i(vrp_inject)
let replica_d = {$replica_current_run}.v(gate)
let replica_loop = -1/(1 - 1/(2*(replica_a*replica_d - replica_b*replica_c) + replica_b + replica_c))
set wr_singlescale
set wr_vecnames
wrdata replica_loop.txt replica_loop
let replica_dc_loop_gain_db = db(mag(replica_loop[0]))
print replica_dc_loop_gain_db
.endc
.end
