* history: G_H and the history pole of the whole chain, and the dump OTA's offset transfer to H
.include $ROOT/cells/seltap.spice
.include $ROOT/benches/clocks.inc

.param ripple=0
.include $ROOT/benches/dut.inc

* quiet RF, mid code with the half unit, as during the search's first step
vrf_p rfp_s 0 0.9
vrf_n rfn_s 0 0.9
rs_p rfp_s rf_p 50
rs_n rfn_s rf_n 50
vfen en 0 {vdd}
vfmute mute 0 0
vfrestart restart 0 0
vfstrobe strobe 0 0
vfhalf half 0 {vdd}
vfc0 code0 0 0
vfc1 code1 0 0
vfc2 code2 0 0
vfc3 code3 0 0
vfc4 code4 0 0
vfc5 code5 0 {vdd}

.ic v(xdut.h_p)=0.3 v(xdut.h_n)=0.3 v(xdut.b_p)=0.3 v(xdut.b_n)=0.3

* A differential 1 uA step into the history nodes at 0.5 us. It moves H by about 17 mV,
* small beside the 0.3 V of V_cm, so the switches stay in their linear range.
.param istep=1u tstep=0.5u
istep_p 0 xdut.h_p pwl(0 0 {tstep} 0 {tstep+1n} {istep})
istep_n 0 xdut.h_n pwl(0 0 {tstep} 0 {tstep+1n} {-istep})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.h_p) v(xdut.h_n) v(xdut.dump_p) v(xdut.dump_n)
tran 20p 1.1u 0 40p
wrdata history.txt v(xdut.h_p) v(xdut.h_n) v(xdut.dump_p) v(xdut.dump_n)

* The same chain with the p side's dump OTA given a 1 mV threshold shift on one input
* device, to 0.5 us, before the current step: the move of H over the move of D - H is
* the offset's transfer factor.
destroy all
* the kit's corners set delvto themselves, so the shift is added to what is there
let delvto_shifted = @m.xdut.xdump_p.xinp.msky130_fd_pr__pfet_01v8[delvto] + 1m
alter @m.xdut.xdump_p.xinp.msky130_fd_pr__pfet_01v8[delvto] = $&delvto_shifted
tran 20p 0.5u 0 40p
wrdata offset.txt v(xdut.h_p) v(xdut.h_n) v(xdut.dump_p) v(xdut.dump_n)
.endc
.end
