{%- from "gates.j2" import gate -%}
{%- set kinds = ["gate_maj3", "gate_xor2", "gate_nor4", "gate_nand2", "gate_outbuf"] -%}
{%- for kind in kinds %}
{{ gate(kind, kind, sizes[kind]) }}
{% endfor %}
* {{ name }}: bubble correction, one-hot row and encoder from T1-T15 to D0-D3
.subckt {{ name }} {% for k in range(1, 16) %}T{{ k }} {% endfor %}D0 D1 D2 D3 VDDD VSSD
{%- macro t(k) %}{{ "VDDD" if k == 0 else "VSSD" if k == 16 else "T" ~ k }}{% endmacro %}
* majority of three neighbours, T0 high and T16 low
{%- for k in range(1, 16) %}
XMAJ{{ k }} {{ t(k - 1) }} {{ t(k) }} {{ t(k + 1) }} C{{ k }} VDDD VSSD gate_maj3
{%- endfor %}
* one-hot row, C16 low
{%- for k in range(1, 16) %}
XXOR{{ k }} C{{ k }} {{ "C" ~ (k + 1) if k < 15 else "VSSD" }} H{{ k }} VDDD VSSD gate_xor2
{%- endfor %}
* encoder, each bit the OR of the eight H whose index has it set
{%- for bit in range(4) %}
{%- set ones = [] %}{% for k in range(1, 16) %}{% if (k // 2 ** bit) % 2 %}{% set _ = ones.append(k) %}{% endif %}{% endfor %}
XNOR{{ bit }}A {% for k in ones[:4] %}H{{ k }} {% endfor %}G{{ bit }}A VDDD VSSD gate_nor4
XNOR{{ bit }}B {% for k in ones[4:] %}H{{ k }} {% endfor %}G{{ bit }}B VDDD VSSD gate_nor4
XNAND{{ bit }} G{{ bit }}A G{{ bit }}B E{{ bit }} VDDD VSSD gate_nand2
XBUF{{ bit }} E{{ bit }} D{{ bit }} VDDD VSSD gate_outbuf
{%- endfor %}
.ends {{ name }}
