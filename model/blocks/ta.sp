ta: transconductance, switch loss, mute and the mixer node's H-D conductance
* Both TAs with the bias block and 50 ohm sources at 0.9 V, and the mixer with its LO buffers.
* History and dump nodes are held at V_cm by sources whose currents are read.
.options klu

* supply and bias
vsupply vdd 0 {vdd}
vbias_rail nbr 0 {vdd}
ib nbr ibias 20u
ven en 0 {vdd}
xbias ibias en vbp vbpt vbpt vcasn vcm vstep vdd 0 bias

* vbpt held for the quadrature receiver's Q path, whose TA gate line is joined to I's, at the level
* of I's run; through 1 Tohm otherwise
.param bpt_hold_r=1e12 bpt_hold_v=0
rbpt_hold vbpt bpt_hold {bpt_hold_r}
vbpt_hold bpt_hold 0 {bpt_hold_v}

* smooth LO of benches/clocks.inc
* The sources run from t = 0 rather than from the first edge. The force sources hold LO high as
* well as LOB at the operating point, so the mixer node starts at the mean of H and D, which is
* its average once the LO runs, and the coupling capacitors need not recharge. They let go
* before the first LO edge.
.param flo=900e6 tlo={1/flo} tedge=40p tlo0={tlo/4}
.param lo_gap=50p lo_omega={2*3.141592653589793*flo}
.param lo_turn={lo_omega*lo_gap/2} lo_level={sin(lo_turn)}
.param lo_k={2*atanh(0.8)/(0.8*tedge*lo_omega*cos(lo_turn))}
.param lo_shift={tlo0+tedge/2-lo_turn/lo_omega}
blo_p lo_p_b 0 v={vdd/2}*(1+tanh({lo_k}*(sin({lo_omega}*(time-{lo_shift}))-{lo_level})))
blo_n lo_n_s 0 v={vdd/2}*(1+tanh({lo_k}*(-sin({lo_omega}*(time-{lo_shift}))-{lo_level})))
vforce lo_p_s lo_p_b pwl(0 {vdd} 50p {vdd} 200p 0)
rlo_p lo_p_s lo_p 100
rlo_n lo_n_s lo_n 100

* RF: a tone at f_LO + f_beat from 50 ohm per side
* f_beat = f_LO/60 = 15 MHz. One beat period is then exactly 60 LO periods, so a window of
* whole beat periods rejects every LO harmonic and needs no averaging filter, and the tone
* stays within the band of the TA's flat response.
.param fbeat={flo/60} frf={flo+fbeat} arf=5m
vrf_p rfp_s 0 dc 0.9 ac 0 sin(0.9 {arf} {frf})
vrf_n rfn_s 0 dc 0.9 ac 0 sin(0.9 {-arf} {frf})
rs_p rfp_s rf_p 50
rs_n rfn_s rf_n 50
vrestart restart 0 0
vmute mute 0 0
xta_p rf_p x_p gn_p gn_p vbpt vcasn restart mute vdd 0 ta
xta_n rf_n x_n gn_n gn_n vbpt vcasn restart mute vdd 0 ta

* mixer, history and dump nodes held
xmix lo_p lo_n x_p x_n h_p h_n d_p d_n vdd 0 mixer
vh_p h_p 0 dc 0.3 sin(0.3 0 4e6)
vh_n h_n 0 dc 0.3 sin(0.3 0 4e6)
vd_p d_p 0 dc 0.3 sin(0.3 0 4e6)
vd_n d_n 0 dc 0.3 sin(0.3 0 4e6)

* mixer nodes held for the AC runs only, through 1 mohm there and 1 Tohm otherwise
rxhold_p x_p xhold_p 1e12
rxhold_n x_n xhold_n 1e12
vxhold_p xhold_p 0 0.3
vxhold_n xhold_n 0 0.3

.control
set num_threads=1
* The H-D current is about 1% of the switching spikes that carry it. At reltol = 1e-3 its mean
* over ten LO cycles scattered by 5%, at 1e-4 by 0.2%.
option reltol=1e-4
let tlo = 1/900e6
let tb = 1/15e6

* g_m from the pin into the held mixer node
op
let vdd_now = v(vdd)
set vdd_now = "$&vdd_now"
let vbpt_now = v(vbpt)
set vbpt_now = "$&vbpt_now"
alter rxhold_p = 1e-3
alter rxhold_n = 1e-3
alter vrf_p acmag=1
ac lin 1 900.5e6 900.5e6
let gm_p = mag(i(vxhold_p)/v(rf_p))
set gm_p = "$&gm_p"
alter vrf_p acmag=0
alter vrf_n acmag=1
ac lin 1 900.5e6 900.5e6
let gm_n = mag(i(vxhold_n)/v(rf_n))
set gm_n = "$&gm_n"

* muted, both sides
alter vrf_p acmag=1
alter vmute dc=$vdd_now
ac lin 1 900.5e6 900.5e6
let gm_muted = mag(i(vxhold_p)/v(rf_p)) + mag(i(vxhold_n)/v(rf_n))
let mute_ratio = gm_muted/($gm_p + $gm_n)
set mute_ratio = "$&mute_ratio"
alter vmute dc=0
alter vrf_p acmag=0
alter vrf_n acmag=0
alter rxhold_p = 1e12
alter rxhold_n = 1e12

* conversion into the held history nodes, fitted over one beat period after 8 LO cycles
* The beat is taken per volt at the pin, as g_m is, so their ratio is the switch loss; the 50 ohm
* source and the input capacitance leave about 0.92 of the source's amplitude on the pin.
* meas integ misread this record by up to 12% against a trapezoid sum of the same points, so
* the integrals come from integ() read at both ends of the window. The pin's 0.9 V is taken
* off first, because its residue in the trapezoid sum is not small against 5 mV.
save i(vh_p) i(vh_n) v(rf_p) v(rf_n)
tran 20p 76n 0 40p
let start = 8*tlo
let stop = start + tb
let beat = 2*pi*15e6*time
let carrier = 2*pi*915e6*time
let fit_1 = integ(i(vh_p)*cos(beat))
let fit_2 = integ(i(vh_p)*sin(beat))
let fit_3 = integ(i(vh_n)*cos(beat))
let fit_4 = integ(i(vh_n)*sin(beat))
let fit_5 = integ((v(rf_p) - 0.9)*cos(carrier))
let fit_6 = integ((v(rf_p) - 0.9)*sin(carrier))
let fit_7 = integ((v(rf_n) - 0.9)*cos(carrier))
let fit_8 = integ((v(rf_n) - 0.9)*sin(carrier))
let fit = vector(8)
let index = 1
while index le 8
  meas tran fit_start find fit_$&index at=start
  meas tran fit_stop find fit_$&index at=stop
  let fit[index - 1] = 2*(fit_stop - fit_start)/tb
  * cleared, since a failed meas would leave the last value in place
  let fit_start = 0
  let fit_stop = 0
  let index = index + 1
end
let conv_gm_p = pi*sqrt(fit[0]^2 + fit[1]^2)/sqrt(fit[4]^2 + fit[5]^2)
let conv_gm_n = pi*sqrt(fit[2]^2 + fit[3]^2)/sqrt(fit[6]^2 + fit[7]^2)
set conv_gm_p = "$&conv_gm_p"
set conv_gm_n = "$&conv_gm_n"

* H-D conductance: no RF, dump nodes 10 mV above the history nodes
* The first ten LO cycles carry the start.
alter @vrf_p[sin] = [ 0.9 0 915e6 ]
alter @vrf_n[sin] = [ 0.9 0 915e6 ]
alter @vd_p[sin] = [ 0.31 0 4e6 ]
alter @vd_n[sin] = [ 0.31 0 4e6 ]
tran 20p 45n 0 40p
let start = 20*tlo
let stop = 40*tlo
let qh_p = integ(i(vh_p))
let qh_n = integ(i(vh_n))
meas tran qh_p_start find qh_p at=start
meas tran qh_p_stop find qh_p at=stop
meas tran qh_n_start find qh_n at=start
meas tran qh_n_stop find qh_n at=stop
let g_hd_p = (qh_p_stop - qh_p_start)/(stop - start)/10m
let g_hd_n = (qh_n_stop - qh_n_start)/(stop - start)/10m
set g_hd_p = "$&g_hd_p"
set g_hd_n = "$&g_hd_n"

* Capacitance on H at the IF: H and D move together by 10 mV at 4 MHz. The TA's coupling
* capacitor, whose TA side the R_f loop holds at the IF, takes its charge through the mixer
* node from both, which lowers the history pole. One period is fitted after 50 ns.
alter @vd_p[sin] = [ 0.3 10m 4e6 ]
alter @vd_n[sin] = [ 0.3 10m 4e6 ]
alter @vh_p[sin] = [ 0.3 10m 4e6 ]
alter @vh_n[sin] = [ 0.3 10m 4e6 ]
tran 20p 300n 0 40p
let start = 50n
let stop = 300n
let wave = 2*pi*4e6*time
let qc_p = integ(i(vh_p)*cos(wave))
let qc_n = integ(i(vh_n)*cos(wave))
meas tran qc_p_start find qc_p at=start
meas tran qc_p_stop find qc_p at=stop
meas tran qc_n_start find qc_n at=start
meas tran qc_n_stop find qc_n at=stop
let c_if_p = -2*(qc_p_stop - qc_p_start)/(stop - start)/(10m*2*pi*4e6)
let c_if_n = -2*(qc_n_stop - qc_n_start)/(stop - start)/(10m*2*pi*4e6)

echo "vbpt_v = $vbpt_now"
echo "gm_p_s = $gm_p"
echo "gm_n_s = $gm_n"
echo "conv_gm_p_s = $conv_gm_p"
echo "conv_gm_n_s = $conv_gm_n"
echo "mute_ratio = $mute_ratio"
echo "g_hd_p_s = $g_hd_p"
echo "g_hd_n_s = $g_hd_n"
echo "c_if_p_f = $&c_if_p"
echo "c_if_n_f = $&c_if_n"
.endc
.end
