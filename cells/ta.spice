* ta: one side of the cascoded-inverter transconductor, with its input coupling and mute
* in: RF pin; out: to the mixer node through c_c (kept in this cell)
.subckt ta in x gn fb vbpt vcasn restart mute vdd vss
* gn and fb are joined at the top level; the stability bench opens the R_f loop between them

* input coupling, so the switches see a known DC whatever the LNA's level
* 10 pF keeps 92 percent of the pin voltage across the TA's 0.9 pF input
xcin a in sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
cbot_cin in vss 150f
* estimate: metal3 bottom plate to substrate, 0.03 fF/um2 over 5000 um2, on the pin side
xra a vss vss sky130_fd_pr__res_high_po w=0.35 l=54

* mute: series switch then shunt to vss, 79 dB at ss_hot for an in-band tone
xmute_inv_n muteb mute vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmute_inv_p muteb mute vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 13 ohm on, in series with the 50 ohm source
xms a muteb t vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=21.2 ps=31.7
* the shunt sets what leaks through the series switch's off capacitance: 60 um gave 9 dB more
* than 20 um, and its capacitance on t costs 0.3% of g_m while unmuted
xmsh t mute vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=31.8 ps=42.4
cwire_t t vss 10f
* estimate: wiring from the switches to both coupling capacitors

* gate coupling; bottom plates on the gates, where 1.5 percent of c_n costs less than on t
xcn t gn sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
cbot_cn gn vss 45f
* estimate: bottom plate of c_n, 1500 um2
xcg t gp sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
cbot_cg gp vss 45f
* estimate: bottom plate of c_g, 1500 um2

* PMOS gate tracks vdd through a low resistance, so supply ripple does not move the current
* r_b*c_g = 4.5 ns keeps the 1 MHz ripple on the gate within 3 percent
xrbp vbpt gp vss sky130_fd_pr__res_high_po w=0.69 l=3.2

* input pair, 50 fingers each: the bias block's replica is one finger of every device here
* The output sits at the NMOS V_GS, through R_f, and the PMOS cascode's margin is V_SG(xmpc)
* less that level, so a wide NMOS keeps its V_GS low.
xmp dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=50 ad=87 as=87 pd=329 ps=341
xmn dn gn vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=50 ad=87 as=87 pd=329 ps=341

* narrow cascodes: their drains are part of the mixer node's capacitance
* The PMOS cascode's gate is on vss. At l = 0.18 its threshold gives it 88 mV at ff_hot and
* leaves the PMOS input 101 mV at ss_cold, both at 1.62 V.
xmpc o vss dp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=50 ad=11.6 as=11.6 pd=69 ps=70.6
xmnc o vcasn dn vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=14.5 as=14.5 pd=79 ps=80.6
cwire_o o vss 5f
* estimate: output wiring

* NMOS gate fed back from the output: sets the NMOS current equal to the mirrored PMOS current
* r_f*c_n = 0.5 us: supply ripple moves the PMOS current through its output conductance, and the
* loop must answer it at 1 MHz with little swing at the output
xrf o fb vss sky130_fd_pr__res_high_po w=0.35 l=183
* lead for the r_f loop; r_z keeps c_f off the output at RF
xrz o fz vss sky130_fd_pr__res_high_po w=0.35 l=37
xcf fb fz sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* restart: shorts r_f while the loop starts
xmrst o restart fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* coupling to the mixer node, bottom plate on the TA side
* 2 pF, so the output swings half as much as with 1 pF and less current is lost in its own junctions
xcc x o sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cbot_cc o vss 30f
* estimate: bottom plate of c_c, 1000 um2
.ends ta
