{%- set size = sizes[name] -%}
* {{ name }}: cap_cmim reservoir from VIN to VSSA, {{ size.units }} units
.subckt {{ name }} VIN VSSA
{%- for unit in range(size.units) %}
XC{{ unit }} VIN VSSA cap_cmim w={{ "%.3f"|format(size.w) }}u l={{ "%.3f"|format(size.l) }}u
{%- endfor %}
.ends {{ name }}
