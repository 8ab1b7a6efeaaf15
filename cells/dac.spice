* dac: 6-bit charge-injection trim DAC of both sides, with the half-LSB unit
.subckt dac code0 code1 code2 code3 code4 code5 half reset0 reset1 d_p d_n vcm vstep vdd vss

* code complements
xic0n codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic0p codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xic1n codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic1p codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xic2n codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic2p codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xic3n codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic3p codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xic4n codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic4p codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xic5n codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic5p codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xihn halfb half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xihp halfb half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* step line: low while either bank resets, at vstep otherwise
* it rises only after the reset switches of d_p and d_n have opened, so the step lands on the isolated array
xnr1 nr reset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnr2 nr reset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpr1 nrm reset0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpr2 nr reset1 nrm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xra_n rany nr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xra_p rany nr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 4 um: 150 ohm into up to 0.5 pF of selected units
xsstep step nr vstep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsgnd step rany vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_step step vss 30f
* estimate: step line to both arrays

* array reset to V_cm with either bank
xdr0_p d_p reset0 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr1_p d_p reset1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr0_n d_n reset0 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr1_n d_n reset1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side p takes the code; unit 8 fF (4 um2), binary by area
xu0_p d_p bp0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu1_p d_p bp1 sky130_fd_pr__cap_mim_m3_1 w=2.678 l=2.678
xu2_p d_p bp2 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu3_p d_p bp3 sky130_fd_pr__cap_mim_m3_1 w=5.507 l=5.507
xu4_p d_p bp4 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
xu5_p d_p bp5 sky130_fd_pr__cap_mim_m3_1 w=11.164 l=11.164
* dummy of the half unit, so both arrays load their banks equally
xuh_p d_p vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xt0_p bp0 code0 step vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg0_p bp0 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_p bp1 code1 step vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1_p bp1 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_p bp2 code2 step vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_p bp2 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3_p bp3 code3 step vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3_p bp3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4_p bp4 code4 step vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg4_p bp4 codeb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5_p bp5 code5 step vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg5_p bp5 codeb5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side n takes the complement, and the half unit during the search
xu0_n d_n bn0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xu1_n d_n bn1 sky130_fd_pr__cap_mim_m3_1 w=2.678 l=2.678
xu2_n d_n bn2 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xu3_n d_n bn3 sky130_fd_pr__cap_mim_m3_1 w=5.507 l=5.507
xu4_n d_n bn4 sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
xu5_n d_n bn5 sky130_fd_pr__cap_mim_m3_1 w=11.164 l=11.164
xuh_n d_n bnh sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xt0_n bn0 codeb0 step vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg0_n bn0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1_n bn1 codeb1 step vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1_n bn1 code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_n bn2 codeb2 step vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2_n bn2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3_n bn3 codeb3 step vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3_n bn3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4_n bn4 codeb4 step vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg4_n bn4 code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5_n bn5 codeb5 step vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg5_n bn5 code5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xth_n bnh half step vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgh_n bnh halfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimate: metal3 bottom plates to substrate, 0.03 fF/um2
cbot0_p bp0 vss 0.12f
cbot1_p bp1 vss 0.24f
cbot2_p bp2 vss 0.48f
cbot3_p bp3 vss 0.96f
cbot4_p bp4 vss 1.92f
cbot5_p bp5 vss 3.84f
cbot0_n bn0 vss 0.12f
cbot1_n bn1 vss 0.24f
cbot2_n bn2 vss 0.48f
cbot3_n bn3 vss 0.96f
cbot4_n bn4 vss 1.92f
cbot5_n bn5 vss 3.84f
cboth_n bnh vss 0.12f
.ends dac
