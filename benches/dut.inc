* supply, bias input, the IP and its output loads, shared by the whole-chain benches
vsupply vdd 0 {vdd}
vbias_rail nbr 0 {vdd}
ib nbr nb 20u
vibias nb ibias 0

xdut vdd 0 rf_p rf_n lo_p lo_n ph_sa0 ph_sa1 ph_sa2 ph_sa3 ph_sb0 ph_sb1 ph_sb2 ph_sb3
+ ph_share0 ph_share1 ph_reset0 ph_reset1 ph_pre0 ph_pre1
+ ibias en mute restart code0 code1 code2 code3 code4 code5 half strobe
+ if_p if_n dec seltap
cl_p if_p 0 2p
cl_n if_n 0 2p

* core nodes start at V_cm rather than at the floating solution of the operating point
.ic v(xdut.h_p)=0.3 v(xdut.h_n)=0.3 v(xdut.b_p)=0.3 v(xdut.b_n)=0.3
