* LO, rotation phases and clk_ctl from the bench, with real edges through 100 ohm
* slot boundaries fall in the middle of an LOB half-cycle; phases on one node keep a 150 ps gap
.param flo=900e6 tlo={1/flo} ts={8*tlo} tf={32*tlo} tedge=40p tgap=150p
.param ph_on={ts-tgap-tedge}
.param tlo0={tlo/4}

* LO and LOB as smooth clocks
* A PULSE LO puts four breakpoints in every LO cycle, and the time step collapses at each one;
* that took half the CPU time of a whole-chain run. The tanh of a sine has no breakpoints. It
* crosses 10, 50 and 90% of vdd within 0.1 ps of the 40 ps trapezoid that it replaces, with the
* same 50 ps gap between LO and LOB at half vdd. Each source is held at 0 until its first edge,
* as the PULSE was, because the first LO state sets the charge on the coupling capacitors.
.param lo_gap=50p lo_omega={2*3.141592653589793*flo}
.param lo_turn={lo_omega*lo_gap/2} lo_level={sin(lo_turn)}
.param lo_k={2*atanh(0.8)/(0.8*tedge*lo_omega*cos(lo_turn))}
.subckt lo_source lo_p lo_n params: delay=0
.param lo_shift={tlo0+delay+tedge/2-lo_turn/lo_omega}
blo_p lo_p_s 0 v=time>{tlo0+delay-tedge} ? {vdd/2}*(1+tanh({lo_k}*(sin({lo_omega}*(time-{lo_shift}))-{lo_level}))) : 0
blo_n lo_n_s 0 v=time>{tlo0+delay+tlo/2-tedge} ? {vdd/2}*(1+tanh({lo_k}*(-sin({lo_omega}*(time-{lo_shift}))-{lo_level}))) : 0
rlo_p lo_p_s lo_p 100
rlo_n lo_n_s lo_n 100
.ends lo_source
xlo lo_p lo_n lo_source

.subckt rotation_phases ph_sa0 ph_sa1 ph_sa2 ph_sa3 ph_sb0 ph_sb1 ph_sb2 ph_sb3
+ ph_share0 ph_share1 ph_reset0 ph_reset1 ph_pre0 ph_pre1 params: delay=0
* bank A samples in even frames, bank B in odd ones
vsa0 sa0_s 0 pulse(0 {vdd} {delay+0*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})
vsa1 sa1_s 0 pulse(0 {vdd} {delay+1*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})
vsa2 sa2_s 0 pulse(0 {vdd} {delay+2*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})
vsa3 sa3_s 0 pulse(0 {vdd} {delay+3*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})
vsb0 sb0_s 0 pulse(0 {vdd} {delay+tf+0*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})
vsb1 sb1_s 0 pulse(0 {vdd} {delay+tf+1*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})
vsb2 sb2_s 0 pulse(0 {vdd} {delay+tf+2*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})
vsb3 sb3_s 0 pulse(0 {vdd} {delay+tf+3*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})

* share, reset and precharge in slots 1 to 3 of each bank's idle frame
vsh0 sh0_s 0 pulse(0 {vdd} {delay+tf+1*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})
vrs0 rs0_s 0 pulse(0 {vdd} {delay+tf+2*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})
vpr0 pr0_s 0 pulse(0 {vdd} {delay+tf+3*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})
vsh1 sh1_s 0 pulse(0 {vdd} {delay+1*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})
vrs1 rs1_s 0 pulse(0 {vdd} {delay+2*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})
vpr1 pr1_s 0 pulse(0 {vdd} {delay+3*ts+tgap/2} {tedge} {tedge} {ph_on} {2*tf})

rsa0 sa0_s ph_sa0 100
rsa1 sa1_s ph_sa1 100
rsa2 sa2_s ph_sa2 100
rsa3 sa3_s ph_sa3 100
rsb0 sb0_s ph_sb0 100
rsb1 sb1_s ph_sb1 100
rsb2 sb2_s ph_sb2 100
rsb3 sb3_s ph_sb3 100
rsh0 sh0_s ph_share0 100
rsh1 sh1_s ph_share1 100
rrs0 rs0_s ph_reset0 100
rrs1 rs1_s ph_reset1 100
rpr0 pr0_s ph_pre0 100
rpr1 pr1_s ph_pre1 100
.ends rotation_phases
xphases ph_sa0 ph_sa1 ph_sa2 ph_sa3 ph_sb0 ph_sb1 ph_sb2 ph_sb3
+ ph_share0 ph_share1 ph_reset0 ph_reset1 ph_pre0 ph_pre1 rotation_phases
