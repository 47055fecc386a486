* EVAS bench: ECCII DC (gain iz/ix at k = IB/IA, mirror n, Y->X gain/offset, Rx, Rz, supply)
* corner {{ corner.name }}: {{ corner.mos }} {{ corner.res }} {{ corner.cap }} {{ corner.vdd }} V {{ corner.temp }} C
{{ corner_libs }}
.param vdd={{ corner.vdd }} ia={{ ia }} ib={{ ia }} ix=0 vy={{ vcm }} vz={{ vcm }}
{% include 'eccii/eccii.subckt.j2' %}
{% for pol in ['p', 'n'] %}
* ---- ECCII{{ '+' if pol == 'p' else '-' }} under test (own supply source: per-conveyor current)
VDD{{ pol }} vdd{{ pol }} 0 {vdd}
IA{{ pol }} ia{{ pol }} 0 {ia}
IB{{ pol }} vdd{{ pol }} ib{{ pol }} {ib}
VY{{ pol }} y{{ pol }} 0 {vy}
IX{{ pol }} 0 x{{ pol }} {ix}
VZ{{ pol }} z{{ pol }} 0 {vz}
X{{ pol }} y{{ pol }} x{{ pol }} z{{ pol }} ia{{ pol }} ib{{ pol }} vdd{{ pol }} 0 eccii_{{ pol }}
{% endfor %}
