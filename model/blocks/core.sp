core: history, rotating and buffer capacitances of the extracted core with static switches
* Every port of the core is held at V_cm by a source. One source at a time carries 1 V of AC at
* 1 MHz, and the capacitance of its node is Im(I)/(2 pi f). The gates sit at dc levels.
.options klu

vh_p h_p 0 dc 0.3 ac 0
vh_n h_n 0 dc 0.3 ac 0
vb_p b_p 0 dc 0.3 ac 0
vb_n b_n 0 dc 0.3 ac 0
vd_p d_p 0 0.3
vd_n d_n 0 0.3
vcm vcm 0 0.3
vsupply vdd 0 {vdd}

* gates
vsa0 sa0 0 0
vsa1 sa1 0 0
vsa2 sa2 0 0
vsa3 sa3 0 0
vsb0 sb0 0 0
vsb1 sb1 0 0
vsb2 sb2 0 0
vsb3 sb3 0 0
vshare0 share0 0 0
vshare1 share1 0 0
vreset0 reset0 0 0
vreset1 reset1 0 0
vpre0 pre0 0 0
vpre1 pre1 0 0

xcore h_p h_n b_p b_n d_p d_n vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3
+ share0 share1 reset0 reset1 pre0 pre1 0 core

.control
set num_threads=1
op
let vdd_now = v(vdd)
set vdd_now = "$&vdd_now"

* every switch off
foreach node h_p h_n b_p b_n
  alter v$node acmag=1
  ac lin 1 1e6 1e6
  let c = imag(-i(v$node))/(2*pi*1e6)
  set c_$node = "$&c"
  alter v$node acmag=0
end

* one sampling switch on at a time, both sides; C_R is the mean increase over the eight
set total_p = 0
set total_n = 0
foreach gate sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3
  alter v$gate dc=$vdd_now
  alter vh_p acmag=1
  ac lin 1 1e6 1e6
  let total = $total_p + imag(-i(vh_p))/(2*pi*1e6) - $c_h_p
  set total_p = "$&total"
  alter vh_p acmag=0
  alter vh_n acmag=1
  ac lin 1 1e6 1e6
  let total = $total_n + imag(-i(vh_n))/(2*pi*1e6) - $c_h_n
  set total_n = "$&total"
  alter vh_n acmag=0
  alter v$gate dc=0
end
let c_r_p = $total_p/8
let c_r_n = $total_n/8

echo "c_h_p_f = $c_h_p"
echo "c_h_n_f = $c_h_n"
echo "c_r_p_f = $&c_r_p"
echo "c_r_n_f = $&c_r_n"
echo "c_b_p_f = $c_b_p"
echo "c_b_n_f = $c_b_n"
.endc
.end
