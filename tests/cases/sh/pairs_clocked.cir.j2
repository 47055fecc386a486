* EVAS pairs bench (issue 44): the S/H clocked at fs, second measurements of the sh rows.
{% if mode == 'sine' %}
*   coherent sine {{ vcm }} +- {{ amp }} V at fin = {{ fin }} Hz through the source resistance:
*   held values read as the mean of the simulator's own points over a late part of each
*   hold phase, spectrum by a least-squares sine fit (sfdr, mc_sfdr)
{% elif mode == 'stair' %}
*   staircase of DC levels (each held {{ per_level }} clock periods, the level changes in
*   the middle of a hold phase): held error by means over the hold phases, droop by local
*   fits at two instants
*   (pedestal, droop)
{% elif mode == 'trnoise' %}
*   DC input at {{ vcm }} V with white noise in series (Gaussian samples every {{ trn_nt }} s
*   drawn by EVAS from seed {{ trn_seed }} (numpy), linearly interpolated, scaled to NA =
*   {{ trn_na }} V): the held samples' rms (trnoise_agreement)
{% else %}
*   full-scale sine or a DC extreme: ngspice's own `meas tran MAX/MIN` of every device's
*   terminal differences (vgs_max)
{% endif %}
* ngspice writes data (wrdata, meas); evas/blocks/sh_pairs.py measures. No `interp`:
* the data are the simulator's own time points.
* corner {{ corner.name }}: {{ corner.mos }} {{ corner.res }} {{ corner.cap }} {{ corner.vdd }} V {{ corner.temp }} C
{{ corner_libs }}
.param vdd={{ corner.vdd }} fs={{ fs }} fin={{ fin }} amp={{ amp }} vcm={{ vcm }}
{{ cell }}
* the cell's supply and its clock (clk high = track, the first half of every period)
VSUP vdd 0 {vdd}
VPHI clk 0 PULSE(0 {vdd} 0 {{ tedge }} {{ tedge }} {0.5/fs-{{ tedge }}} {1/fs})
{% if mode == 'stair' %}
VSRC src 0 PWL(
{{ stair_pwl }})
{% elif mode == 'trnoise' %}
VSRC srcd 0 DC {vcm}
VTRN src srcd PWL(
{{ trn_pwl }})
{% else %}
VSRC src 0 DC {vcm} SIN({vcm} {amp} {fin} 0 0 0)
{% endif %}
RSRC src vin {{ rs }}
XHOLD vin vout voutb clk vdd 0 sh
.options {{ options }}
