* offset by a slow ramp: second simulation for the bisection

* Same input networks as benches/offset.sp. VIN - VREF rises by
* 0.2 mV a cycle from -20 mV, and the first cycle that sets T gives
* the trip point.
.param vcm=1.65 fclk=1e7 start=-20m rate=2k
.param rsegment=1.25k tap='(vcm - 0.65) / 0.125'
.param rtap='rsegment * tap * (16 - tap) / 16' ctap=1.5p
.param rvin=15k cvin=2p
.options reltol=3e-5 noopiter gminsteps=0 srcsteps=0

* supply and clock
VDD vddd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 5n 0.3n 0.3n {0.5 / fclk - 0.3n} {1 / fclk})

* inputs
BSVIN source_vin 0 V = 'vcm + (start + rate * time) / 2'
RVIN source_vin vin {rvin}
CVIN vin 0 {cvin}
BSREF source_ref 0 V = 'vcm - (start + rate * time) / 2'
RREF source_ref vref {rtap}
CREF vref 0 {ctap}

XDUT vin vref clk t vddd 0 adc_slice

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.5n 10.005u
wrdata ramp.txt v(clk) v(t) v(source_vin) v(source_ref)
.endc
.end
