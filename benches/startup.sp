* startup: settling of the self-biased nodes after en rises, with restart as the sequencer drives it
.include $ROOT/cells/seltap.spice
.include $ROOT/benches/clocks.inc
.options klu

.param ripple=0
.include $ROOT/benches/dut.inc
* no .ic on the core, which starts from the power-down operating point

* RF inputs at their DC level through 50 ohm, no tone
vrf_p rfp_s 0 0.9
vrf_n rfn_s 0 0.9
rs_p rfp_s rf_p 50
rs_n rfn_s rf_n 50

* sequencer outputs, each through 100 ohm
* The synchroniser releases the sequencer two clk_ctl periods after en. Restart is then
* high for 16 periods, and half stays high with it for the search, which outlasts this run.
.param ten=100n tready={ten+2*tf}
ven en_s 0 pulse(0 {vdd} {ten} {tedge} {tedge} 10u 20u)
vrestart restart_s 0 pulse(0 {vdd} {tready} {tedge} {tedge} {16*tf-tedge} 20u)
vhalf half_s 0 pulse(0 {vdd} {tready} {tedge} {tedge} 10u 20u)
ren en_s en 100
rrestart restart_s restart 100
rhalf half_s half 100

* mute and the mid code, as the sequencer holds them from power-down through the search
vfmute mute 0 {vdd}
vfstrobe strobe 0 0
vfc0 code0 0 0
vfc1 code1 0 0
vfc2 code2 0 0
vfc3 code3 0 0
vfc4 code4 0 0
vfc5 code5 0 {vdd}

* While the bias starts, Newton fails to converge on source branch currents at the LO edges
* (timestep too small near 110 ns) with the default abstol, so it is relaxed to 0.1 nA here.
.option abstol=1e-10

* The outputs follow the history and buffer nodes, which the rotating capacitors set, not a
* bias loop, so they are not among the self-biased nodes written below.
* The record ends at 1.3 us. A node that settles at the 1 us limit after en still ends ahead of
* the last 10% of the record, where the measurement refuses to read a settling time.
.control
set num_threads=1
save v(xdut.gn_p) v(xdut.gn_n) v(xdut.xta_p.o) v(xdut.xta_n.o) v(xdut.vbp) v(xdut.vbpt) v(xdut.vcasn) v(xdut.vcm) v(xdut.vstep)
tran 20p 1.3u 0 40p
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xdut.gn_p) v(xdut.gn_n) v(xdut.xta_p.o) v(xdut.xta_n.o) v(xdut.vbp) v(xdut.vbpt) v(xdut.vcasn) v(xdut.vcm) v(xdut.vstep)
.endc
.end
