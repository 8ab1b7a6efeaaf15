* compression: the whole chain's gain of a tone at f_LO + 0.5 MHz, alone or beside a blocker at f_LO + 20 MHz
.include $ROOT/cells/seltap.spice
.include $ROOT/benches/clocks.inc
.options klu

.param ripple=0
.include $ROOT/benches/dut.inc

* core nodes start at V_cm rather than at the floating solution of the operating point
.ic v(xdut.h_p)=0.3 v(xdut.h_n)=0.3 v(xdut.b_p)=0.3 v(xdut.b_n)=0.3

* differential open-circuit amplitudes of the tone and the blocker, from a 100 ohm source at 0.9 V
.param arf=0.4m ablocker=0
.param f1={flo+0.5e6} f2={flo+20e6}
vrf_p rfp_s 0 dc 0.9 sin(0.9 {arf/2} {f1})
vrf_p2 rfp_s2 rfp_s sin(0 {ablocker/2} {f2})
vrf_n rfn_s 0 dc 0.9 sin(0.9 {-arf/2} {f1})
vrf_n2 rfn_s2 rfn_s sin(0 {-ablocker/2} {f2})
rs_p rfp_s2 rf_p 50
rs_n rfn_s2 rf_n 50

* logic outputs held as after calibration, mid code
vfen en 0 {vdd}
vfmute mute 0 0
vfrestart restart 0 0
vfstrobe strobe 0 0
vfhalf half 0 0
vfc0 code0 0 0
vfc1 code1 0 0
vfc2 code2 0 0
vfc3 code3 0 0
vfc4 code4 0 0
vfc5 code5 0 {vdd}

.control
set num_threads=1
save v(rfp_s2) v(rfn_s2) v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.h_p) v(xdut.h_n)
tran 20p 2.6u 0 40p
set wr_singlescale
set wr_vecnames
wrdata compression.txt v(rfp_s2) v(rfn_s2) v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.h_p) v(xdut.h_n)
.endc
.end
