{%- from "gates.j2" import gate -%}
{{ gate("gate_xor2", name, sizes.gate_xor2) }}
