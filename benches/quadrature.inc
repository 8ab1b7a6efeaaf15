* quadrature fixture: the receiver's sources and loads, held logic and its settled state
* the quadrature receiver on its own supply, bias input, LO, phases and source
.param arf=0.4m fif=0.5e6
.include $ROOT/benches/iq_inputs.inc
xlo_i lo_i_p lo_i_n lo_source
xphases_iq iph_sa0 iph_sa1 iph_sa2 iph_sa3 iph_sb0 iph_sb1 iph_sb2 iph_sb3
+ iph_share0 iph_share1 iph_reset0 iph_reset1 iph_pre0 iph_pre1 rotation_phases
vrf_iq_p iq_rfp_s 0 dc 0.9 sin(0.9 {arf/2} {flo+fif})
vrf_iq_n iq_rfn_s 0 dc 0.9 sin(0.9 {-arf/2} {flo+fif})
rs_iq_p iq_rfp_s iq_rf_p 50
rs_iq_n iq_rfn_s iq_rf_n 50

cl_ip if_i_p 0 2p
cl_in if_i_n 0 2p
cl_qp if_q_p 0 2p
cl_qn if_q_n 0 2p
.ic v(dec_i)=0 v(dec_q)=0

* logic outputs held as after calibration, mid code
vfen en 0 {vdd}
vfmute mute 0 0
vfrestart restart 0 0
vfstrobe strobe 0 0
vfhalf half 0 0
vfc0 code0 0 0
vfc1 code1 0 0
vfc2 code2 0 0
vfc3 code3 0 0
vfc4 code4 0 0
vfc5 code5 0 {vdd}

* core, mixer and dump nodes start at their settled state at code 100000, at the start of an
* even frame at tt, from short runs of the conversion deck without a tone with the LO at T/4 and
* at T/2 against the phases (extracted core, commit d9ab811 with these benches). I takes the
* first, Q the second; they differ by about 1 mV of common mode. This takes out
* the common mode's settling. The tone's own start through the TA's R_f loop (0.5 us) still needs
* the conversion bench's 0.6 us: fitted from 0.3 us, the phase of Q against I read 0.8 degrees
* lower and the gain 0.1 dB lower than from 0.5 us on.
.ic v(xiq.xi.h_p)=0.3233 v(xiq.xi.h_n)=0.3229 v(xiq.xi.x_p)=0.3247 v(xiq.xi.x_n)=0.3243
.ic v(xiq.xi.b_p)=0.3200 v(xiq.xi.b_n)=0.3195 v(xiq.xi.dump_p)=0.3249 v(xiq.xi.dump_n)=0.3245
.ic v(xiq.xi.xcore.ra0_p)=0.3198 v(xiq.xi.xcore.ra0_n)=0.3194 v(xiq.xi.xcore.ra1_p)=0.3198 v(xiq.xi.xcore.ra1_n)=0.3194
.ic v(xiq.xi.xcore.ra2_p)=0.3198 v(xiq.xi.xcore.ra2_n)=0.3194 v(xiq.xi.xcore.ra3_p)=0.3198 v(xiq.xi.xcore.ra3_n)=0.3194
.ic v(xiq.xi.xcore.rb0_p)=0.3200 v(xiq.xi.xcore.rb0_n)=0.3196 v(xiq.xi.xcore.rb1_p)=0.3197 v(xiq.xi.xcore.rb1_n)=0.3193
.ic v(xiq.xi.xcore.rb2_p)=0.3198 v(xiq.xi.xcore.rb2_n)=0.3194 v(xiq.xi.xcore.rb3_p)=0.3235 v(xiq.xi.xcore.rb3_n)=0.3231
.ic v(xiq.xq.h_p)=0.3244 v(xiq.xq.h_n)=0.3240 v(xiq.xq.x_p)=0.3253 v(xiq.xq.x_n)=0.3249
.ic v(xiq.xq.b_p)=0.3207 v(xiq.xq.b_n)=0.3203 v(xiq.xq.dump_p)=0.3234 v(xiq.xq.dump_n)=0.3230
.ic v(xiq.xq.xcore.ra0_p)=0.3201 v(xiq.xq.xcore.ra0_n)=0.3197 v(xiq.xq.xcore.ra1_p)=0.3201 v(xiq.xq.xcore.ra1_n)=0.3197
.ic v(xiq.xq.xcore.ra2_p)=0.3201 v(xiq.xq.xcore.ra2_n)=0.3197 v(xiq.xq.xcore.ra3_p)=0.3201 v(xiq.xq.xcore.ra3_n)=0.3197
.ic v(xiq.xq.xcore.rb0_p)=0.3207 v(xiq.xq.xcore.rb0_n)=0.3203 v(xiq.xq.xcore.rb1_p)=0.3206 v(xiq.xq.xcore.rb1_n)=0.3202
.ic v(xiq.xq.xcore.rb2_p)=0.3206 v(xiq.xq.xcore.rb2_n)=0.3202 v(xiq.xq.xcore.rb3_p)=0.3241 v(xiq.xq.xcore.rb3_n)=0.3237
