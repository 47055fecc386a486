* EVAS bench: ECCII THD of iz for a sine ix of amplitude {{ amp_frac }}*IA at {{ fsig }} Hz
* corner {{ corner.name }}: {{ corner.mos }} {{ corner.res }} {{ corner.cap }} {{ corner.vdd }} V {{ corner.temp }} C
{{ corner_libs }}
.param vdd={{ corner.vdd }} ia={{ ia }} ib={{ ia }} vcm={{ vcm }} amp={{ amp_frac * ia }}
{% include 'eccii/eccii.subckt.j2' %}
{% for pol in ['p', 'n'] %}
VDD{{ pol }} vdd{{ pol }} 0 {vdd}
IA{{ pol }} ia{{ pol }} 0 {ia}
IB{{ pol }} vdd{{ pol }} ib{{ pol }} {ib}
VY{{ pol }} y{{ pol }} 0 {vcm}
IX{{ pol }} 0 x{{ pol }} dc 0 sin(0 {amp} {{ fsig }})
VZ{{ pol }} z{{ pol }} 0 {vcm}
X{{ pol }} y{{ pol }} x{{ pol }} z{{ pol }} ia{{ pol }} ib{{ pol }} vdd{{ pol }} 0 eccii_{{ pol }}
{% endfor %}
