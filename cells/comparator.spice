* PMOS-input StrongARM comparator with a NAND SR latch on its outputs
* Multi-finger junctions assume 0.58 um shared and 0.29 um end diffusions.
.subckt comparator inp inn strobe dec vdd vss

* strobe inverter; strobe_b low evaluates, high resets
xstrobe_p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstrobe_n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail switch
* Kept small on purpose: a stronger tail raises the input overdrive and with it
* the share of the cross pair's mismatch that reaches the input.
xtail tail strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 110 um2 each (0.79 mV pair sigma), n-well on the tail
xinp drain_p inp tail tail sky130_fd_pr__pfet_01v8 w=440 l=0.25 nf=44 ad=127.6 as=127.6 pd=465.52 ps=485.52
xinn drain_n inn tail tail sky130_fd_pr__pfet_01v8 w=440 l=0.25 nf=44 ad=127.6 as=127.6 pd=465.52 ps=485.52

* cross pair; pos rises when inp is above inn
* Its offset reaches the input divided by 5 to 7, so it gets 14 um2 each.
* Their n-wells go to vdd. With the wells on drain_n and drain_p the decision
* came out inverted in simulation.
xcross_pos pos neg drain_n vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=12 ad=27.84 as=27.84 pd=102.96 ps=118.96
xcross_neg neg pos drain_p vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=12 ad=27.84 as=27.84 pd=102.96 ps=118.96

* latch pair
xlatch_pos pos neg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatch_neg neg pos vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset to vss while strobe is low
xreset_dp drain_p strobe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_dn drain_n strobe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_pos pos strobe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_neg neg strobe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters, equal on both sides to keep the latch loads matched
xbuf_pos_p set_b pos vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_pos_n set_b pos vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf_neg_p reset_b neg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_neg_n reset_b neg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch, dec = nand(set_b, dec_b)
xdec_pa dec set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec_pb dec dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec_na dec set_b dec_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec_nb dec_mid dec_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dec_b = nand(reset_b, dec)
xdecb_pa dec_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecb_pb dec_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecb_na dec_b reset_b decb_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecb_nb decb_mid dec vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
