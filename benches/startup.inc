* start-up stimulus: quiet RF sources and the sequencer's outputs from en through the search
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
