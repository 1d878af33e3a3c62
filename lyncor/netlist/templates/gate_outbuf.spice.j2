{%- from "gates.j2" import gate -%}
{{ gate("gate_outbuf", name, sizes.gate_outbuf) }}
