* mixer: LO buffers and the four LO switches of both sides
.subckt mixer lo_p lo_n x_p x_n h_p h_n dump_p dump_n vdd vss

* LO buffers, non-inverting, each driving two 4 um switch gates
xnl1 lom lo_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1 lom lo_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl2 lo lom vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpl2 lo lom vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xnb1 lobm lo_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 lobm lo_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 lob lobm vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb2 lob lobm vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
cwire_lo lo vss 10f
cwire_lob lob vss 10f
* estimate: LO lines to the switch pairs

* switches: 4 um gives about 100 ohm at 1.5 V overdrive, 20 ps with the mixer node
xsh_p h_p lo x_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd_p dump_p lob x_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsh_n h_n lo x_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd_n dump_n lob x_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_xp x_p vss 5f
cwire_xn x_n vss 5f
* estimate: mixer node wiring

* dump nodes: each side's opposite half-cycle, held at its own history voltage by a buffer
* outside this cell, so the mixer node swings between equal voltages and loses no charge;
* 2 pF each takes the RF current with under 1 mV of ripple
xcd_p dump_p vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcd_n dump_n vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends mixer
