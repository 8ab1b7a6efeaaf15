* startup: settling of the self-biased nodes after en rises, with restart as the sequencer drives it
.include $ROOT/cells/seltap.spice
.include $ROOT/benches/clocks.inc
.options klu

.param ripple=0
.include $ROOT/benches/dut.inc
* no .ic on the core, which starts from the power-down operating point

.include $ROOT/benches/startup.inc

* The outputs follow the history and buffer nodes, which the rotating capacitors set, not a
* bias loop, so they are not among the self-biased nodes written below.
* The record ends at 1.3 us. A node that settles at the 1 us limit after en still ends ahead of
* the last 10% of the record, where the measurement refuses to read a settling time.
.control
set num_threads=1
save v(xdut.gn_p) v(xdut.gn_n) v(xdut.xta_p.o) v(xdut.xta_n.o) v(xdut.vbp) v(vbpt) v(xdut.vcasn) v(xdut.vcm) v(xdut.vstep)
tran 20p 1.3u 0 40p
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xdut.gn_p) v(xdut.gn_n) v(xdut.xta_p.o) v(xdut.xta_n.o) v(xdut.vbp) v(vbpt) v(xdut.vcasn) v(xdut.vcm) v(xdut.vstep)
.endc
.end
