* bias: every bias of the IP from ibias, with power-down on en
.subckt bias ibias en vbp vbpt vbpt_r vcasn vcm vstep vdd vss

* enable
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ibias diode, 20 uA; l = 1 for mirror accuracy
* The pin goes straight to the diode. A series NMOS switch with its gate at vdd and its
* source at V_GS could not pass 20 uA at ss_cold. Powered down, the pin's current is sunk
* by xoff_n, which holds the mirrors' gates below 50 mV.
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_n ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp: 20 uA PMOS reference for the OTAs and the voltage references
xmn1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* l = 0.5: at l = 1 its V_SG of 1.37 V would leave xmn1 no headroom at 1.62 V and -40 C
xmp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xoff_p vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vbpt: one finger of each of the TA's four devices, so the TA carries 50 times the replica's
* current. The replica's NMOS gate sits on its own output, as the TA's sits on its output through
* R_f, so its PMOS cascode drain is at the TA's drain level. The loop sets vbpt until the replica
* carries the 20 uA that xmn2 sinks. vbpt_r is the replica's gate, joined to vbpt at the top level;
* the stability bench opens the loop between them.
xmpt dref vbpt_r vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmptc rd vss dref vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.18 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmntc rd vcasn dnr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnt dnr rd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sense: a copy of the replica's NMOS pair, whose current a PMOS mirror returns onto vbpt
* against xmn2. The mirror is wide at l = 0.5, so that its low V_SG leaves the sense cascode
* 79 mV at ss_cold and 1.62 V.
xmns dns rd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnsc sense vcasn dns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpg sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmpa vbpt sense vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xoff_s sense en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn2 vbpt ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_t vbpt en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* decoupled to vdd, so the TA's PMOS gates follow supply ripple and hold their current; it is
* also the loop's dominant pole
xcbpt vbpt vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* vcasn: a long narrow diode at 20 uA sits about 0.25 V above the TA cascode's V_GS,
* and tracks the NMOS threshold with it. At w=0.42 its source xmpc1 had 16 mV above V_DSAT
* at ss_hot; w=0.5 gives it 89 mV and still leaves the TA's NMOS input 93 mV at ff_hot.
xmpc1 vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmnc1 vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcbcas vcasn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* V_cm = 140 uA into 2.14 kohm (with its head); follows ibias and the resistor, not vdd. The
* resets of the rotating capacitors draw on it while the history nodes charge after en, so its
* source impedance sets how fast V_cm recovers: 7.5 kohm held it 5 mV away for 1.3 us.
* Seven fingers of xmp0's 8 um take a third of the earlier 400 uA.
xmpcm vcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=7 ad=13.92 as=18.56 pd=51.48 ps=84.64
xrcm vcm vss vss sky130_fd_pr__res_high_po w=1.41 l=8.1
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* DAC step = 20 uA into 7.35 kohm, 0.147 V: about 0.83 mV per code at the output with alpha near 0.95
xmpst vstep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrst vstep vss vss sky130_fd_pr__res_high_po w=0.69 l=15.6
xcst vstep vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
.ends bias
