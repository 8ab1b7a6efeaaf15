Seltap calibration with the state machine in d_cosim, then a tone, tt

* kit models and cells, outside signoff
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.option reltol=1e-3
.include $ROOT/cells/ta.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/mixer.spice
.include $ROOT/cells/phase_driver.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/dac.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/seltap.spice

.include $ROOT/benches/clocks.inc
.param ripple=0
.include $ROOT/benches/dut.inc

* enable at ten, tone from ttone; the offset after calibration is taken before the tone
.param ten=50n ttone=6u tstop=8.1u
.csparam tstop={tstop}

* clk_ctl rises at every frame start
vclk clk_ctl 0 pulse(0 {vdd} 0 {tedge} {tedge} {tf/2-tedge} {tf})
ven en_s 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren en_s en 100

* tone from a 100 ohm differential source, off during the calibration
.param arf=1m f1={flo+0.5e6}
vrf_p rfp_s 0 dc 0.9 sin(0.9 {arf/2} {f1} {ttone})
vrf_n rfn_s 0 dc 0.9 sin(0.9 {-arf/2} {f1} {ttone})
rs_p rfp_s rf_p 50
rs_n rfn_s rf_n 50

* state machine: rtl/seltap_ctrl.sv compiled by Icarus, run by ivlng
* Port order is the module's, buses MSB first. Every bridge and the model get explicit delays
* because XSPICE defaults them to 1 ns.
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise={tedge} t_fall={tedge})
.model seltap_ctrl d_cosim simulation="ivlng" sim_args=["seltap_ctrl.vvp"] delay=150p

ain [clk_ctl en dec] [d_clk d_en d_dec] logic_in
actrl [d_clk d_en d_dec]
+ [d_mute d_restart d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_strobe d_done
+ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] seltap_ctrl
aout [d_mute d_restart d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_strobe d_done
+ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [mute_s restart_s code5_s code4_s code3_s code2_s code1_s code0_s half_s strobe_s cal_done
+ trim5 trim4 trim3 trim2 trim1 trim0] logic_out

* logic outputs into the IP through 100 ohm
rmute mute_s mute 100
rrestart restart_s restart 100
rcode0 code0_s code0 100
rcode1 code1_s code1 100
rcode2 code2_s code2 100
rcode3 code3_s code3 100
rcode4 code4_s code4 100
rcode5 code5_s code5 100
rhalf half_s half 100
rstrobe strobe_s strobe 100
* flip-flop input on the comparator output
cdec dec 0 5f

.control
set num_threads=1
* XSPICE lowers trtol to 1 when the circuit holds any A device: keep the default of 7, so
* the time steps are those of the signoff benches
set xtrtol=7
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(en) v(dec) v(strobe) v(cal_done) v(mute) v(half)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 20p $&tstop 0 40p
set wr_singlescale
set wr_vecnames
wrdata cosim_tt.txt v(if_p) v(if_n) v(rf_p) v(rf_n) v(en) v(dec) v(strobe) v(cal_done) v(mute) v(half)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
