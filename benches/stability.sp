stability of the output OTA, the transconductor bias loop, the dump OTA and the bias replica loop

* ---------------------------------------------------------------------------
* OTA part: both output OTAs in unity gain from their buffer capacitors,
* each loaded by the IF load, the wire and one comparator input. The loop of
* the p side is broken by Tian injection at its inverting input (fb_p), so
* the loop stays closed at DC and the loading is exact.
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

* p side with the injection pair, n side closed directly
vota_sup_p vdd ota_vdd_p 0
xota_p ota_cb_p ota_fb_p if_p ota_vbp ota_vdd_p 0 ota
vota_inject ota_fb_p if_p dc 0 ac 1
iota_inject 0 ota_fb_p dc 0 ac 0
xota_n ota_cb_n if_n if_n ota_vbp vdd 0 ota

* IF loads and wire estimates
cota_load_p if_p 0 2p
cota_load_n if_n 0 2p
cota_wire_p if_p 0 20f
cota_wire_n if_n 0 20f

* comparator, evaluating and latched, when its inputs are heaviest
* With strobe high and equal inputs, op settles on the latch's balanced
* solution (.nodeset is lost in gmin stepping), so a bench source holds neg at
* vdd, where the latched state has it. It carries about 10 nA.
vota_probe if_p ota_comparator_p 0
vota_strobe ota_strobe 0 {vdd}
xota_comparator ota_comparator_p if_n ota_strobe ota_dec vdd 0 comparator
vota_latch xota_comparator.neg 0 {vdd}
cota_dec ota_dec 0 10f

* ---------------------------------------------------------------------------
* TA part: both transconductors biased by the bias block, their mixer nodes
* held on the history nodes by a static LO, one rotating capacitor on each.
* The R_f loop of the p side is broken between fb and gn by Tian injection.
* ---------------------------------------------------------------------------
vta_rf_p ta_rf_ps 0 0.9
vta_rf_n ta_rf_ns 0 0.9
rta_rf_p ta_rf_ps ta_rf_p 50
rta_rf_n ta_rf_ns ta_rf_n 50
vta_restart ta_restart 0 0
vta_mute ta_mute 0 0
xta_p ta_rf_p ta_x_p ta_gn_p ta_fb_p vbpt vcasn ta_restart ta_mute vdd 0 ta
vta_inject ta_gn_p ta_fb_p dc 0 ac 0
ita_inject 0 ta_gn_p dc 0 ac 0
xta_n ta_rf_n ta_x_n ta_gn_n ta_gn_n vbpt vcasn ta_restart ta_mute vdd 0 ta

* static LO: mixer nodes on the history nodes; dump nodes parked at V_cm
vta_lo_p ta_lo_p 0 {vdd}
vta_lo_n ta_lo_n 0 0
vta_dump_p ta_dump_p 0 0.3
vta_dump_n ta_dump_n 0 0.3
xta_mix ta_lo_p ta_lo_n ta_x_p ta_x_n ta_h_p ta_h_n ta_dump_p ta_dump_n vdd 0 mixer

* core with the first rotating capacitor of bank A on the history node
vta_on ta_on 0 {vdd}
vta_off ta_off 0 0
xta_core ta_h_p ta_h_n ta_b_p ta_b_n ta_d_p ta_d_n vcm ta_on ta_off ta_off ta_off ta_off ta_off ta_off ta_off
+ ta_off ta_off ta_off ta_off ta_off ta_off 0 core
rta_hold_p ta_h_p vcm 1g
rta_hold_n ta_h_n vcm 1g
* bench-only 1 Gohm gives the history nodes their DC, as the rotating capacitors do

* ---------------------------------------------------------------------------
* Dump OTA part: the p side's dump OTA in unity gain from its history node, with
* LOB held high, so that its load is the dump capacitor, the mixer node and the
* TA's output through C_c, as for half of every LO cycle. Tian injection at its
* inverting input, as for the output OTA.
* ---------------------------------------------------------------------------
vdm_h dm_h 0 0.3
vdm_rf dm_rf_s 0 0.9
rdm_rf dm_rf_s dm_rf 50
vdm_lo_p dm_lo_p 0 0
vdm_lo_n dm_lo_n 0 {vdd}
vdm_dump_n dm_dump_n 0 0.3
xdm_ta dm_rf dm_x_p dm_gn dm_gn vbpt vcasn ta_restart ta_mute vdd 0 ta
xdm_mix dm_lo_p dm_lo_n dm_x_p dm_x_n dm_h dm_h dm_dump_p dm_dump_n vdd 0 mixer
xdm_ota dm_h dm_fb dm_dump_p ota_vbp vdd 0 ota
vdm_inject dm_fb dm_dump_p dc 0 ac 0
idm_inject 0 dm_fb dc 0 ac 0

* ---------------------------------------------------------------------------
* Replica part: a bias block of its own whose vbpt carries the two TAs of a
* path, as at the top level, with their real sources and mixer nodes held at
* V_cm. The replica loop is broken by Tian injection at the replica's gate.
* ---------------------------------------------------------------------------
irp_bias nbr rp_ibias 20u
xrp_bias rp_ibias en rp_vbp rp_vbpt rp_gate rp_vcasn rp_vcm rp_vstep vdd 0 bias
vrp_inject rp_gate rp_vbpt dc 0 ac 0
irp_inject 0 rp_gate dc 0 ac 0
vrp_rf_p rp_rf_ps 0 0.9
vrp_rf_n rp_rf_ns 0 0.9
rrp_rf_p rp_rf_ps rp_rf_p 50
rrp_rf_n rp_rf_ns rp_rf_n 50
vrp_x_p rp_x_p 0 0.3
vrp_x_n rp_x_n 0 0.3
xrp_ta_p rp_rf_p rp_x_p rp_gn_p rp_gn_p rp_vbpt rp_vcasn ta_restart ta_mute vdd 0 ta
xrp_ta_n rp_rf_n rp_x_n rp_gn_n rp_gn_n rp_vbpt rp_vcasn ta_restart ta_mute vdd 0 ta

.control
set num_threads=1

* OTA: operating point
op
let ota_current_ua = 1e6*i(vota_sup_p)
let ota_offset_mv = 1e3*(v(if_p) - v(ota_cb_p))
print ota_current_ua ota_offset_mv

* OTA: Tian's two injections
ac dec 50 1k 10g
set ota_voltage_run = $curplot
let ota_comparator_cap = imag(i(vota_probe)/v(if_p))/(2*pi*frequency)
meas ac ota_comparator_cap_1mhz find ota_comparator_cap at=1meg
let comparator_input_ff = 1e15*ota_comparator_cap_1mhz
print comparator_input_ff
alter vota_inject acmag=0
alter iota_inject acmag=1
ac dec 50 1k 10g
set ota_current_run = $curplot
let ota_a = {$ota_voltage_run}.i(vota_inject)
let ota_b = {$ota_voltage_run}.v(ota_fb_p)
let ota_c = {$ota_current_run}.i(vota_inject)
let ota_d = {$ota_current_run}.v(ota_fb_p)
let ota_loop = -1/(1 - 1/(2*(ota_a*ota_d - ota_b*ota_c) + ota_b + ota_c))
set wr_singlescale
set wr_vecnames
wrdata ota_loop.txt ota_loop

* OTA: DC loop gain and crossover; the phase margin comes from measure.stability
let ota_loop_mag = mag(ota_loop)
let ota_loop_phase = 180/pi*cph(ota_loop)
let ota_dc_loop_gain_db = db(ota_loop_mag[0])
meas ac ota_crossover when ota_loop_mag=1 fall=1
meas ac ota_crossover_phase find ota_loop_phase at=ota_crossover
let ota_ugb_mhz = ota_crossover/1e6
print ota_dc_loop_gain_db ota_ugb_mhz

* OTA: supply rejection, loop closed, 1 V of ripple on vdd
alter iota_inject acmag=0
alter vdd acmag=1
ac dec 10 100k 10meg
meas ac ota_supply_gain find vm(if_p) at=1meg
let ota_psrr_1mhz_db = -db(ota_supply_gain)
print ota_psrr_1mhz_db
alter vdd acmag=0

* TA: Tian's two injections
alter vta_inject acmag=1
ac dec 50 1k 10g
set ta_voltage_run = $curplot
alter vta_inject acmag=0
alter ita_inject acmag=1
ac dec 50 1k 10g
set ta_current_run = $curplot
let ta_a = {$ta_voltage_run}.i(vta_inject)
let ta_b = {$ta_voltage_run}.v(ta_gn_p)
let ta_c = {$ta_current_run}.i(vta_inject)
let ta_d = {$ta_current_run}.v(ta_gn_p)
let ta_loop = -1/(1 - 1/(2*(ta_a*ta_d - ta_b*ta_c) + ta_b + ta_c))
wrdata ta_loop.txt ta_loop
let ta_dc_loop_gain_db = db(mag(ta_loop[0]))
print ta_dc_loop_gain_db
alter ita_inject acmag=0

* dump OTA: Tian's two injections
alter vdm_inject acmag=1
ac dec 50 1k 10g
set dump_voltage_run = $curplot
alter vdm_inject acmag=0
alter idm_inject acmag=1
ac dec 50 1k 10g
set dump_current_run = $curplot
let dump_a = {$dump_voltage_run}.i(vdm_inject)
let dump_b = {$dump_voltage_run}.v(dm_fb)
let dump_c = {$dump_current_run}.i(vdm_inject)
let dump_d = {$dump_current_run}.v(dm_fb)
let dump_loop = -1/(1 - 1/(2*(dump_a*dump_d - dump_b*dump_c) + dump_b + dump_c))
wrdata dump_loop.txt dump_loop
let dump_dc_loop_gain_db = db(mag(dump_loop[0]))
print dump_dc_loop_gain_db
alter idm_inject acmag=0

* replica loop: Tian's two injections
alter vrp_inject acmag=1
ac dec 50 1k 10g
set replica_voltage_run = $curplot
alter vrp_inject acmag=0
alter irp_inject acmag=1
ac dec 50 1k 10g
set replica_current_run = $curplot
let replica_a = {$replica_voltage_run}.i(vrp_inject)
let replica_b = {$replica_voltage_run}.v(rp_gate)
let replica_c = {$replica_current_run}.i(vrp_inject)
let replica_d = {$replica_current_run}.v(rp_gate)
let replica_loop = -1/(1 - 1/(2*(replica_a*replica_d - replica_b*replica_c) + replica_b + replica_c))
wrdata replica_loop.txt replica_loop
let replica_dc_loop_gain_db = db(mag(replica_loop[0]))
print replica_dc_loop_gain_db
.endc
.end
