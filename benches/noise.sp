* noise: sampled equivalent circuit of one side, for the noise figure estimate
* The TA of one side with its input network and bias sees its real RF source (50 ohm, half of the
* differential 100 ohm). Its output current into the mixer node is sensed through a 0 V source,
* since the mixer node sits on the history capacitor through the LO switch. The folding of the
* bands n f_LO +- f_IF onto the IF is done by measure.noise.

vbias_rail nbr 0 {vdd}
ib nbr ibias 20u
ven en 0 {vdd}
vdd vdd 0 {vdd}
xbias ibias en vbp vbpt vbpt vcasn vcm vstep vdd 0 bias

vrf rf_s 0 dc 0.9 ac 1
rs rf_s rf 50
voff off 0 0
xta rf x gn gn vbpt vcasn off off vdd 0 ta

* the history node: a 0 V source on V_cm, whose current is the output
vsense x xh 0
vh xh 0 dc 0.3 ac 0
hout nout 0 vsense 1

* One OTA in unity gain, whose output noise is its input-referred noise. The dump OTA's
* reaches H through the charge that the mixer node carries, the output OTA's adds at the output.
vota_in ota_in 0 dc 0.3 ac 1
xota ota_in ota_out ota_out vbp vdd 0 ota
cota ota_out 0 2p

* one rotating capacitor, for C_R at the corner
vcr cr 0 dc 0.3 ac 0
xcr cr 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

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
set noappendwrite
noise v(ota_out) vota_in lin 1 0.5e6 0.5e6
wrdata ota_noise.txt onoise_spectrum
destroy all

* mixer node admittance at f_LO, and C_R
alter vrf acmag=0
alter vh acmag=1
alter vcr acmag=1
ac lin 1 900e6 900e6
let cx = mag(i(vsense))/(2*pi*frequency)
let cr = -imag(i(vcr))/(2*pi*frequency)
wrdata network.txt cx cr
.endc
.end
