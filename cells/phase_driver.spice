* phase_driver: non-inverting buffer for one phase line
.subckt phase_driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* second stage drives up to eight 1 um switch gates and their wire, about 40 fF, in 60 ps
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_out out vss 5f
* estimate: the line from the driver to the core's edge; the line across the core comes with its extraction
.ends phase_driver
