* ladder bench: reference current and tap errors

* references
VREFP vrefp 0 2.65
VREFN vrefn 0 0.65

XDUT vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vrefp 0 ladder

.control
set noaskquit

* A failed operating point leaves no vectors, so solved stays 0 and nothing is printed.
let solved = 0
op
let solved = length(v(vrefp))

* worst tap against its ideal level, in LSB of 125 mV
let worst = -1
let index = 1
foreach tap tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
  let error = abs(v($tap) - (0.65 + index * 0.125)) / 0.125
  if error > worst
    let worst = error
  end
  let index = index + 1
end

if solved > 0 & index = 16 & worst >= 0
  let current = -1e6 * i(vrefp)
  echo current_ua = $&current
  echo tap_error_lsb = $&worst
else
  echo the operating point failed
end
.endc
.end
