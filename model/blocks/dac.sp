dac: precharge of a rotating capacitor for one code up and for the half unit, and V_cm
* The DAC with bank A of the core and the bias block. Reset and precharge of bank A come through
* their phase drivers with real edges; every other switch of the core is off, so each rotating
* capacitor holds its precharge until the next reset.

.options klu

vdd vdd 0 {vdd}
vbias_rail nbr 0 {vdd}
ib nbr ibias 20u
ven en 0 {vdd}
xbias ibias en vbp vbpt vbpt vcasn vcm vstep vdd 0 bias

* reset at 5 ns and precharge at 17 ns in each 40 ns period
.param tedge=40p
vrs0 rs0_s 0 pulse(0 {vdd} 5n {tedge} {tedge} 8n 40n)
vpr0 pr0_s 0 pulse(0 {vdd} 17n {tedge} {tedge} 8n 40n)
rrs0 rs0_s ph_reset0 100
rpr0 pr0_s ph_pre0 100
xdrs0 ph_reset0 reset0 vdd 0 phase_driver
xdpr0 ph_pre0 pre0 vdd 0 phase_driver
voff off 0 0

* code 100000, then one code up from 35 ns, then the half unit on from 75 ns
vfc0 code0 0 pwl(0 0 35n 0 35.1n {vdd})
vfhalf half 0 pwl(0 0 75n 0 75.1n {vdd})
vfc5 code5 0 {vdd}
xdac code0 off off off off code5 half reset0 off d_p d_n vcm vstep vdd 0 dac
xcore h_p h_n b_p b_n d_p d_n vcm off off off off off off off off
+ off off reset0 off pre0 off 0 core
* bench-only 1 Gohm holds the idle history and buffer nodes at V_cm
rhold_p h_p vcm 1g
rhold_n h_n vcm 1g
rhold_bp b_p vcm 1g
rhold_bn b_n vcm 1g

.control
set num_threads=1
* The step limit of 1 ns with reltol = 1e-4 gives the step of a 10 ps limit within 0.05%, 17 times faster
option reltol=1e-4
save v(xcore.ra0_p) v(xcore.ra0_n) v(vcm)
op
let vcm_now = v(vcm)
set vcm_now = "$&vcm_now"

tran 10p 120n 0 1n
let bank = v(xcore.ra0_p) - v(xcore.ra0_n)
meas tran at_mid find bank at=30n
meas tran at_up find bank at=70n
meas tran at_half find bank at=110n
let step = at_up - at_mid
let half_ratio = (at_half - at_up)/step

echo "dac_step_v = $&step"
echo "half_ratio = $&half_ratio"
echo "vcm_v = $vcm_now"
.endc
.end
