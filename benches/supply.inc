* stimulus of the supply benches: quiet RF inputs, a held trim code, the chain running

* RF inputs at their DC level through 50 ohm, no tone
vrf_p rfp_s 0 0.9
vrf_n rfn_s 0 0.9
rs_p rfp_s rf_p 50
rs_n rfn_s rf_n 50

* logic outputs held as after calibration, at the deck's trim code
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
vfen en 0 {vdd}
vfmute mute 0 0
vfrestart restart 0 0
vfstrobe strobe 0 0
vfhalf half 0 0
vfc0 code0 0 {vdd*bit0}
vfc1 code1 0 {vdd*bit1}
vfc2 code2 0 {vdd*bit2}
vfc3 code3 0 {vdd*bit3}
vfc4 code4 0 {vdd*bit4}
vfc5 code5 0 {vdd*bit5}

* core nodes start near their settled state at the deck's code
* The output offset of a code settles with a time constant near 110 ns, and the common mode of
* the history node near 150 ns. From V_cm, code 111111 still left 0.64 mV to settle at 0.5 us,
* which read as 0.24 mV of ripple. The values below are the settled ones at tt without ripple or
* mismatch (schematic, cells of commit 37970bb): 0.861 mV of output offset per code step about
* code 31.5, and the common modes of h, x and b. The mixer nodes x are set too, because their
* floating solution would leave a wrong charge on the coupling capacitors.
.param offset={0.861m*(code-31.5)}
.ic v(xdut.h_p)={0.3196+offset/2} v(xdut.h_n)={0.3196-offset/2}
.ic v(xdut.x_p)={0.3182+offset/2} v(xdut.x_n)={0.3182-offset/2}
.ic v(xdut.b_p)={0.3168+offset/2} v(xdut.b_n)={0.3168-offset/2}
