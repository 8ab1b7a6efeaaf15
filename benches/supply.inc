* stimulus of the supply benches: quiet RF inputs, the top trim code, the chain running
* The decks run 2 us and measure from 1 to 2 us. The 54 mV offset of code 111111 settles
* with a time constant near 100 ns, and from 0.5 us it leaves a 0.26 mV floor at 1 MHz.

* RF inputs at their DC level through 50 ohm, no tone
vrf_p rfp_s 0 0.9
vrf_n rfn_s 0 0.9
rs_p rfp_s rf_p 50
rs_n rfn_s rf_n 50

* logic outputs held as after calibration, code 111111
vfen en 0 {vdd}
vfmute mute 0 0
vfrestart restart 0 0
vfstrobe strobe 0 0
vfhalf half 0 0
vfc0 code0 0 {vdd}
vfc1 code1 0 {vdd}
vfc2 code2 0 {vdd}
vfc3 code3 0 {vdd}
vfc4 code4 0 {vdd}
vfc5 code5 0 {vdd}

* core nodes start at V_cm rather than at the floating solution of the operating point
.ic v(xdut.h_p)=0.3 v(xdut.h_n)=0.3 v(xdut.b_p)=0.3 v(xdut.b_n)=0.3
