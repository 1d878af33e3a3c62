* flash_adc stand-in of ideal elements for the bench tests

* The ladder is 16 resistors of 1.25 kOhm, so VREFP draws 2.0 V / 20 kOhm =
* 100 uA. A 258 fF clock load is charged from VDDD at every rising CLK edge
* and emptied into VSSD at every falling one, C V f from VDDD. VIN is held at
* the rising edge by two switched capacitors, and each D bit follows the
* quantised level through its own RC: 5, 10, 15 and 20 ns for D0 to D3.
.subckt flash_adc VIN VREFP VREFN CLK D3 D2 D1 D0 VDDA VSSA VDDD VSSD
.param half=1.65 lsb=0.125 level0=0.65

* ladder
R1 VREFN t1 1.25k
R2 t1 t2 1.25k
R3 t2 t3 1.25k
R4 t3 t4 1.25k
R5 t4 t5 1.25k
R6 t5 t6 1.25k
R7 t6 t7 1.25k
R8 t7 t8 1.25k
R9 t8 t9 1.25k
R10 t9 t10 1.25k
R11 t10 t11 1.25k
R12 t11 t12 1.25k
R13 t12 t13 1.25k
R14 t13 t14 1.25k
R15 t14 t15 1.25k
R16 t15 VREFP 1.25k

* clock load
SCHARGE VDDD clkload CLK VSSD swon
SEMPTY clkload VSSD VSSD CLK swlow
CCLOCK clkload VSSD 258f

* sample at the rising edge: track while CLK is low, pass on while it is high
STRACK VIN first VSSD CLK swlow
CFIRST first VSSD 10f
BFOLLOW follow VSSD V = v(first, VSSD)
SPASS follow second CLK VSSD swon
CSECOND second VSSD 10f

* quantiser, codes 0 to 15, and each bit through its RC
BCODE code VSSD V = min(15, max(0, floor((v(second, VSSD) - level0) / lsb)))
BBIT0 bit0 VSSD V = 2 * half * (v(code) - 2 * floor(v(code) / 2))
BBIT1 bit1 VSSD V = 2 * half * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
BBIT2 bit2 VSSD V = 2 * half * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
BBIT3 bit3 VSSD V = 2 * half * floor(v(code) / 8)
RBIT0 bit0 D0 5k
CBIT0 D0 VSSD 1p
RBIT1 bit1 D1 10k
CBIT1 D1 VSSD 1p
RBIT2 bit2 D2 15k
CBIT2 D2 VSSD 1p
RBIT3 bit3 D3 20k
CBIT3 D3 VSSD 1p

.model swon SW(VT=1.65 VH=0.01 RON=1 ROFF=1e12)
* on while CLK is low, with CLK as the negative control node
.model swlow SW(VT=-1.65 VH=0.01 RON=1 ROFF=1e12)
.ends
