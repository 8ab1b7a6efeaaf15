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
* From V_cm, the rotating capacitors' floating start pulled the common mode about 100 mV low, and
* the offset of a code and the common mode settle with time constants near 110 and 150 ns. The
* values below are the settled state at the start of an even frame, at tt without ripple or
* mismatch (schematic, supply bench without ripple at commit b124f1b): 0.861 mV of differential
* offset per code step about code 31.5 on every node, and the common modes. They follow the cells
* of that commit, and stale values only lengthen the settling ahead of the 1 us window. The mixer
* nodes x are set too, because their floating solution leaves a wrong charge on the coupling
* capacitors. The mismatch offset of a sample, up to 22 mV in the first two samples, still settles
* from here, so the record was not shortened.
.param offset={0.861m*(code-31.5)}
.ic v(xdut.h_p)={0.3186+offset/2} v(xdut.h_n)={0.3186-offset/2}
.ic v(xdut.x_p)={0.3203+offset/2} v(xdut.x_n)={0.3203-offset/2}
.ic v(xdut.b_p)={0.3159+offset/2} v(xdut.b_n)={0.3159-offset/2}

* bank A precharged, bank B holding its last samples
.ic v(xdut.xcore.ra0_p)={0.3155+offset/2} v(xdut.xcore.ra0_n)={0.3155-offset/2}
.ic v(xdut.xcore.ra1_p)={0.3155+offset/2} v(xdut.xcore.ra1_n)={0.3155-offset/2}
.ic v(xdut.xcore.ra2_p)={0.3155+offset/2} v(xdut.xcore.ra2_n)={0.3155-offset/2}
.ic v(xdut.xcore.ra3_p)={0.3155+offset/2} v(xdut.xcore.ra3_n)={0.3155-offset/2}
.ic v(xdut.xcore.rb0_p)={0.3156+offset/2} v(xdut.xcore.rb0_n)={0.3156-offset/2}
.ic v(xdut.xcore.rb1_p)={0.3156+offset/2} v(xdut.xcore.rb1_n)={0.3156-offset/2}
.ic v(xdut.xcore.rb2_p)={0.3156+offset/2} v(xdut.xcore.rb2_n)={0.3156-offset/2}
.ic v(xdut.xcore.rb3_p)={0.3187+offset/2} v(xdut.xcore.rb3_n)={0.3187-offset/2}
