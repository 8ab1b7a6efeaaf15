* supply_floor: the supply bench without ripple, for the floor of its measurement
.include $ROOT/cells/seltap.spice
.include $ROOT/benches/clocks.inc
.options klu

.param ripple=0 code=63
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
