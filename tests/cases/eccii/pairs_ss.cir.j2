* EVAS pairs bench (issue 27): ECCII second measurements of the DC-step rows.
*   AC at {{ fac }} Hz: 1 A into X (acx: iz/ix -> gain error, v(x) -> Rx), 1 V at Y (acy:
*   vx/vy), 1 V at Z (acz: 1/iz -> Rz); DC sweep of vy across VCM (vx = VCM crossing ->
*   offset); op: output-mirror ratio n from the terminal currents of its devices.
* The cell is eccii.subckt.j2 as rendered, with a 0 V ammeter in the source lead of each
* output-mirror device (VAM<device>, evas.blocks.eccii_pairs.ammeter_cell): sources draw no
* mismatch, so a seed draws the same instance as in bench_dc.
* ngspice writes data; evas/blocks/eccii_pairs.py measures.
* corner {{ corner.name }}: {{ corner.mos }} {{ corner.res }} {{ corner.cap }} {{ corner.vdd }} V {{ corner.temp }} C
{{ corner_libs }}
.param vdd={{ corner.vdd }} ia={{ ia }} ib={{ ia }} vcm={{ vcm }} acx=0 acy=0 acz=0
{{ cell }}
{% for pol in ['p', 'n'] %}
* ---- ECCII{{ '+' if pol == 'p' else '-' }} (element order as bench_dc: one seed draws the same mismatch instance)
VDD{{ pol }} vdd{{ pol }} 0 {vdd}
IA{{ pol }} ia{{ pol }} 0 {ia}
IB{{ pol }} vdd{{ pol }} ib{{ pol }} {ib}
VY{{ pol }} y{{ pol }} 0 dc {vcm} ac {acy}
IX{{ pol }} 0 x{{ pol }} dc 0 ac {acx}
VZ{{ pol }} z{{ pol }} 0 dc {vcm} ac {acz}
X{{ pol }} y{{ pol }} x{{ pol }} z{{ pol }} ia{{ pol }} ib{{ pol }} vdd{{ pol }} 0 eccii_{{ pol }}
{% endfor %}
