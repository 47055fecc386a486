* EVAS bench: ECCII AC current gain iz/ix (-3 dB bandwidth); X loaded by rload to VCM
* corner {{ corner.name }}: {{ corner.mos }} {{ corner.res }} {{ corner.cap }} {{ corner.vdd }} V {{ corner.temp }} C
{{ corner_libs }}
.param vdd={{ corner.vdd }} ia={{ ia }} ib={{ ia }} vcm={{ vcm }}
{% include 'eccii/eccii.subckt.j2' %}
VCM cm 0 {vcm}
{% for pol in ['p', 'n'] %}
VDD{{ pol }} vdd{{ pol }} 0 {vdd}
IA{{ pol }} ia{{ pol }} 0 {ia}
IB{{ pol }} vdd{{ pol }} ib{{ pol }} {ib}
VY{{ pol }} y{{ pol }} 0 {vcm}
IX{{ pol }} 0 x{{ pol }} dc 0 ac 1
RL{{ pol }} x{{ pol }} cm {{ rload }}
VZ{{ pol }} z{{ pol }} 0 {vcm}
X{{ pol }} y{{ pol }} x{{ pol }} z{{ pol }} ia{{ pol }} ib{{ pol }} vdd{{ pol }} 0 eccii_{{ pol }}
{% endfor %}
