* supply, bias input and LO_Q of the quadrature receiver in its benches
* The bias source cannot drive its pin above its own rail, as in dut.inc.
vsupply_iq vdd_iq 0 {vdd}
vbias_rail_iq nbr_iq 0 {vdd}
ib_iq nbr_iq nb_iq 40u
dclamp_iq nb_iq nbr_iq dclamp_iq
.model dclamp_iq d(is=1e-14 n=0.05 eg=0 xti=0)
vibias_iq nb_iq ibias_iq 0
xlo_q lo_q_p lo_q_n lo_source delay={tlo/4}
