* EVAS bench: bootstrapped S/H, sampled transient (coherent sine / DC level / trnoise)
* corner {{ corner.name }}: {{ corner.mos }} {{ corner.res }} {{ corner.cap }} {{ corner.vdd }} V {{ corner.temp }} C
{{ corner_libs }}
.param vdd={{ corner.vdd }} fs={{ fs }} fin={{ fin }} amp={{ amp }} vcm={{ vcm }}
{% include "sh/sh.subckt.j2" %}
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0 {{ tedge }} {{ tedge }} {0.5/fs-{{ tedge }}} {1/fs})
VSIG src 0 DC {vcm} SIN({vcm} {amp} {fin} 0 0 0)
{% if trnoise %}
* white noise sized from the .noise run (density {{ trnoise.density }} V/rtHz): Gaussian
* samples every {{ trnoise.nt }} s drawn by EVAS from seed {{ trnoise.seed }} (numpy), linearly
* interpolated as ngspice's TRNOISE does; TRNOISE itself draws from a pool ngspice fills
* at start-up from its process id, which no deck option reseeds
VTRN srcn src PWL(
{{ trnoise.pwl }})
RS srcn vin {{ rs }} noisy=0
{% else %}
RS src vin {{ rs }}
{% endif %}
XSH vin vout voutb clk vdd 0 sh
.options {{ options }}
