{%- from "gates.j2" import gate -%}
{{ gate("gate_nor2", name, sizes.gate_nor2) }}
