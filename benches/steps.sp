* steps: output step for one code up, the half unit's step, and G_H from a current step into the history nodes
* Muted, as during calibration; `--at unmuted=1` runs the same with the RF connected.
.include $ROOT/cells/seltap.spice
.include $ROOT/benches/clocks.inc
.param ripple=0
.include $ROOT/benches/dut.inc

* core nodes start at V_cm rather than at the floating solution of the operating point
.ic v(xdut.h_p)=0.3 v(xdut.h_n)=0.3 v(xdut.b_p)=0.3 v(xdut.b_n)=0.3

* RF inputs at their DC level
vrf_p rfp_s 0 0.9
vrf_n rfn_s 0 0.9
rs_p rfp_s rf_p 50
rs_n rfn_s rf_n 50

* code 100000, one LSB up from 0.6 us; half unit on from 1.2 us; each step has 0.6 us, seven time
* constants of the two 2 MHz poles
.param unmuted=0
vfen en 0 {vdd}
vfmute mute 0 {vdd*(1-unmuted)}
vfrestart restart 0 0
vfstrobe strobe 0 0
vfhalf half 0 pwl(0 0 1.2u 0 1.21u {vdd})
vfc0 code0 0 pwl(0 0 0.6u 0 0.61u {vdd})
vfc1 code1 0 0
vfc2 code2 0 0
vfc3 code3 0 0
vfc4 code4 0 0
vfc5 code5 0 {vdd}

* 2 uA into h_p and out of h_n from 1.8 us
iinj_p 0 xdut.h_p pwl(0 0 1.8u 0 1.81u 2u)
iinj_n xdut.h_n 0 pwl(0 0 1.8u 0 1.81u 2u)

.control
set num_threads=1
save v(if_p) v(if_n) v(xdut.h_p) v(xdut.h_n)
tran 20p 2.4u 0 40p
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(if_p) v(if_n) v(xdut.h_p) v(xdut.h_n)
.endc
.end
