* supply: rejection of a 10 mV, 1 MHz ripple on vdd at the differential output
.include $ROOT/cells/seltap.spice
.include $ROOT/benches/clocks.inc
.options klu

.param ripple=10m code=63
.include $ROOT/benches/dut.inc
.include $ROOT/benches/supply.inc

.control
set num_threads=1
save v(if_p) v(if_n) v(vdd)
tran 20p 2u 0 40p
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(if_p) v(if_n) v(vdd)
.endc
.end
