{#- MOS instance, repeated once for each finger -#}
{% macro mos(name, kind, drain, gate, source, bulk, size) -%}
{% for finger in range(size.fingers) -%}
X{{ name }}{% if size.fingers > 1 %}_{{ finger }}{% endif %} {{ drain }} {{ gate }} {{ source }} {{ bulk }} sg13_hv_{{ kind }}mos w={{ "%.3f"|format(size.w / size.fingers) }}u l={{ "%.3f"|format(size.l) }}u ng=1
{% endfor -%}
{%- endmacro %}
