* core: history, rotating and buffer capacitors of both sides, with their switches
.subckt core h_p h_n b_p b_n d_p d_n vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 share0 share1 reset0 reset1 pre0 pre1 vss

* side p
* Every capacitor is built from the 0.5 pF unit of C_R (15.66 um), so the ratios that set the
* poles hold over process. Bottom plates are on vss throughout.
* c_h = 5 units + 13.74 um = 2.9 pF. The TA's coupling capacitor, which the R_f loop holds at
* the IF, and the dump OTA's lag put about 1.5 pF more on h, and the wiring about 0.3 pF. With
* them, and G_H raised by the rotating nodes' wiring, the history pole of the extracted chain
* sits near 2 MHz.
xch0_p h_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xch1_p h_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xch2_p h_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xch3_p h_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xch4_p h_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xchf_p h_p vss sky130_fd_pr__cap_mim_m3_1 w=13.74 l=13.74
* c_b = 4 units + 15.47 um = 2.5 pF; with 0.25 pF of wiring it is c_h - 3 c_r of the effective
* c_h, with c_r and its wiring
xcb0_p b_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcb1_p b_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcb2_p b_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcb3_p b_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcbf_p b_p vss sky130_fd_pr__cap_mim_m3_1 w=15.47 l=15.47
* bank a
* 0.5 pF rotating capacitor; 2 um sampling switch settles the share with c_h in 0.3 ns, 1 um elsewhere
xcra0_p ra0_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsra0_p h_p sa0 ra0_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtra0_p b_p share0 ra0_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrra0_p vcm reset0 ra0_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra0_p d_p pre0 ra0_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcra1_p ra1_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsra1_p h_p sa1 ra1_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtra1_p b_p share0 ra1_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrra1_p vcm reset0 ra1_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra1_p d_p pre0 ra1_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcra2_p ra2_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsra2_p h_p sa2 ra2_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtra2_p b_p share0 ra2_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrra2_p vcm reset0 ra2_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra2_p d_p pre0 ra2_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcra3_p ra3_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsra3_p h_p sa3 ra3_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtra3_p b_p share0 ra3_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrra3_p vcm reset0 ra3_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra3_p d_p pre0 ra3_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bank b
xcrb0_p rb0_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsrb0_p h_p sb0 rb0_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrb0_p b_p share1 rb0_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrb0_p vcm reset1 rb0_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb0_p d_p pre1 rb0_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrb1_p rb1_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsrb1_p h_p sb1 rb1_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrb1_p b_p share1 rb1_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrb1_p vcm reset1 rb1_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb1_p d_p pre1 rb1_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrb2_p rb2_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsrb2_p h_p sb2 rb2_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrb2_p b_p share1 rb2_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrb2_p vcm reset1 rb2_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb2_p d_p pre1 rb2_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrb3_p rb3_p vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsrb3_p h_p sb3 rb3_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrb3_p b_p share1 rb3_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrb3_p vcm reset1 rb3_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb3_p d_p pre1 rb3_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side n
xch0_n h_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xch1_n h_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xch2_n h_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xch3_n h_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xch4_n h_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xchf_n h_n vss sky130_fd_pr__cap_mim_m3_1 w=13.74 l=13.74
xcb0_n b_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcb1_n b_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcb2_n b_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcb3_n b_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcbf_n b_n vss sky130_fd_pr__cap_mim_m3_1 w=15.47 l=15.47
* bank a
xcra0_n ra0_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsra0_n h_n sa0 ra0_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtra0_n b_n share0 ra0_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrra0_n vcm reset0 ra0_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra0_n d_n pre0 ra0_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcra1_n ra1_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsra1_n h_n sa1 ra1_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtra1_n b_n share0 ra1_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrra1_n vcm reset0 ra1_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra1_n d_n pre0 ra1_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcra2_n ra2_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsra2_n h_n sa2 ra2_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtra2_n b_n share0 ra2_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrra2_n vcm reset0 ra2_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra2_n d_n pre0 ra2_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcra3_n ra3_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsra3_n h_n sa3 ra3_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtra3_n b_n share0 ra3_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrra3_n vcm reset0 ra3_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra3_n d_n pre0 ra3_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bank b
xcrb0_n rb0_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsrb0_n h_n sb0 rb0_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrb0_n b_n share1 rb0_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrb0_n vcm reset1 rb0_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb0_n d_n pre1 rb0_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrb1_n rb1_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsrb1_n h_n sb1 rb1_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrb1_n b_n share1 rb1_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrb1_n vcm reset1 rb1_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb1_n d_n pre1 rb1_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrb2_n rb2_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsrb2_n h_n sb2 rb2_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrb2_n b_n share1 rb2_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrb2_n vcm reset1 rb2_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb2_n d_n pre1 rb2_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrb3_n rb3_n vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xsrb3_n h_n sb3 rb3_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrb3_n b_n share1 rb3_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrb3_n vcm reset1 rb3_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb3_n d_n pre1 rb3_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends core
