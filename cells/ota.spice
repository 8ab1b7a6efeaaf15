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
* Its g_m over the Miller capacitor puts the crossover near 45 MHz. A dump OTA's lag then adds
* G_HD / (2 pi f_u), about 0.7 pF, on its history node, which C_H allows for.
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=105.8 ps=125.8
* Sized for offset: a dump OTA's offset reaches the output G_HD/G_R (1.8 to 2.7) times over,
* and the offset before trim must stay inside the DAC's range. Pair and load each gave about
* 2.5 mV sigma at 9 um2; 50 and 64 um2 bring the OTA to 1.1 mV. l=0.5 leaves the tail 95 mV
* at ss_cold, and the pair 0.44 V at ff_hot.
xinp first inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=105.8 ps=125.8
xinn mirror inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=105.8 ps=125.8
* near weak inversion for a low drain voltage on the pair
xload_d mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=34.32 ps=50.32
xload first mirror vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=34.32 ps=50.32

* second stage, 60 uA
* Slew asks little of it: a frame's largest step at full IF swing is about 30 mV in 36 ns. The
* current is set by the output pole, which must stay above the crossover with 2 pF and the
* comparator on an output OTA at ff_hot. The driver shrank with the source, which keeps the
* systematic offset near 0.26 mV.
xdrive out first vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=46.4 ps=56.4
xsource out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=34.8 as=34.8 pd=127.68 ps=139.16
* Miller compensation, about 1.5 pF, with a 3.8 kohm nulling resistor whose zero sits near
* the unity-gain frequency: the larger load gates put the mirror pole near 100 MHz
xzero first zero vss sky130_fd_pr__res_high_po w=0.69 l=7
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
* estimate: bottom plate to substrate, 12.4 aF/um2 of metal3 plus fringe
cbottom_miller out vss 16f
.ends
