* supply, bias input, the IP and its output loads, shared by the whole-chain benches
* each bench sets ripple ahead of this file
vsupply vdd 0 dc {vdd} sin({vdd} {ripple} 1e6)
vbias_rail nbr 0 {vdd}
ib nbr nb 20u
* The source cannot drive its pin above its own rail. Without the clamp the ideal source pushes
* the pin as high as it takes, which hid a bias input that could not pass 20 uA at ss_cold.
* eg=0 and xti=0 keep its leakage at 1e-14 A at every temperature: with the default eg and
* n=0.05 it grows by about 1e64 at 85 C and ties ibias to the rail.
dclamp nb nbr dclamp
.model dclamp d(is=1e-14 n=0.05 eg=0 xti=0)
vibias nb ibias 0

xdut vdd 0 rf_p rf_n lo_p lo_n ph_sa0 ph_sa1 ph_sa2 ph_sa3 ph_sb0 ph_sb1 ph_sb2 ph_sb3
+ ph_share0 ph_share1 ph_reset0 ph_reset1 ph_pre0 ph_pre1
+ ibias en mute restart code0 code1 code2 code3 code4 code5 half strobe
+ if_p if_n dec vbpt seltap
cl_p if_p 0 2p
cl_n if_n 0 2p

* The SR latch behind dec has a metastable DC solution drawing about 35 uA, which the
* operating point finds and the transient keeps, so dec starts low.
.ic v(dec)=0
