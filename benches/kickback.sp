* kickback bench: ladder taps with VIN toggling across full scale

* VIN stands at VREFN at the first rising edge, where the taps' rest levels
* are read, and then alternates between VREFP and VREFN for eight edges, so
* every comparator flips at every edge. lyncor/analysis/kickback_bench.py
* reads the waveforms.
.param vrefp=2.65 vrefn=0.65 rsource=1k cload=50f delay=5n edge=1n
.param period={1 / fclk} cycles=8
.param tstop={delay + cycles * period + period / 2}
.csparam tstop={tstop}

* VIN moves inside the precharge only, from 5 ns after the falling edge to
* 1.5 ns before the rising one, with 1 ns ramps.
.param ramp=1n siemens=0.1
.param fast_on={delay + period / 2 + 5n} fast_off={delay + period - 1.5n}

* The script that runs this deck writes the configuration's trtol over the
* next line (doc/adc_top.md, Stops of the conversion benches). The step is
* held to 0.5 ns because with 2 ns the rc view stopped at ss_cold with
* timestep too small 13 ns after an edge.
.options trtol=1

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}

* clock
VCLK clk 0 PULSE(0 {vdd} {delay} {edge} {edge} {0.5 / fclk - edge} {1 / fclk})

* input toggling through the source resistance
VSOURCE source 0 PULSE({vrefn} {vrefp} {fast_on} {ramp} {ramp} {period - ramp} {2 * period})
RSOURCE source vin {rsource}

* The bench's own 10 ohm path moves VIN to the source's new level within
* the precharge window, which 1 kOhm into the 30 pF reservoir cannot.
VFAST fast 0 PULSE(0 {siemens} {fast_on} {ramp} {ramp} {fast_off - fast_on - 2 * ramp} {period})
BFAST source vin I = v(fast) * (v(source) - v(vin))

XDUT vin vrefp vrefn clk d3 d2 d1 d0 vdda 0 vddd 0 flash_adc

* output loads
CD3 d3 0 {cload}
CD2 d2 0 {cload}
CD1 d1 0 {cload}
CD0 d0 0 {cload}

.save v(clk) v(vin) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5)
+ v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11)
+ v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.5n $&tstop 0 0.5n

* write what the run reached, which the script checks
wrdata kickback.txt v(clk) v(vin) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5)
+ v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11)
+ v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)
quit
.endc
.end
