comparator: decisions, delay and offset
* Each input leg is driven like an OTA output: 1 kohm source plus the 2 pF IF load.
* Every trial first resolves a 10 mV input of the opposite sign, so the
* second strobe always has to flip the latch.

.param vcm=0.3 pre=-10m dv=2m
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
save v(dec) v(strobe) v(vdd)

* plus 2 mV, from a low dec
tran 20p 50n
meas tran supply find v(vdd) at=1n
meas tran start_level find v(dec) at=30n
meas tran level find v(dec) at=48n
if start_level > 0.1*supply
  echo "comparator: dec did not start low"
  quit 1
end
set dec_plus = 0
set delay_rise = 0
if level > 0.5*supply
  set dec_plus = 1
  meas tran strobe_edge when v(strobe)=0.5*supply rise=2
  meas tran dec_edge when v(dec)=0.9*supply rise=1 from=35n
  let delay = 1e9*(dec_edge - strobe_edge)
  set delay_rise = "$&delay"
end

* minus 2 mV, from a high dec
alterparam pre=10m
alterparam dv=-2m
reset
tran 20p 50n
meas tran supply find v(vdd) at=1n
meas tran start_level find v(dec) at=30n
meas tran level find v(dec) at=48n
if start_level < 0.9*supply
  echo "comparator: dec did not start high"
  quit 1
end
set dec_minus = 1
set delay_fall = 0
if level < 0.5*supply
  set dec_minus = 0
  meas tran strobe_edge when v(strobe)=0.5*supply rise=2
  meas tran dec_edge when v(dec)=0.1*supply fall=1 from=35n
  let delay = 1e9*(dec_edge - strobe_edge)
  set delay_fall = "$&delay"
end

* A sample whose offset exceeds 2 mV flips in one direction only; the delay
* then comes from the other one.
echo "dec_plus_2mv = $dec_plus"
echo "dec_minus_2mv = $dec_minus"
let delay = $delay_rise
if $delay_fall > $delay_rise
  let delay = $delay_fall
end
if delay <= 0
  echo "comparator: no delay measured"
  quit 1
end
echo "delay_ns = $&delay"

* offset: 12 bisection steps over +-10 mV, 5 uV resolution
set low = -10m
set high = 10m
set step = 0
while $step < 12
  let middle = ($low + $high)/2
  let previous = 10m
  if middle > 0
    let previous = -10m
  end
  set middle = "$&middle"
  set previous = "$&previous"
  alterparam dv = $middle
  alterparam pre = $previous
  reset
  tran 20p 50n
  meas tran supply find v(vdd) at=1n
  meas tran level find v(dec) at=48n
  if abs(level - 0.5*supply) < 0.3*supply
    echo "comparator: no decision during the offset search"
    quit 1
  end
  if level > 0.5*supply
    set high = $middle
  else
    set low = $middle
  end
  let next = $step + 1
  set step = "$&next"
end
let offset = 1e3*($low + $high)/2
echo "offset_mv = $&offset"
.endc
.end
