* EVAS second bench (issue 27): a plain ngspice deck of the block biquad_top at the codes
* the table reports, read by ngspice's own .meas (not by EVAS's reader), one AC sweep per
* state at 40 points a decade from 100 Hz (the table's bench: 15 a decade from 0.02 f0).
* No warm start, no parameters: each code bit is a literal source; the states follow by
* `alter` of those sources.
* corner {{ corner.name }}: {{ corner.mos }} {{ corner.res }} {{ corner.cap }} {{ corner.vdd }} V {{ corner.temp }} C
{{ corner_libs }}
.include {{ libs[0] }}
.include {{ libs[1] }}
.include {{ libs[2] }}
.include {{ libs[3] }}
{% for n, l in lengths.items() %}
.param {{ n }}={{ l }}
{% endfor %}
VDD vdd 0 {{ corner.vdd }}
IREF vdd iref {{ iref }}
{% for name, node, v in states[0].bits %}
{{ name }} {{ node }} 0 {{ v }}
{% endfor %}
IIN 0 in dc 0 ac 1
XDUT in zlp zbp zhp vcm iref {{ pins }} vdd 0 biquad_top
{% for o in ("lp", "bp", "hp") %}
V{{ o | upper }} z{{ o }} l{{ o }} 0
XRL{{ o | upper }} l{{ o }} vcm 0 rppd w=2u l={{ rl_l }} b=0
{% endfor %}
.control
set wr_vecnames
set wr_singlescale
option noinit
{{ iteration_limits }}
{% if cold_op %}
* each state's op cold: source stepping first (the deck never reloads, so the option holds)
{{ cold_op }}
{% endif %}
{% for st in states %}
{% if not loop.first %}
{% for name, node, v in st.bits %}
alter {{ name }} dc={{ v }}
{% endfor %}
{% endif %}
echo "state {{ st.name }}" >> {{ out }}
ac dec 40 100 200meg
let mlp = mag(i(vlp))
let mbp = mag(i(vbp))
let mhp = mag(i(vhp))
let plp = cph(i(vlp))
let plp = plp - plp[0]
meas ac f0lp when plp=-1.5707963268
meas ac glp find mlp at={{ f_pass }}
meas ac gbp max mbp
let dmbp = deriv(mbp)
meas ac fpk when dmbp=0 cross=1
let dbbp = db(mbp) - db(gbp)
meas ac flo when dbbp=-3.0103 rise=1
meas ac fhi when dbbp=-3.0103 fall=1
let f3 = 3 * f0lp
meas ac mhp3 find mhp at=$&f3
meas ac mlp10 find mlp at={{ f_ten }}
echo "f0lp $&f0lp glp $&glp gbp $&gbp fpk $&fpk flo $&flo fhi $&fhi mhp3 $&mhp3 mlp10 $&mlp10" >> {{ out }}
wrdata {{ dat }}_{{ st.name }}.dat i(vlp) i(vbp) i(vhp)
destroy all
{% endfor %}
quit
.endc
.end
