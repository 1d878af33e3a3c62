{%- set last = sizes.segments -%}
{%- set w = "%.3f"|format(sizes.segment.w) -%}
{%- set l = "%.3f"|format(sizes.segment.l) -%}
{%- macro node(index) -%}
{% if index == 0 %}VREFN{% elif index == last %}VREFP{% else %}TAP{{ index }}{% endif %}
{%- endmacro -%}
* {{ name }}: rppd reference ladder with a dummy segment at each end
.subckt {{ name }} VREFN{% for index in range(1, last) %} TAP{{ index }}{% endfor %} VREFP VSSA
XRDUMMY0 VREFN VREFN VSSA rppd w={{ w }}u l={{ l }}u b=0
{%- for index in range(1, last + 1) %}
XR{{ index }} {{ node(index - 1) }} {{ node(index) }} VSSA rppd w={{ w }}u l={{ l }}u b=0
{%- endfor %}
XRDUMMY1 VREFP VREFP VSSA rppd w={{ w }}u l={{ l }}u b=0
.ends {{ name }}
