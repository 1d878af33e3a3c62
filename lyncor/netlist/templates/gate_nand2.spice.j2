{%- from "gates.j2" import gate -%}
{{ gate("gate_nand2", name, sizes.gate_nand2) }}
