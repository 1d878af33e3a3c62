* ramp_short bench: eight conversions through codes 6 to 9

* VIN lags the source by about 13 mV at tt (1 kOhm, the 30 pF reservoir and
* the comparators' charge), so the source runs that much above the sample
* points. The first edge only sets the latches and is not counted.
.param fclk=1e7 delay=5n edge=1n
.param vrefp=2.65 vrefn=0.65 rsource=1k cload=50f
* samples every 62.5 mV from 1.4265625 V, two a code, 26 mV or more from a transition
.param vfirst=1.4265625 vstep=62.5m vlag=13m
.param tfirst='delay + edge / 2 + 1 / fclk' tstop='delay + 9 / fclk'
.csparam period='1 / fclk'
.csparam delay='delay'
.csparam edge='edge'
.csparam supply='vdd'
.csparam vrefn='vrefn'
.csparam lsb='(vrefp - vrefn) / 16'

* At the default trtol of 7 the trapezoidal rule takes steps of up to 0.3 ns
* across the clock edges. Some runs then stopped at an edge with "timestep
* too small": the PSP model's evaluation had returned NaN there, and every
* shorter step failed after it. trtol = 1 keeps the steps at the edges short.
* It costs about a third more time, and reltol keeps its default.
.options trtol=1

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}

* clock
VCLK clk 0 PULSE(0 {vdd} {delay} {edge} {edge} {0.5 / fclk - edge} {1 / fclk})

* input ramp through the source resistance
VSOURCE source 0 PWL(0 {vfirst + vlag - vstep * fclk * tfirst} {tstop} {vfirst + vlag + vstep * fclk * (tstop - tfirst)})
RSOURCE source vin {rsource}

XDUT vin vrefp vrefn clk d3 d2 d1 d0 vdda 0 vddd 0 flash_adc

* output loads
CD3 d3 0 {cload}
CD2 d2 0 {cload}
CD1 d1 0 {cload}
CD0 d0 0 {cload}

.control
set noaskquit
let stop = delay + 9 * period
tran 0.5n $&stop

* A transient that stopped early leaves every figure out.
let reached = time[length(time) - 1]
if reached < stop - 1p
  echo the transient stopped at $&reached s
else
  let half = supply / 2
  let errors = 0
  let index = 0
  while index < 8

    * VIN at the 50 % point of the sampling edge
    let moment = delay + edge / 2 + (index + 1) * period
    let before = mean(time lt moment) * length(time) - 1
    let weight = (moment - time[before]) / (time[before + 1] - time[before])
    let level = v(vin)[before] + weight * (v(vin)[before + 1] - v(vin)[before])

    * D[3:0] 1 ns before the next edge starts
    let moment = delay + (index + 2) * period - 1n
    let before = mean(time lt moment) * length(time) - 1
    let code = 8 * (v(d3)[before] gt half) + 4 * (v(d2)[before] gt half)
    let code = code + 2 * (v(d1)[before] gt half) + (v(d0)[before] gt half)

    * compare with the ideal code of the sampled VIN
    let ideal = floor((level - vrefn) / lsb)
    if ideal < 0
      let ideal = 0
    end
    if ideal > 15
      let ideal = 15
    end
    if code ne ideal
      let errors = errors + 1
    end

    echo code_$&index = $&code
    echo vin_$&index = $&level
    let index = index + 1
  end
  echo errors = $&errors
  echo conversions = 8
end

* Print the solver's statistics. The operating point took the total
* analysis time less the transient analysis time.
rusage all
.endc
.end
