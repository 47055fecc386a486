* EVAS bench: the kit's rppd and cap_cmim alone at corner {{ corner.name }} (R and C as the section sees them)
{{ corner_libs }}
.param vdd={{ corner.vdd }}
{% for n, g in elements.items() %}
.param {{ n }}_l={{ g.l }}
{% endfor %}
{% for n, g in elements.items() %}
{% if n.startswith("R") %}
V{{ n }} a{{ n }} 0 dc 0.1 ac 1
X{{ n }} a{{ n }} 0 0 rppd w={{ g.w }} l={ {{- n }}_l} b=0
{% else %}
V{{ n }} a{{ n }} 0 dc 0.6 ac 1
X{{ n }} a{{ n }} 0 cap_cmim w={{ g.w }} l={ {{- n }}_l}
{% endif %}
{% endfor %}
