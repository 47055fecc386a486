* EVAS pairs bench (issue 27): ECCII transients, second measurements of the AC and THD rows.
{% if mode == 'sine' %}
*   sine ix of {{ amp_frac }}*IA at {{ fsig }} Hz, Z held at VCM: ngspice `fourier` of iz (THD) and
*   the supply current averaged over the last period (vdd source, references included)
{% else %}
*   current step of {{ astep }} A into X at {{ tdel }} s ({{ trise }} s ramp), X loaded by {{ rload }} Ohm to VCM
*   (the AC bench's load): the -3 dB point of iz/ix from the step response's spectrum
{% endif %}
* ngspice writes data; evas/blocks/eccii_pairs.py measures.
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
{% if mode == 'sine' %}
IX{{ pol }} 0 x{{ pol }} dc 0 sin(0 {{ amp_frac * ia }} {{ fsig }})
{% else %}
IX{{ pol }} 0 x{{ pol }} dc 0 pulse(0 {{ astep }} {{ tdel }} {{ trise }} {{ trise }} 1 2)
RL{{ pol }} x{{ pol }} cm {{ rload }}
{% endif %}
VZ{{ pol }} z{{ pol }} 0 {vcm}
X{{ pol }} y{{ pol }} x{{ pol }} z{{ pol }} ia{{ pol }} ib{{ pol }} vdd{{ pol }} 0 eccii_{{ pol }}
{% endfor %}
