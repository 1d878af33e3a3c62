{%- from "devices.j2" import mos -%}
{%- set stages = sizes.clock_buffer.stage -%}
* {{ name }}: inverter chain from CLK to the slices' clock
.subckt {{ name }} CLK SLICE_CLK VDDD VSSD
{%- for stage in stages %}
{%- set input = "CLK" if loop.first else "stage" ~ (loop.index - 1) %}
{%- set output = "SLICE_CLK" if loop.last else "stage" ~ loop.index %}
* stage {{ loop.index }}
{{ mos("MN" ~ loop.index, "n", output, input, "VSSD", "VSSD", stage.n) -}}
{{ mos("MP" ~ loop.index, "p", output, input, "VDDD", "VDDD", stage.p) -}}
{%- endfor %}
.ends {{ name }}
