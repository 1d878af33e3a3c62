* clock bench: clock_buffer driving the slice column

* The column is 15 sections of one tap pitch each, with the wcs wiring and
* the largest slice load of the three corners (ff_hot), both from
* python3 -m lyncor.studies.clock_load --corner tt --corner ff_hot --corner ss_cold
.param fclk=1e7 tedge=1n rsource=100
.param rwire=1.854 cwire=5.557f cslice=11.66f
.param ctap='cslice + cwire'

* supply and clock source
VDD vddd 0 {vdd}
VCLK source 0 PULSE(0 {vdd} 5n {tedge} {tedge} {0.5 / fclk - tedge} {1 / fclk})
RSOURCE source clk {rsource}

XDUT clk tap0 vddd 0 clock_buffer

* slice column
R1 tap0 tap1 {rwire}
C1 tap1 0 {ctap}
R2 tap1 tap2 {rwire}
C2 tap2 0 {ctap}
R3 tap2 tap3 {rwire}
C3 tap3 0 {ctap}
R4 tap3 tap4 {rwire}
C4 tap4 0 {ctap}
R5 tap4 tap5 {rwire}
C5 tap5 0 {ctap}
R6 tap5 tap6 {rwire}
C6 tap6 0 {ctap}
R7 tap6 tap7 {rwire}
C7 tap7 0 {ctap}
R8 tap7 tap8 {rwire}
C8 tap8 0 {ctap}
R9 tap8 tap9 {rwire}
C9 tap9 0 {ctap}
R10 tap9 tap10 {rwire}
C10 tap10 0 {ctap}
R11 tap10 tap11 {rwire}
C11 tap11 0 {ctap}
R12 tap11 tap12 {rwire}
C12 tap12 0 {ctap}
R13 tap12 tap13 {rwire}
C13 tap13 0 {ctap}
R14 tap13 tap14 {rwire}
C14 tap14 0 {ctap}
R15 tap14 tap15 {rwire}
C15 tap15 0 {ctap}

.control
set noaskquit

* Run two cycles and measure the second. Steps of 10 ps read the edges
* within 1 ps of 5 ps steps, while 50 ps steps read them up to 17 ps slow.
tran 10p 170n 0 10p

* A failed measure keeps its mark, so the checks below leave every figure out.
let supply = -1
let clk_rise = -1
let clk_fall = -1
let low = 1e3
let high = -1e3
let rise10 = -1
let rise50 = -1
let rise90 = -1
let fall90 = -1
let fall10 = -1
meas tran supply find v(vddd) at=100n
let level10 = 0.1 * supply
let level50 = 0.5 * supply
let level90 = 0.9 * supply
meas tran clk_rise when v(clk)=$&level50 rise=2
meas tran clk_fall when v(clk)=$&level50 fall=2

* far slice before each CLK edge, then its crossings after it
meas tran low find v(tap15) at=$&clk_rise
meas tran high find v(tap15) at=$&clk_fall
meas tran rise10 when v(tap15)=$&level10 rise=1 td=$&clk_rise
meas tran rise50 when v(tap15)=$&level50 rise=1 td=$&clk_rise
meas tran rise90 when v(tap15)=$&level90 rise=1 td=$&clk_rise
meas tran fall90 when v(tap15)=$&level90 fall=1 td=$&clk_fall
meas tran fall10 when v(tap15)=$&level10 fall=1 td=$&clk_fall

* An inverting chain or an edge that runs past the next CLK edge gives no figures.
let ready = supply gt 0.5 and clk_rise gt 0 and clk_fall gt clk_rise
let ready = ready and low gt -0.5 * supply and low lt level10 and high gt level90 and high lt 1.5 * supply
let ready = ready and rise10 gt clk_rise and rise50 ge rise10 and rise90 ge rise50 and rise90 lt clk_fall
let ready = ready and fall90 gt clk_fall and fall10 ge fall90
if ready
  let rise_ns = 1e9 * (rise90 - rise10)
  let fall_ns = 1e9 * (fall10 - fall90)
  let edge_ns = rise_ns
  if fall_ns > rise_ns
    let edge_ns = fall_ns
  end
  let delay_ns = 1e9 * (rise50 - clk_rise)
  echo rise_ns = $&rise_ns
  echo fall_ns = $&fall_ns
  echo edge_ns = $&edge_ns
  echo delay_ns = $&delay_ns
else
  echo the far slice's clock edges were not found
end
.endc
.end
