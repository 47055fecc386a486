* EVAS bench: ECCII driven as in a filter: AC voltage on Y, X loaded by rload to VCM, Z held at VCM.
* iz/(vy/rload) gives the in-circuit current gain (X swinging) and its excess delay at f0.
* corner {{ corner.name }}: {{ corner.mos }} {{ corner.res }} {{ corner.cap }} {{ corner.vdd }} V {{ corner.temp }} C
{{ corner_libs }}
.param vdd={{ corner.vdd }} ia={{ ia }} ib={{ ia }} vcm={{ vcm }}
{% include 'eccii/eccii.subckt.j2' %}
VCM cm 0 {vcm}
{% for pol in ['p', 'n'] %}
VDD{{ pol }} vdd{{ pol }} 0 {vdd}
IA{{ pol }} ia{{ pol }} 0 {ia}
IB{{ pol }} vdd{{ pol }} ib{{ pol }} {ib}
VY{{ pol }} y{{ pol }} 0 dc {vcm} ac 1
RL{{ pol }} x{{ pol }} cm {{ rload }}
VZ{{ pol }} z{{ pol }} 0 {vcm}
X{{ pol }} y{{ pol }} x{{ pol }} z{{ pol }} ia{{ pol }} ib{{ pol }} vdd{{ pol }} 0 eccii_{{ pol }}
{% endfor %}
