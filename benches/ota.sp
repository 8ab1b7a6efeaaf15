ota: input offset of one OTA in unity gain
* The OTA follows V_cm from the bench, loaded by the 2 pF IF load and its wire estimate. Over
* the mismatch samples the output minus the input is its offset, which reaches the IF output
* once from the output OTAs and G_HD/G_R times from the dump OTAs.

.param ota_vcm=0.3
vdd vdd 0 {vdd}
vbias_rail nbr 0 {vdd}
ib nbr ibias 20u
ven en 0 {vdd}
xbias ibias en vbp vbpt vbpt vcasn vcm vstep vdd 0 bias

vin in 0 {ota_vcm}
xdut in out out vbp vdd 0 ota
cload out 0 2p
cwire out 0 20f

.control
set num_threads=1
op
let offset_mv = 1e3*(v(out) - v(in))
print offset_mv
.endc
.end
