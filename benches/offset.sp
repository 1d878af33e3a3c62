* offset bench: adc_slice input offset by bisection

* Both inputs are driven through what they see in the ADC. The tap side
* has the ladder's Thevenin resistance at that tap and its 1.5 pF capacitor.
* The VIN side has one fifteenth of the 30 pF reservoir behind fifteen
* times the 1 kOhm source, because fifteen slices kick VIN at once.
* The second evaluation decides, so that the kick of the first has the
* same residue on both inputs as in a running ADC.
.param vcm=1.65 fclk=1e7 dv=0
.param rsegment=1.25k tap='(vcm - 0.65) / 0.125'
.param rtap='rsegment * tap * (16 - tap) / 16' ctap=1.5p
.param rvin=15k cvin=2p

* The trip point moves by up to 2 mV with the time step at the default
* reltol, so tighten it. Below 3e-5 it settles within 0.1 mV.
.options reltol=3e-5

* supply and clock
VDD vddd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 5n 0.3n 0.3n {0.5 / fclk - 0.3n} {1 / fclk})

* inputs
VSVIN source_vin 0 {vcm + dv / 2}
RVIN source_vin vin {rvin}
CVIN vin 0 {cvin}
VSREF source_ref 0 {vcm - dv / 2}
RREF source_ref vref {rtap}
CREF vref 0 {ctap}

XDUT vin vref clk t vddd 0 adc_slice

.control
set noaskquit
let low = -0.1
let high = 0.1
let step = 0
let undecided = 0
let failed = 0

* bisect on VIN - VREF; T high means VIN was taken as above the tap
while step < 10
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset

  * a failed run leaves no vectors, so the levels keep their marks
  destroy all
  let level = -1
  let supply = 0
  tran 0.5n 130n
  let last = length(time) - 1
  let level = v(t)[last]
  let supply = v(vddd)[last]
  if supply < 0.5 | level < -0.1 * supply | level > 1.1 * supply
    let failed = failed + 1
  end
  if abs(level - 0.5 * supply) < 0.3 * supply
    let undecided = undecided + 1
  end
  if level > 0.5 * supply
    let high = middle
  else
    let low = middle
  end
  echo bisect step $&step dv $&middle t $&level
  let step = step + 1
end

* a failed or undecided step, or a trip outside the range, leaves
* offset_mv unprinted
if failed > 0
  echo the simulation failed in $&failed steps
end
if undecided > 0
  echo T was undecided in $&undecided steps
end
if high > 0.0999
  echo offset above the search range
else
  if low < -0.0999
    echo offset below the search range
  else
    if undecided + failed = 0
      let offset = 500 * (low + high)
      echo offset_mv = $&offset
    end
  end
end
.endc
.end
