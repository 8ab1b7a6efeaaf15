stability of the output OTA and the transconductor bias loop

* ---------------------------------------------------------------------------
* OTA part: both output OTAs in unity gain from their buffer capacitors,
* each loaded by the IF load, the wire and one comparator input. The loop of
* the p side is broken by Tian injection at its inverting input (fb_p), so
* the loop stays closed at DC and the loading is exact.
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

* OTA: crossover and phase margin
let ota_loop_mag = mag(ota_loop)
let ota_loop_phase = 180/pi*cph(ota_loop)
let ota_dc_loop_gain_db = db(ota_loop_mag[0])
meas ac ota_crossover when ota_loop_mag=1 fall=1
meas ac ota_crossover_phase find ota_loop_phase at=ota_crossover
let ota_ugb_mhz = ota_crossover/1e6
let ota_phase_margin_deg = 180 + ota_crossover_phase
print ota_dc_loop_gain_db ota_ugb_mhz ota_phase_margin_deg

* OTA: supply rejection, loop closed, 1 V of ripple on vdd
alter iota_inject acmag=0
alter vdd acmag=1
ac dec 10 100k 10meg
meas ac ota_supply_gain find vm(if_p) at=1meg
let ota_psrr_1mhz_db = -db(ota_supply_gain)
print ota_psrr_1mhz_db
alter vdd acmag=0
.endc
.end
