* EVAS second bench (evas/blocks/biquad_pairs_more.py, rows dac_dnl / mc_dac_dnl): one
* coded current DAC of the section with its bias tree, its codes stepped by a DC sweep
* corner {{ corner.name }}: {{ corner.mos }} {{ corner.vdd }} V {{ corner.temp }} C
* The row's bench (bench_dac.cir.j2) sets the code by a .param and solves one operating
* point per bit (every code then from the bit currents). Here a swept source VCODE drives
* the bit lines through behavioural decoders and one `dc` sweep steps from code to code,
* each solution from the last: i(vout) at every code swept, no superposition.
{% if codes %}
* Sweep index n = 0..{{ codes | length - 1 }} -> code {{ codes | join(", ") }} (a piecewise-constant table).
{% else %}
* Every code: VCODE = code + 0.5 (no code sits on a floor() edge), bit i = floor(code/2^i) mod 2.
{% endif %}
* The devices (bias tree, DAC) come in the same order as in bench_dac.cir.j2, so a Monte
* Carlo seed draws the same mismatch instance there and here.
{{ corner_libs }}
.include {{ bias_lib }}
.param vdd={{ corner.vdd }} iref={{ iref }} vib={{ vib }}
VDD vdd 0 {vdd}
IREF vdd iref {iref}
* the bias tree's other outputs into fixed voltages near their in-circuit values
VIA ia 0 {vdd*0.6}
VIB1 ib1 0 {vib}
VCMB vcmb 0 {vdd*0.45}
XB iref vbp vbpc {% for i in ia_pins %}ia {% endfor %}ib1 vcmb vdd 0 biasgen
VCODE vcode 0 0
{% for i in range(nb) %}
{% if codes %}
BB{{ i }} b{{ i }} 0 V = {vdd} * pwl(v(vcode), -0.5, {{ (codes[0] // 2 ** i) % 2 }}{% for n in range(codes | length) %}, {{ n - 0.4 }}, {{ (codes[n] // 2 ** i) % 2 }}, {{ n + 0.4 }}, {{ (codes[n] // 2 ** i) % 2 }}{% endfor %})
{% else %}
BB{{ i }} b{{ i }} 0 V = {vdd} * (floor(v(vcode) / {{ 2 ** i }}) - 2 * floor(v(vcode) / {{ 2 ** (i + 1) }}))
{% endif %}
{% endfor %}
XD out {% for i in range(nb) %}b{{ i }} {% endfor %}vbp vbpc vdd 0 idac
* the DAC's output into the conveyor's ib pin voltage; i(vout) is its current
VOUT out 0 {vib}
