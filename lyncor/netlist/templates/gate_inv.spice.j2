{%- from "gates.j2" import gate -%}
{{ gate("gate_inv", name, sizes.gate_inv) }}
