* two-stage Miller OTA, PMOS input, used as a unity-gain buffer
* Multi-finger junctions assume 0.58 um shared and 0.29 um end diffusions.
.subckt ota inp inn out vbp vdd vss

* local bias, 10 uA from vbp (half the bias block's w=8 l=0.5 diode) turned into a low-overdrive PMOS gate
* vbp has about 0.3 V of overdrive at ss_cold, which would leave the tail no
* headroom, so tail and output source mirror a wide diode at 0.5 uA/um instead.
xref_p nref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_n nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink pbias nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=21.16 ps=41.16

* first stage, 50 uA
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=105.8 ps=125.8
* l=0.18 balances the tail headroom at ss_cold and 0.44 V against the
* pair's own drain margin at ff_hot and 0.2 V
xinp first inp tail tail sky130_fd_pr__pfet_01v8 w=50 l=0.18 nf=10 ad=14.5 as=14.5 pd=55.8 ps=65.8
xinn mirror inn tail tail sky130_fd_pr__pfet_01v8 w=50 l=0.18 nf=10 ad=14.5 as=14.5 pd=55.8 ps=65.8
* near weak inversion for a low drain voltage on the pair
xload_d mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16
xload first mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=17.16 ps=33.16

* second stage, 100 uA
* driver at the load's current density, so its Vgs equals the mirror's
xdrive out first vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=68.64 ps=84.64
xsource out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=20 ad=58 as=58 pd=211.6 ps=231.6

* Miller compensation, about 1.15 pF, with a 1.9 kohm nulling resistor
xzero first zero vss sky130_fd_pr__res_high_po w=0.69 l=3
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* estimate: bottom plate to substrate, 12.4 aF/um2 of metal3 plus fringe
cbottom_miller out vss 12f
.ends
