* stimulus of the supply benches: quiet RF inputs, the top trim code, the chain running
* The decks run 2 us and measure from 1 to 2 us. The 54 mV offset of code 111111 settles
* with a time constant near 100 ns, and from 0.5 us it leaves a 0.26 mV floor at 1 MHz.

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

* core nodes start at V_cm rather than at the floating solution of the operating point
.ic v(xdut.h_p)=0.3 v(xdut.h_n)=0.3 v(xdut.b_p)=0.3 v(xdut.b_n)=0.3
