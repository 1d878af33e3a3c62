{%- from "gates.j2" import gate -%}
{{ gate("gate_nor4", name, sizes.gate_nor4) }}
