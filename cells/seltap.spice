* seltap: top level of the receive mixer, both sides
.subckt seltap vdd vss rf_p rf_n lo_p lo_n
+ ph_sa0 ph_sa1 ph_sa2 ph_sa3 ph_sb0 ph_sb1 ph_sb2 ph_sb3
+ ph_share0 ph_share1 ph_reset0 ph_reset1 ph_pre0 ph_pre1
+ ibias en mute restart code0 code1 code2 code3 code4 code5 half strobe
+ if_p if_n dec vbpt

* vbpt, the TAs' PMOS gate line, is a port so that the quadrature receiver can join both paths'
* lines; a lone path leaves it on its own
xbias ibias en vbp vbpt vbpt vcasn vcm vstep vdd vss bias

* transconductors
xta_p rf_p x_p gn_p gn_p vbpt vcasn restart mute vdd vss ta
xta_n rf_n x_n gn_n gn_n vbpt vcasn restart mute vdd vss ta

* LO switches, with each dump node buffered from its own history node
xmix lo_p lo_n x_p x_n h_p h_n dump_p dump_n vdd vss mixer
xdump_p h_p dump_p dump_p vbp vdd vss ota
xdump_n h_n dump_n dump_n vbp vdd vss ota

* phase lines
xdsa0 ph_sa0 sa0 vdd vss phase_driver
xdsa1 ph_sa1 sa1 vdd vss phase_driver
xdsa2 ph_sa2 sa2 vdd vss phase_driver
xdsa3 ph_sa3 sa3 vdd vss phase_driver
xdsb0 ph_sb0 sb0 vdd vss phase_driver
xdsb1 ph_sb1 sb1 vdd vss phase_driver
xdsb2 ph_sb2 sb2 vdd vss phase_driver
xdsb3 ph_sb3 sb3 vdd vss phase_driver
xdsh0 ph_share0 share0 vdd vss phase_driver
xdsh1 ph_share1 share1 vdd vss phase_driver
xdrs0 ph_reset0 reset0 vdd vss phase_driver
xdrs1 ph_reset1 reset1 vdd vss phase_driver
xdpr0 ph_pre0 pre0 vdd vss phase_driver
xdpr1 ph_pre1 pre1 vdd vss phase_driver

* sampling core and trim DAC
xcore h_p h_n b_p b_n d_p d_n vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3
+ share0 share1 reset0 reset1 pre0 pre1 vss core
xdac code0 code1 code2 code3 code4 code5 half reset0 reset1 d_p d_n vcm vstep vdd vss dac

* output buffers in unity gain, and the calibration comparator on the outputs
xota_p b_p if_p if_p vbp vdd vss ota
xota_n b_n if_n if_n vbp vdd vss ota
xcmp if_p if_n strobe dec vdd vss comparator
cwire_ifp if_p vss 20f
cwire_ifn if_n vss 20f
* estimate: output lines to the comparator and the pads
.ends seltap
