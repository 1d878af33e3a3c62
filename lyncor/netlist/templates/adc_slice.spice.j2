{%- from "devices.j2" import mos -%}
* {{ name }}: StrongARM comparator, skewed inverters, stacked S-R latch, output buffer
.subckt {{ name }} VIN VREF CLK T VDDD VSSD
{%- set c = sizes.comparator %}
* comparator
{{ mos("MTAIL", "n", "tail", "CLK", "VSSD", "VSSD", c.tail) -}}
{{ mos("MINV", "n", "drain_vin", "VIN", "tail", "VSSD", c.input) -}}
{{ mos("MINR", "n", "drain_ref", "VREF", "tail", "VSSD", c.input) -}}
{{ mos("MXNV", "n", "out_vin", "out_ref", "drain_vin", "VSSD", c.cross_n) -}}
{{ mos("MXNR", "n", "out_ref", "out_vin", "drain_ref", "VSSD", c.cross_n) -}}
{{ mos("MXPV", "p", "out_vin", "out_ref", "VDDD", "VDDD", c.cross_p) -}}
{{ mos("MXPR", "p", "out_ref", "out_vin", "VDDD", "VDDD", c.cross_p) -}}
{{ mos("MPOV", "p", "out_vin", "CLK", "VDDD", "VDDD", c.precharge) -}}
{{ mos("MPOR", "p", "out_ref", "CLK", "VDDD", "VDDD", c.precharge) -}}
{{ mos("MPDV", "p", "drain_vin", "CLK", "VDDD", "VDDD", c.precharge) -}}
{{ mos("MPDR", "p", "drain_ref", "CLK", "VDDD", "VDDD", c.precharge) -}}
* skewed inverters, set and reset
{{ mos("MSN", "n", "S", "out_vin", "VSSD", "VSSD", sizes.skewed_inverter.n) -}}
{{ mos("MSP", "p", "S", "out_vin", "VDDD", "VDDD", sizes.skewed_inverter.p) -}}
{{ mos("MRN", "n", "R", "out_ref", "VSSD", "VSSD", sizes.skewed_inverter.n) -}}
{{ mos("MRP", "p", "R", "out_ref", "VDDD", "VDDD", sizes.skewed_inverter.p) -}}
{% block latch %}
* stacked S-R latch
{{ mos("MLQ1", "n", "Q", "S", "stack_q", "VSSD", sizes.latch.n) -}}
{{ mos("MLQ2", "n", "stack_q", "S", "VSSD", "VSSD", sizes.latch.n) -}}
{{ mos("MLB1", "n", "QB", "R", "stack_qb", "VSSD", sizes.latch.n) -}}
{{ mos("MLB2", "n", "stack_qb", "R", "VSSD", "VSSD", sizes.latch.n) -}}
{{ mos("MLPQ", "p", "Q", "QB", "VDDD", "VDDD", sizes.latch.p) -}}
{{ mos("MLPB", "p", "QB", "Q", "VDDD", "VDDD", sizes.latch.p) -}}
{% endblock %}
* output buffer, T follows QB
{{ mos("MBN1", "n", "TB", "QB", "VSSD", "VSSD", sizes.buffer.n) -}}
{{ mos("MBP1", "p", "TB", "QB", "VDDD", "VDDD", sizes.buffer.p) -}}
{{ mos("MBN2", "n", "T", "TB", "VSSD", "VSSD", sizes.buffer.n) -}}
{{ mos("MBP2", "p", "T", "TB", "VDDD", "VDDD", sizes.buffer.p) -}}
.ends {{ name }}
