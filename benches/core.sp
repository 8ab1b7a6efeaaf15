* core: G_H, the history and buffer poles and the zero-input mean on B of the core alone
.include $ROOT/cells/phase_driver.spice
.include $ROOT/benches/clocks.inc

vdd vdd 0 {vdd}
vcm vcm 0 0.3
vd_p d_p 0 0.3
vd_n d_n 0 0.3

* phase lines through their drivers, as in the top level
xdsa0 ph_sa0 sa0 vdd 0 phase_driver
xdsa1 ph_sa1 sa1 vdd 0 phase_driver
xdsa2 ph_sa2 sa2 vdd 0 phase_driver
xdsa3 ph_sa3 sa3 vdd 0 phase_driver
xdsb0 ph_sb0 sb0 vdd 0 phase_driver
xdsb1 ph_sb1 sb1 vdd 0 phase_driver
xdsb2 ph_sb2 sb2 vdd 0 phase_driver
xdsb3 ph_sb3 sb3 vdd 0 phase_driver
xdsh0 ph_share0 share0 vdd 0 phase_driver
xdsh1 ph_share1 share1 vdd 0 phase_driver
xdrs0 ph_reset0 reset0 vdd 0 phase_driver
xdrs1 ph_reset1 reset1 vdd 0 phase_driver
xdpr0 ph_pre0 pre0 vdd 0 phase_driver
xdpr1 ph_pre1 pre1 vdd 0 phase_driver

xcore h_p h_n b_p b_n d_p d_n vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3
+ share0 share1 reset0 reset1 pre0 pre1 0 core

* 1 uA into each buffer node from 10 ns, then into each history node from 300 ns. H never sees
* B, because every rotating capacitor is reset and precharged between share and sampling.
.param istep=1u
ib_p 0 b_p pwl(0 0 10n 0 10.1n {istep})
ib_n b_n 0 pwl(0 0 10n 0 10.1n {istep})
ih_p 0 h_p pwl(0 0 300n 0 300.1n {istep})
ih_n h_n 0 pwl(0 0 300n 0 300.1n {istep})

* every capacitor starts at V_cm, as the floating operating point would leave the rotating ones at 0 V
.ic v(h_p)=0.3 v(h_n)=0.3 v(b_p)=0.3 v(b_n)=0.3
.ic v(xcore.ra0_p)=0.3 v(xcore.ra1_p)=0.3 v(xcore.ra2_p)=0.3 v(xcore.ra3_p)=0.3
+ v(xcore.rb0_p)=0.3 v(xcore.rb1_p)=0.3 v(xcore.rb2_p)=0.3 v(xcore.rb3_p)=0.3
+ v(xcore.ra0_n)=0.3 v(xcore.ra1_n)=0.3 v(xcore.ra2_n)=0.3 v(xcore.ra3_n)=0.3
+ v(xcore.rb0_n)=0.3 v(xcore.rb1_n)=0.3 v(xcore.rb2_n)=0.3 v(xcore.rb3_n)=0.3

.control
set num_threads=1
save v(h_p) v(h_n) v(b_p) v(b_n)
tran 20p 590n
set wr_singlescale
set wr_vecnames
wrdata core.txt v(h_p) v(h_n) v(b_p) v(b_n)

* zero input: what the phase lines leave on B, over eight rotations of 71.1 ns
alterparam istep=0
reset
tran 20p 570n
wrdata core_zero.txt v(b_p) v(b_n)
.endc
.end
