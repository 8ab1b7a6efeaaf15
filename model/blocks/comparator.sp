comparator: sign, delay and offset of the StrongARM with its latch
* Each input leg is driven like an OTA output: 1 kohm source plus the 2 pF IF load.
* Every trial first resolves a 10 mV input of the opposite sign, so the second strobe has to
* flip the latch whichever way the comparator is wired.

.param vcm=0.3 pre=-10m dv=10m
vdd vdd 0 {vdd}

* input legs
vp src_p 0 pwl(0 {vcm+pre/2} 14n {vcm+pre/2} 15n {vcm+dv/2})
vn src_n 0 pwl(0 {vcm-pre/2} 14n {vcm-pre/2} 15n {vcm-dv/2})
rp src_p inp 1k
rn src_n inn 1k
cp inp 0 2p
cn inn 0 2p

* strobe: 200 ps edges from a 200 ohm driver, trial strobe at 35 ns
vstrobe strobe_src 0 pulse(0 {vdd} 5n 200p 200p 8n 30n)
rstrobe strobe_src strobe 200

xdut inp inn strobe dec vdd 0 comparator
* estimate: the logic input that reads dec plus its wire
cdec dec 0 10f

.control
set num_threads=1
* reltol = 1e-4 with a 200 ps step limit gives the delay of 20 ps steps within 0.1% at a quarter of the CPU time
option reltol=1e-4
save v(dec) v(strobe) v(vdd)
* vectors live in the plot of their run, so values that cross runs are kept as strings
op
let supply = v(vdd)
set supply = "$&supply"

* plus 10 mV after minus 10 mV, then the reverse
tran 20p 50n 0 200p
meas tran start_level find v(dec) at=30n
meas tran level find v(dec) at=48n
if abs(start_level - level) lt 0.8*$supply
  echo "comparator: no flip from -10 mV to +10 mV"
  quit 1
end
let decision = level gt 0.5*$supply
set dec_plus = "$&decision"
if decision
  meas tran dec_edge when v(dec)=0.9*$supply rise=1 from=35n
else
  meas tran dec_edge when v(dec)=0.1*$supply fall=1 from=35n
end
meas tran strobe_edge when v(strobe)=0.5*$supply rise=2
let delay = dec_edge - strobe_edge
set delay_plus = "$&delay"

alterparam pre=10m
alterparam dv=-10m
reset
tran 20p 50n 0 200p
meas tran start_level find v(dec) at=30n
meas tran level find v(dec) at=48n
if abs(start_level - level) lt 0.8*$supply
  echo "comparator: no flip from +10 mV to -10 mV"
  quit 1
end
let decision = level gt 0.5*$supply
set dec_minus = "$&decision"
if decision
  meas tran dec_edge when v(dec)=0.9*$supply rise=1 from=35n
else
  meas tran dec_edge when v(dec)=0.1*$supply fall=1 from=35n
end
meas tran strobe_edge when v(strobe)=0.5*$supply rise=2
let delay = dec_edge - strobe_edge
set delay_minus = "$&delay"

if $dec_plus eq $dec_minus
  echo "comparator: the same decision at +10 mV and -10 mV"
  quit 1
end
if $delay_plus le 0 or $delay_minus le 0
  echo "comparator: no delay measured"
  quit 1
end
let sign = 2*$dec_plus - 1
set sign = "$&sign"
let delay = $delay_plus
if $delay_minus gt $delay_plus
  let delay = $delay_minus
end
set delay = "$&delay"

* offset: 12 bisection steps over +-10 mV, 5 uV resolution; the flip point is minus the offset
set low = -10m
set high = 10m
set step = 0
while $step < 12
  let middle = ($low + $high)/2
  let previous = 10m
  if middle gt 0
    let previous = -10m
  end
  set middle = "$&middle"
  set previous = "$&previous"
  alterparam dv = $middle
  alterparam pre = $previous
  reset
  tran 20p 50n 0 200p
  meas tran level find v(dec) at=48n
  if abs(level - 0.5*$supply) lt 0.3*$supply
    echo "comparator: no decision during the offset search"
    quit 1
  end
  let decision = level gt 0.5*$supply
  if decision eq $dec_plus
    set high = $middle
  else
    set low = $middle
  end
  let next = $step + 1
  set step = "$&next"
end
if $low lt -9.9m or $high gt 9.9m
  echo "comparator: offset outside the search range"
  quit 1
end
let offset = -($low + $high)/2

echo "cmp_sign = $sign"
echo "cmp_delay_s = $delay"
echo "cmp_offset_v = $&offset"
.endc
.end
