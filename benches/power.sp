* power bench: supply current and energy over 16 conversions at 10 MS/s

* VIN ramps one code a conversion, so that counted conversion k samples the
* code centre 0.7125 V + k LSB at the 50 % point of its rising CLK.
* Conversion 0 only sets the latches and is not counted.
.param vrefp=2.65 vrefn=0.65 rsource=1k creservoir=30p cload=50f delay=5n edge=1n
.param lsb={(vrefp - vrefn) / 16} period={1 / fclk} conversions=16
.param tsample={delay + edge / 2 + period}
.param tstart={delay + period} tstop={tstart + conversions * period}

* The 30 pF reservoir behind 1 kOhm lags the source by R C times the slope
* (37.5 mV at 10 MS/s), so the source runs that much above the centres.
.param slope={lsb * fclk} lag={rsource * creservoir * slope}
.param vcentre={vrefn + lsb / 2 + lag}
.param vstart={vcentre - slope * tsample} vstop={vcentre + slope * (tstop - tsample)}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam conversions={conversions}
.csparam supply={vdd}
.csparam reference={vrefp}
.csparam period={period}
.csparam tsample={tsample}
.csparam vrefn={vrefn}
.csparam lsb={lsb}

* The script that runs this deck writes the configuration's trtol over the
* next line (doc/adc_top.md, Stops of the conversion benches).
.options trtol=1

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}

* clock
VCLK clk 0 PULSE(0 {vdd} {delay} {edge} {edge} {0.5 / fclk - edge} {1 / fclk})

* input ramp through the source resistance
VSOURCE source 0 PWL(0 {vstart} {tstop} {vstop})
RSOURCE source vin {rsource}

XDUT vin vrefp vrefn clk d3 d2 d1 d0 vdda 0 vddd 0 flash_adc

* output loads
CD3 d3 0 {cload}
CD2 d2 0 {cload}
CD1 d1 0 {cload}
CD0 d0 0 {cload}

.save i(vdda) i(vddd) i(vrefp) v(vin) v(d3) v(d2) v(d1) v(d0)

.control
set noaskquit
tran 0.5n $&tstop 0 2n

* A transient that stopped early prints no figure.
let reached = time[length(time) - 1]
if reached < tstop - 1p
  echo power: the transient stopped at $&reached s
  quit
end

* mean of each source's current over the counted conversions
meas tran mean_vdda avg i(vdda) from=$&tstart to=$&tstop
meas tran mean_vddd avg i(vddd) from=$&tstart to=$&tstop
meas tran mean_vrefp avg i(vrefp) from=$&tstart to=$&tstop

* turn into current delivered, in uA
let vdda_ua = -1e6 * mean_vdda
let vddd_ua = -1e6 * mean_vddd
let vrefp_ua = -1e6 * mean_vrefp
let idd_ua = vdda_ua + vddd_ua + vrefp_ua

* energy a conversion, in pJ
let power_uw = supply * (vdda_ua + vddd_ua) + reference * vrefp_ua
let energy_pj = power_uw * 1e6 * (tstop - tstart) / conversions

echo idd_ua = $&idd_ua
echo energy_pj = $&energy_pj
echo vdda_ua = $&vdda_ua
echo vddd_ua = $&vddd_ua
echo vrefp_ua = $&vrefp_ua

* check that VIN and the D bits were saved
* A let of a wave that was not saved fails but does not stop the script, so
* points keeps its 0 and the code figure is left out.
let unsaved = 0
foreach node vin d3 d2 d1 d0
  let points = 0
  let points = length(v($node))
  if points < length(time)
    echo power: v($node) is not in the saved waves
    let unsaved = unsaved + 1
  end
end
if unsaved > 0
  quit
end

* Each counted conversion's code is read 1 ns before the next rising edge
* and compared with the ideal code of VIN at its own rising edge, so that a
* code still settling at the next edge counts as an error.
let half = supply / 2
let code_errors = 0
let k = 0
while k < conversions
  * interpolate VIN at the conversion's rising edge
  let moment = tsample + k * period
  let before = mean(time lt moment) * length(time) - 1
  let weight = (moment - time[before]) / (time[before + 1] - time[before])
  let level = v(vin)[before] + weight * (v(vin)[before + 1] - v(vin)[before])
  let ideal = floor((level - vrefn) / lsb)
  if ideal < 0
    let ideal = 0
  end
  if ideal > 15
    let ideal = 15
  end

  * read D3 to D0 at the read point, D3 first
  let moment = moment + period - 1n
  let before = mean(time lt moment) * length(time) - 1
  let weight = (moment - time[before]) / (time[before + 1] - time[before])
  let code = 0
  foreach bit d3 d2 d1 d0
    let wave = v($bit)
    let bit_level = wave[before] + weight * (wave[before + 1] - wave[before])
    let code = 2 * code + (bit_level gt half)
  end

  if code ne ideal
    echo power: conversion $&k vin $&level reads $&code ideal $&ideal
    let code_errors = code_errors + 1
  end
  let k = k + 1
end
echo code_errors = $&code_errors
quit
.endc
.end
