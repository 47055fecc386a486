* EVAS pairs bench (issue 44): the S/H switch in track, second measurements of the sh rows.
{% if mode == 'boost' %}
*   one hold phase charges the boost capacitor, then clk stays high (track) at a DC input:
*   the charge state of CB in track, V(tp) - V(bp), read over the track window
{% elif mode == 'ac' %}
*   clk held high, CB's charge state from the 'boost' transient (DC stand-in, 10 MOhm feed),
*   vin held by an ideal source: 1 A AC into vout, Ron = Re v(vout) at {{ fac }} Hz
{% else %}
*   clk held high, CB's charge state from the 'boost' transient (DC stand-in, 10 MOhm feed),
*   the source resistance in series: .noise of v(vout, voutb), integrated by ngspice
{% endif %}
* ngspice writes data (wrdata, noise totals); evas/blocks/sh_pairs.py measures.
* corner {{ corner.name }}: {{ corner.mos }} {{ corner.res }} {{ corner.cap }} {{ corner.vdd }} V {{ corner.temp }} C
{{ corner_libs }}
.param vdd={{ corner.vdd }} vin={{ vin }} vstb={{ vstb }}
{{ cell }}
VSUP vdd 0 {vdd}
{% if mode == 'boost' %}
VPHI clk 0 PULSE(0 {vdd} {{ t_hold }} {{ tedge }} {{ tedge }} 1 2)
VSRC vin 0 DC {vin}
{% elif mode == 'ac' %}
VPHI clk 0 DC {vdd}
VSRC vin 0 DC {vin}
IAC 0 vout DC 0 AC 1
{% else %}
VPHI clk 0 DC {vdd}
VSRC src 0 DC {vin} AC 1
RSRC src vin {{ rs }}
{% endif %}
XHOLD vin vout voutb clk vdd 0 sh
.options {{ options }}
