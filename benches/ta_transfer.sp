* ta_transfer: the TA pair's output current against the amplitude of a differential 900.5 MHz tone
* Both TAs with the bias block and their real 50 ohm sources; each mixer node is held at V_cm by a
* 0 V source whose current is the TA's output current, as in benches/transconductor.sp.

vsupply vdd 0 {vdd}
vbias_rail nbr 0 {vdd}
ib nbr ibias 20u
ven en 0 {vdd}
xbias ibias en vbp vbpt vbpt vcasn vcm vstep vdd 0 bias

* per-side amplitude at the open-circuit source, opposite phases
.param amplitude=1m
vrf_p rfp_s 0 dc 0.9 sin(0.9 {amplitude} 900.5e6)
vrf_n rfn_s 0 dc 0.9 sin(0.9 {-amplitude} 900.5e6)
rs_p rfp_s rf_p 50
rs_n rfn_s rf_n 50
vrestart restart 0 0
vmute mute 0 0
xta_p rf_p x_p gn_p gn_p vbpt vcasn restart mute vdd 0 ta
xta_n rf_n x_n gn_n gn_n vbpt vcasn restart mute vdd 0 ta
vx_p x_p 0 dc 0.3
vx_n x_n 0 dc 0.3

* settling time before the kept periods, read back in .control from this source
.param settle=1u
vsettle settle_time 0 {settle}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
op
let settle_now = v(settle_time)
let stop_now = settle_now + 6/900.5e6
set settle_now = "$&settle_now"
set stop_now = "$&stop_now"
destroy all
save v(rfp_s) v(rfn_s) v(rf_p) v(rf_n) i(vx_p) i(vx_n)

* 20 amplitudes per side from 1 mV to 300 mV, log spaced. Each run keeps the 6 periods
* after its settling time. Every run appends its block to one file, where its time restarts.
shell rm -f ta_transfer.txt
foreach amplitude_now 1m 1.35m 1.82m 2.46m 3.32m 4.49m 6.06m 8.18m 11m 14.9m 20.1m 27.2m 36.7m 49.5m 66.9m 90.3m 122m 165m 222m 300m
  alterparam amplitude = $amplitude_now
  reset
  tran 20p $stop_now $settle_now 20p
  wrdata ta_transfer.txt v(rfp_s) v(rfn_s) v(rf_p) v(rf_n) i(vx_p) i(vx_n)
  destroy all
end
.endc
.end
