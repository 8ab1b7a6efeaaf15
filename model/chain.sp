* chain: the whole transistor chain converting one tone, for the model's agreement
.include $ROOT/cells/seltap.spice
.include $ROOT/benches/clocks.inc
.options klu

.param ripple=0
.include $ROOT/benches/dut.inc

.ic v(xdut.h_p)=0.3 v(xdut.h_n)=0.3 v(xdut.b_p)=0.3 v(xdut.b_n)=0.3

* The model is compared on a tone at f_LO + 1 MHz over one IF period from 0.3 us. One whole
* period keeps the tone apart from the DC and drift terms and from each frame harmonic's
* aliases, 0.3 us is four time constants of both poles, and the record is half the conversion
* bench's. At 1 MHz both poles already shape the gain, so they are compared too.
.param arf=0.4m fif=1e6 f1={flo+fif}
vrf_p rf_p_s 0 dc 0.9 sin(0.9 {arf/2} {f1})
vrf_n rf_n_s 0 dc 0.9 sin(0.9 {-arf/2} {f1})
rs_p rf_p_s rf_p 50
rs_n rf_n_s rf_n 50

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
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 20p 1.3u 0 40p
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
