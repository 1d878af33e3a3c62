* hold bench: adc_slice latch hold over 64 cycles

* Inputs change 5 ns after the falling clock edge. Each group of eight
* cycles toggles, repeats and sits within 0.5 mV of the sample's own trip
* point, which a bisection finds first. The top tap is used, because the
* losing comparator output dips lowest there.
.param vcm=2.525 fclk=1e7 trip=0 big=0.125 near=0.5m
.param tchange='0.5 / fclk + 10n'

* supply and clock
VDD vddd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 5n 0.3n 0.3n {0.5 / fclk - 0.3n} {1 / fclk})

* input pattern, cycle index from the time
BPATTERN pattern 0 V = 'trip + pick(floor((time + 1 / fclk - tchange) * fclk) - 8 * floor(floor((time + 1 / fclk - tchange) * fclk) / 8))'
.func pick(m) '(m < 0.5) ? big : (m < 1.5) ? -big : (m < 2.5) ? near : (m < 3.5) ? -near : (m < 4.5) ? near : (m < 5.5) ? big : (m < 6.5) ? -near : -big'
BVIN source_vin 0 V = 'vcm + v(pattern) / 2'
BREF source_ref 0 V = 'vcm - v(pattern) / 2'
RVIN source_vin vin 1k
CVIN vin 0 1p
RREF source_ref vref 1k
CREF vref 0 1p

XDUT vin vref clk t vddd 0 adc_slice

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* find the trip point on the first cycle
let low = -0.2
let high = 0.2
let step = 0
let failed = 0
while step < 12
  let middle = (low + high) / 2
  alterparam trip = $&middle
  alterparam big = 0
  alterparam near = 0
  reset

  * a failed run leaves no vectors, so the levels keep their marks
  destroy all
  let level = -1
  let supply = 0
  tran 0.05n 50n
  let last = length(time) - 1
  let level = v(t)[last]
  let supply = v(vddd)[last]
  if supply < 0.5 | level < -0.1 * supply | level > 1.1 * supply
    let failed = failed + 1
  end
  if level > 0.5 * supply
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
* run the 64 cycles around it, unless the search failed
* The held-low node's undershoot, and so droop_mv, moves by more than a
* factor of ten with the time step at the default reltol, so tighten it
* for this run only. reltol = 1e-4 comes within 5 % of 1e-5.
if failed > 0
  echo the trip search failed in $&failed steps
else
  let trip_mv = 500 * (low + high)
  echo trip_mv = $&trip_mv
  let centre = (low + high) / 2
  alterparam trip = $&centre
  alterparam big = 0.125
  alterparam near = 0.5m
  reset
  option reltol=1e-4
  tran 1n 6.405u
  wrdata hold.txt v(clk) v(t) v(xdut.s) v(xdut.r) v(xdut.q) v(xdut.qb)
end
.endc
.end
