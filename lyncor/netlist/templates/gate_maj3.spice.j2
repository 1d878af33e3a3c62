{%- from "gates.j2" import gate -%}
{{ gate("gate_maj3", name, sizes.gate_maj3) }}
