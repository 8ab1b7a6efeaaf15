* noise: sampled equivalent circuit of one side, for the noise figure estimate
* The TA of one side with its input network and bias sees its real RF source (50 ohm, half of the
* differential 100 ohm). Its output current into the mixer node is sensed through a 0 V source,
* since the mixer node sits on the history capacitor through the LO switch. The folding of the
* bands n f_LO +- f_IF onto the IF is done by measure.noise.

vbias_rail nbr 0 {vdd}
ib nbr ibias 20u
ven en 0 {vdd}
vdd vdd 0 {vdd}
xbias ibias en vbp vbpt vcasn vcm vstep vdd 0 bias

vrf rf_s 0 dc 0.9 ac 1
rs rf_s rf 50
voff off 0 0
xta rf x gn gn vbpt vcasn off off vdd 0 ta

* the history node: a 0 V source on V_cm, whose current is the output
vsense x xh 0
vh xh 0 0.3
hout nout 0 vsense 1

.control
set num_threads=1
op
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f noise.txt
foreach f 0.5e6 899.5e6 900.5e6 2699.5e6 2700.5e6 4499.5e6 4500.5e6 6299.5e6 6300.5e6 8099.5e6 8100.5e6
  noise v(nout) vrf lin 1 $f $f
  wrdata noise.txt onoise_spectrum inoise_spectrum
  destroy all
end
.endc
.end
