ota: offsets and closed-loop bandwidths of the four OTAs as loaded in the top level
* Each OTA follows V_cm from the bench. The output OTAs carry the IF loads, their wire and the
* comparator with strobe low. The dump OTAs carry the mixer's dump capacitors and, through the
* LOB switches held on, the mixer nodes and the TAs behind them.

vdd vdd 0 {vdd}
vbias_rail nbr 0 {vdd}
ib nbr ibias 20u
ven en 0 {vdd}
xbias ibias en vbp vbpt vbpt vcasn vcm vstep vdd 0 bias

* output OTAs
vin_op in_op 0 dc 0.3 ac 0
vin_on in_on 0 dc 0.3 ac 0
xota_p in_op if_p if_p vbp vdd 0 ota
xota_n in_on if_n if_n vbp vdd 0 ota
cl_p if_p 0 2p
cl_n if_n 0 2p
cwire_ifp if_p 0 20f
cwire_ifn if_n 0 20f
vstrobe strobe 0 0
xcmp if_p if_n strobe dec vdd 0 comparator
cdec dec 0 10f

* dump OTAs, LOB high
vin_dp in_dp 0 dc 0.3 ac 0
vin_dn in_dn 0 dc 0.3 ac 0
xdump_p in_dp dump_p dump_p vbp vdd 0 ota
xdump_n in_dn dump_n dump_n vbp vdd 0 ota
vlo_p lo_p 0 0
vlo_n lo_n 0 {vdd}
xmix lo_p lo_n x_p x_n in_dp in_dn dump_p dump_n vdd 0 mixer

* TAs behind the mixer nodes, from 50 ohm sources
vrf_p rfp_s 0 0.9
vrf_n rfn_s 0 0.9
rs_p rfp_s rf_p 50
rs_n rfn_s rf_n 50
vrestart restart 0 0
vmute mute 0 0
xta_p rf_p x_p gn_p gn_p vbpt vcasn restart mute vdd 0 ta
xta_n rf_n x_n gn_n gn_n vbpt vcasn restart mute vdd 0 ta

.control
set num_threads=1

op
let os_out_p = v(if_p) - v(in_op)
let os_out_n = v(if_n) - v(in_on)
let os_dump_p = v(dump_p) - v(in_dp)
let os_dump_n = v(dump_n) - v(in_dn)
set os_out_p = "$&os_out_p"
set os_out_n = "$&os_out_n"
set os_dump_p = "$&os_dump_p"
set os_dump_n = "$&os_dump_n"

* -3 dB of each follower against its own gain at 10 kHz; one side at a time, since the
* comparator's input pair couples the two output OTAs
alter vin_op acmag=1
alter vin_dp acmag=1
ac dec 40 10k 2g
let gain_out = mag(v(if_p))
let gain_dump = mag(v(dump_p))
meas ac fu_out_p when gain_out=0.7071067811865476*gain_out[0] fall=1
meas ac fu_dump_p when gain_dump=0.7071067811865476*gain_dump[0] fall=1
set fu_out_p = "$&fu_out_p"
set fu_dump_p = "$&fu_dump_p"
alter vin_op acmag=0
alter vin_dp acmag=0
alter vin_on acmag=1
alter vin_dn acmag=1
ac dec 40 10k 2g
let gain_out = mag(v(if_n))
let gain_dump = mag(v(dump_n))
meas ac fu_out_n when gain_out=0.7071067811865476*gain_out[0] fall=1
meas ac fu_dump_n when gain_dump=0.7071067811865476*gain_dump[0] fall=1

echo "os_out_p_v = $os_out_p"
echo "os_out_n_v = $os_out_n"
echo "os_dump_p_v = $os_dump_p"
echo "os_dump_n_v = $os_dump_n"
echo "fu_out_p_hz = $fu_out_p"
echo "fu_out_n_hz = $&fu_out_n"
echo "fu_dump_p_hz = $fu_dump_p"
echo "fu_dump_n_hz = $&fu_dump_n"
.endc
.end
