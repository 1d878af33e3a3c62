{#- Gate cell subcircuits, one macro a gate -#}
{%- from "devices.j2" import mos -%}

{% macro gate_inv(name, s) -%}
* {{ name }}: inverter
.subckt {{ name }} A Y VDDD VSSD
{{ mos("MN", "n", "Y", "A", "VSSD", "VSSD", s.n) -}}
{{ mos("MP", "p", "Y", "A", "VDDD", "VDDD", s.p) -}}
.ends {{ name }}
{%- endmacro %}

{% macro gate_nand2(name, s) -%}
* {{ name }}: two-input NAND, A next to the output
.subckt {{ name }} A B Y VDDD VSSD
{{ mos("MNA", "n", "Y", "A", "stack", "VSSD", s.n) -}}
{{ mos("MNB", "n", "stack", "B", "VSSD", "VSSD", s.n) -}}
{{ mos("MPA", "p", "Y", "A", "VDDD", "VDDD", s.p) -}}
{{ mos("MPB", "p", "Y", "B", "VDDD", "VDDD", s.p) -}}
.ends {{ name }}
{%- endmacro %}

{% macro gate_nor2(name, s) -%}
* {{ name }}: two-input NOR, A next to the output
.subckt {{ name }} A B Y VDDD VSSD
{{ mos("MNA", "n", "Y", "A", "VSSD", "VSSD", s.n) -}}
{{ mos("MNB", "n", "Y", "B", "VSSD", "VSSD", s.n) -}}
{{ mos("MPA", "p", "Y", "A", "stack", "VDDD", s.p) -}}
{{ mos("MPB", "p", "stack", "B", "VDDD", "VDDD", s.p) -}}
.ends {{ name }}
{%- endmacro %}

{% macro gate_nor4(name, s) -%}
* {{ name }}: four-input NOR, A next to the output
.subckt {{ name }} A B C D Y VDDD VSSD
{{ mos("MNA", "n", "Y", "A", "VSSD", "VSSD", s.n) -}}
{{ mos("MNB", "n", "Y", "B", "VSSD", "VSSD", s.n) -}}
{{ mos("MNC", "n", "Y", "C", "VSSD", "VSSD", s.n) -}}
{{ mos("MND", "n", "Y", "D", "VSSD", "VSSD", s.n) -}}
{{ mos("MPA", "p", "Y", "A", "stack_a", "VDDD", s.p) -}}
{{ mos("MPB", "p", "stack_a", "B", "stack_b", "VDDD", s.p) -}}
{{ mos("MPC", "p", "stack_b", "C", "stack_c", "VDDD", s.p) -}}
{{ mos("MPD", "p", "stack_c", "D", "VDDD", "VDDD", s.p) -}}
.ends {{ name }}
{%- endmacro %}

{% macro gate_xor2(name, s) -%}
* {{ name }}: exclusive OR, Y low through A and B in series or through their complements in series
.subckt {{ name }} A B Y VDDD VSSD
* input inverters
{{ mos("MNIA", "n", "AN", "A", "VSSD", "VSSD", s.n) -}}
{{ mos("MPIA", "p", "AN", "A", "VDDD", "VDDD", s.p) -}}
{{ mos("MNIB", "n", "BN", "B", "VSSD", "VSSD", s.n) -}}
{{ mos("MPIB", "p", "BN", "B", "VDDD", "VDDD", s.p) -}}
* pull-down, A B or AN BN
{{ mos("MNA", "n", "Y", "A", "stack_n1", "VSSD", s.n) -}}
{{ mos("MNB", "n", "stack_n1", "B", "VSSD", "VSSD", s.n) -}}
{{ mos("MNAN", "n", "Y", "AN", "stack_n2", "VSSD", s.n) -}}
{{ mos("MNBN", "n", "stack_n2", "BN", "VSSD", "VSSD", s.n) -}}
* pull-up, (A' or B') and (A or B)
{{ mos("MPA", "p", "stack_p", "A", "VDDD", "VDDD", s.p) -}}
{{ mos("MPB", "p", "stack_p", "B", "VDDD", "VDDD", s.p) -}}
{{ mos("MPAN", "p", "Y", "AN", "stack_p", "VDDD", s.p) -}}
{{ mos("MPBN", "p", "Y", "BN", "stack_p", "VDDD", s.p) -}}
.ends {{ name }}
{%- endmacro %}

{% macro gate_maj3(name, s) -%}
* {{ name }}: majority of three, a mirror carry stage and an inverter
.subckt {{ name }} A B C Y VDDD VSSD
* pull-down, A and B, or C and either
{{ mos("MNA1", "n", "YN", "A", "stack_n1", "VSSD", s.n) -}}
{{ mos("MNB1", "n", "stack_n1", "B", "VSSD", "VSSD", s.n) -}}
{{ mos("MNC", "n", "YN", "C", "stack_n2", "VSSD", s.n) -}}
{{ mos("MNA2", "n", "stack_n2", "A", "VSSD", "VSSD", s.n) -}}
{{ mos("MNB2", "n", "stack_n2", "B", "VSSD", "VSSD", s.n) -}}
* pull-up, the mirror image
{{ mos("MPA1", "p", "YN", "A", "stack_p1", "VDDD", s.p) -}}
{{ mos("MPB1", "p", "stack_p1", "B", "VDDD", "VDDD", s.p) -}}
{{ mos("MPC", "p", "YN", "C", "stack_p2", "VDDD", s.p) -}}
{{ mos("MPA2", "p", "stack_p2", "A", "VDDD", "VDDD", s.p) -}}
{{ mos("MPB2", "p", "stack_p2", "B", "VDDD", "VDDD", s.p) -}}
* output inverter
{{ mos("MNY", "n", "Y", "YN", "VSSD", "VSSD", s.n) -}}
{{ mos("MPY", "p", "Y", "YN", "VDDD", "VDDD", s.p) -}}
.ends {{ name }}
{%- endmacro %}

{% macro gate_outbuf(name, s) -%}
* {{ name }}: output buffer, two inverters
.subckt {{ name }} A Y VDDD VSSD
{{ mos("MN1", "n", "YN", "A", "VSSD", "VSSD", s.first.n) -}}
{{ mos("MP1", "p", "YN", "A", "VDDD", "VDDD", s.first.p) -}}
{{ mos("MN2", "n", "Y", "YN", "VSSD", "VSSD", s.second.n) -}}
{{ mos("MP2", "p", "Y", "YN", "VDDD", "VDDD", s.second.p) -}}
.ends {{ name }}
{%- endmacro %}

{% macro gate(kind, name, s) -%}
{% if kind == "gate_inv" %}{{ gate_inv(name, s) }}
{%- elif kind == "gate_nand2" %}{{ gate_nand2(name, s) }}
{%- elif kind == "gate_nor2" %}{{ gate_nor2(name, s) }}
{%- elif kind == "gate_nor4" %}{{ gate_nor4(name, s) }}
{%- elif kind == "gate_xor2" %}{{ gate_xor2(name, s) }}
{%- elif kind == "gate_maj3" %}{{ gate_maj3(name, s) }}
{%- elif kind == "gate_outbuf" %}{{ gate_outbuf(name, s) }}
{%- endif %}
{%- endmacro %}
