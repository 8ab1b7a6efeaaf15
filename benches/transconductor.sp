* transconductor: g_m, output admittance and mute at 900 MHz, and supply ripple at its output
* Both TAs with the bias block and their real 50 ohm sources; each mixer node is held at V_cm by a
* 0 V source whose current is the TA's output current, as the history and dump nodes hold it.

vsupply vdd 0 dc {vdd} sin({vdd} 10m 1e6)
vbias_rail nbr 0 {vdd}
ib nbr ibias 20u
ven en 0 {vdd}
xbias ibias en vbp vbpt vbpt vcasn vcm vstep vdd 0 bias

vrf_p rfp_s 0 dc 0.9 ac 0
vrf_n rfn_s 0 dc 0.9 ac 0
rs_p rfp_s rf_p 50
rs_n rfn_s rf_n 50
vrestart restart 0 0
vmute mute 0 0
xta_p rf_p x_p gn_p gn_p vbpt vcasn restart mute vdd 0 ta
xta_n rf_n x_n gn_n gn_n vbpt vcasn restart mute vdd 0 ta
vx_p x_p 0 dc 0.3 ac 0
vx_n x_n 0 dc 0.3 ac 0
vzero zero 0 0

.control
set num_threads=1
* g_m from the pin, unmuted and muted
op
let vdd_now = v(vdd)
set vdd_now = "$&vdd_now"
alter vrf_p acmag=1
ac lin 1 900.5e6 900.5e6
let gm_eff = mag(i(vx_p)/v(rf_p))
set gm_eff = "$&gm_eff"
alter vmute dc=$vdd_now
ac lin 1 900.5e6 900.5e6
let gm_muted = mag(i(vx_p)/v(rf_p))
let mute_attenuation_db = db($gm_eff/gm_muted)
set mute_attenuation_db = "$&mute_attenuation_db"
alter vmute dc=0
alter vrf_p acmag=0

* output admittance seen from the mixer node
alter vx_p acmag=1
ac lin 1 900e6 900e6
let y_out = -i(vx_p)
let g_out_us = 1e6*real(y_out)
let c_out_ff = 1e15*imag(y_out)/(2*pi*900e6)
let gt_us = g_out_us/4
let gm_eff_ms = 1e3*$gm_eff
let mute_attenuation_db = $mute_attenuation_db
alter vx_p acmag=0
print gm_eff_ms mute_attenuation_db g_out_us c_out_ff gt_us

* 10 mV of 1 MHz supply ripple at the TA output
save v(xta_p.o) v(gn_p) v(zero) v(vdd)
tran 2n 2u
set wr_singlescale
set wr_vecnames
wrdata ta_ripple.txt v(xta_p.o) v(zero) v(vdd)
.endc
.end
