* gates bench: truth tables of the seven gate cells

* The inputs count up in binary, A the fastest, one vector every hold
* time. Each gate takes the first of A, B, C and D that it has, so the 16
* vectors give every gate its whole table.
.param hold=20n edge=0.3n

* supply
VDD vddd 0 {vdd}

* counting inputs
VA a 0 PULSE(0 {vdd} {hold} {edge} {edge} {hold - edge} {2 * hold})
VB b 0 PULSE(0 {vdd} {2 * hold} {edge} {edge} {2 * hold - edge} {4 * hold})
VC c 0 PULSE(0 {vdd} {4 * hold} {edge} {edge} {4 * hold - edge} {8 * hold})
VD d 0 PULSE(0 {vdd} {8 * hold} {edge} {edge} {8 * hold - edge} {16 * hold})

* gates under test
XINV a y_inv vddd 0 gate_inv
XNAND2 a b y_nand2 vddd 0 gate_nand2
XNOR2 a b y_nor2 vddd 0 gate_nor2
XXOR2 a b y_xor2 vddd 0 gate_xor2
XMAJ3 a b c y_maj3 vddd 0 gate_maj3
XNOR4 a b c d y_nor4 vddd 0 gate_nor4
XOUTBUF a y_outbuf vddd 0 gate_outbuf

* output loads
CINV y_inv 0 5f
CNAND2 y_nand2 0 5f
CNOR2 y_nor2 0 5f
CXOR2 y_xor2 0 5f
CMAJ3 y_maj3 0 5f
CNOR4 y_nor4 0 5f
COUTBUF y_outbuf 0 5f

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.05n 320n
wrdata gates.txt v(a) v(b) v(c) v(d) v(y_inv) v(y_nand2) v(y_nor2) v(y_xor2) v(y_maj3) v(y_nor4) v(y_outbuf)
.endc
.end
