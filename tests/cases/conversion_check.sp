conversion measurement check with ideal sources
.param vdd=1.8

* 5.4 mW from the supply, 20 uA into the bias pin at 0.5 V
Vsupply vdd 0 {vdd}
Rload vdd 0 600
Vibias nb ibias 0
Iin 0 nb 20u
Rb ibias 0 25k

* 1 mV differential wanted tone and blocker at the RF pins
Vwanted rf_p w sin(0 1m 900.5e6)
Vblocker w rf_n sin(0 1m 920e6)
Vrfn rf_n 0 0

* 50 mV wanted tone out, 0.2 mV and 0.1 mV blocker aliases, 2 mV offset
Vifp if_p 0 sin(0.001 50m 0.5e6)
Valias1 if_n x sin(-0.001 -0.2m 8.125e6)
Valias2 x 0 sin(0 -0.1m 20e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 3u 0 50p
wrdata conversion.txt v(rf_p) v(rf_n) v(if_p) v(if_n) v(vdd) i(vsupply) v(ibias) i(vibias)
.endc
.end
