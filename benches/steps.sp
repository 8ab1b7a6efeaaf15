* steps: output step for one code up, muted and unmuted, the half unit's step, and G_H from a current step
* into the history nodes
.include $ROOT/cells/seltap.spice
.include $ROOT/benches/clocks.inc
.include $ROOT/benches/dut.inc

* RF inputs at their DC level
vrf_p rfp_s 0 0.9
vrf_n rfn_s 0 0.9
rs_p rfp_s rf_p 50
rs_n rfn_s rf_n 50

* muted until 1.05 us; code 100000, one LSB up from 0.35 us to 1.4 us; half unit on from 0.7 us
vfen en 0 {vdd}
vfmute mute 0 pwl(0 {vdd} 1.05u {vdd} 1.06u 0)
vfrestart restart 0 0
vfstrobe strobe 0 0
vfhalf half 0 pwl(0 0 0.7u 0 0.71u {vdd})
vfc0 code0 0 pwl(0 0 0.35u 0 0.36u {vdd} 1.4u {vdd} 1.41u 0)
vfc1 code1 0 0
vfc2 code2 0 0
vfc3 code3 0 0
vfc4 code4 0 0
vfc5 code5 0 {vdd}

* 2 uA into h_p and out of h_n from 1.75 us
iinj_p 0 xdut.h_p pwl(0 0 1.75u 0 1.76u 2u)
iinj_n xdut.h_n 0 pwl(0 0 1.75u 0 1.76u 2u)

.control
set num_threads=1
save v(if_p) v(if_n) v(xdut.h_p) v(xdut.h_n)
tran 20p 2.35u 0 40p
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(if_p) v(if_n) v(xdut.h_p) v(xdut.h_n)
.endc
.end
