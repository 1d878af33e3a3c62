{%- from "gates.j2" import gate -%}
{%- set ports = {"gate_inv": ["A", "Y"], "gate_nand2": ["A", "B", "Y"], "gate_nor2": ["A", "B", "Y"],
                 "gate_nor4": ["A", "B", "C", "D", "Y"], "gate_xor2": ["A", "B", "Y"], "gate_maj3": ["A", "B", "C", "Y"],
                 "gate_outbuf": ["A", "Y"]} -%}
{%- for kind in ports %}
{{ gate(kind, kind, sizes[kind]) }}
{% endfor %}
* {{ name }}: every gate cell as drawn and mirrored, abutting in one row
.subckt {{ name }}{% for kind in ports %}{% set index = loop.index0 * 2 %}{% for copy in [index, index + 1] %}{% for port in ports[kind] %} {{ port }}{{ copy }}{% endfor %}{% endfor %}{% endfor %} VDDD VSSD
{%- for kind in ports %}
{%- set index = loop.index0 * 2 %}
{%- for copy in [index, index + 1] %}
X{{ copy }}{% for port in ports[kind] %} {{ port }}{{ copy }}{% endfor %} VDDD VSSD {{ kind }}
{%- endfor %}
{%- endfor %}
.ends {{ name }}
