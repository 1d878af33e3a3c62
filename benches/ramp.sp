* ramp bench: VIN ramps through 1 kOhm at 10 MS/s, per_code samples a code

* lyncor/analysis/ramp.py writes the configuration's per_code, vlow and vhigh
* over this line and includes the header (supply, fclk) and netlist above it.
.param per_code=4 vlow=0.70 vhigh=2.60
.param vrefp=2.65 vrefn=0.65 rsource=1k cload=50f delay=5n edge=1n
.param lsb={(vrefp - vrefn) / 16} step={lsb / per_code}
.param samples={floor((vhigh - vlow) / step + 0.5)}
.param period={1 / fclk}

* Conversion 0 only sets the latches. Conversion n samples the source at
* vlow + (n - 1/2) step at the 50 % point of its rising CLK, so that no
* sample of the release ramp lands on an ideal transition.
.param tsample={delay + edge / 2} tstop={delay + (samples + 1) * period}
.param vstart={vlow - (tsample * fclk + 0.5) * step}
.param vstop={vlow + ((tstop - tsample) * fclk - 0.5) * step}
.csparam period={period}
.csparam tsample={tsample}
.csparam tstop={tstop}
.csparam samples={samples}
.csparam supply={vdd}
.csparam vlow={vlow}
.csparam step={step}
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
VCLK clk 0 PULSE(0 {vdd} {delay} {edge} {edge} {period / 2 - edge} {period})

* input ramp through the source resistance
VSOURCE source 0 PWL(0 {vstart} {tstop} {vstop})
RSOURCE source vin {rsource}

XDUT vin vrefp vrefn clk d3 d2 d1 d0 vdda 0 vddd 0 flash_adc

* output loads
CD3 d3 0 {cload}
CD2 d2 0 {cload}
CD1 d1 0 {cload}
CD0 d0 0 {cload}

.save v(vin) v(clk) v(d3) v(d2) v(d1) v(d0)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.5n $&tstop 0 2n
wrdata ramp.txt v(clk) v(vin) v(d3) v(d2) v(d1) v(d0)

* A transient that stopped early writes no codes.
let reached = time[length(time) - 1]
if reached < tstop - 1p
  echo ramp: the transient stopped at $&reached s
  quit
end
let half = supply / 2

* each code 1 ns before the next rising edge, with the sampled source and VIN
echo conversion source vin code > codes.txt
let index = 0
let first = -1
while index <= samples
  let moment = tsample + index * period
  let before = mean(time lt moment) * length(time) - 1
  let weight = (moment - time[before]) / (time[before + 1] - time[before])
  let level = v(vin)[before] + weight * (v(vin)[before + 1] - v(vin)[before])
  let source = vlow + (index - 0.5) * step
  let moment = tsample + (index + 1) * period - 1n
  let before = mean(time lt moment) * length(time) - 1
  let code = 8 * (v(d3)[before] gt half) + 4 * (v(d2)[before] gt half)
  let code = code + 2 * (v(d1)[before] gt half) + (v(d0)[before] gt half)
  echo $&index $&source $&level $&code >> codes.txt
  if first < 0
    if index > 0
      if code ge 8
        let first = index
      end
    end
  end
  let index = index + 1
end

* t_valid of the first conversion to reach code 8, by ngspice's measure:
* the last crossing of VDD/2 by any D bit that crosses inside the window
if first > 0
  let start = tsample + first * period
  let finish = start + period
  let inside = (time ge start) * (time lt finish)
  let last = 0
  foreach bit d3 d2 d1 d0
    let wave = v($bit)
    let high = vecmax(wave * inside)
    let low = vecmin(wave * inside + 10 * supply * (1 - inside))
    if high gt half
      if low lt half
        meas tran crossed when v($bit)=$&half cross=last from=$&start to=$&finish
        if crossed gt last
          let last = crossed
        end
      end
    end
  end
  echo $&first $&start $&last > measured.txt
end
quit
.endc
.end
