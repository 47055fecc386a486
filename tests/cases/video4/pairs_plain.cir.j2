* EVAS second bench of block video4 (issue 44, evas/blocks/video4_pairs.py): a plain ngspice
* deck of the LP-notch -> LP cascade written out here, not the row's bench_ac.cir.j2: literal
* reference, bias and trim currents (no .param trims, no .nodeset, no EVAS warm start: the
* first analysis solves a cold operating point), its own sweeps and transient. ngspice
* writes the data (wrdata, fourier); Python measures.
* corner {{ corner.name }}: {{ corner.mos }} {{ corner.res }} {{ corner.cap }} {{ corner.vdd }} V {{ corner.temp }} C{% if seed is not none %}, mismatch seed {{ seed }}{% endif %}

* trims: {{ trim_text }}
{{ corner_libs }}
.include {{ eccii_lib }}
.include {{ s1_lib }}
.include {{ s2_lib }}
* element lengths of the two sections (the block's sizes, evas.blocks.video4.design)
{% for n, l in lengths %}
.param {{ n }}={{ l }}
{% endfor %}
VDD vdd 0 {{ corner.vdd }}
VCM vcm 0 {{ vcm }}
* conveyor references IA and bias currents IB = k IA (E5: kb1, E7: kb0, E8: ka0 of each section)
{% for node, i in ia_src %}
IA{{ node }} a{{ node }} 0 {{ i }}
{% endfor %}
{% for node, i in ib_src %}
IB{{ node }} vdd b{{ node }} {{ i }}
{% endfor %}
IIN 0 in dc 0 ac 1 sin(0 {{ tone_amp }} {{ tone_f }})
* section 1, LP-notch (E6 absent): its LP and HP outputs both drive s1o
XS1 in s1o bp1 s1o vcm a11 a12 a13 a14 a15 0 a17 a18 b11 b12 b13 b14 b15 0 b17 b18 vdd 0 section1
* section 2, LP (E4, E6 absent): its LP output into the output ammeter
XS2 mid out hp2 bp2 vcm a21 a22 a23 0 a25 0 a27 a28 b21 b22 b23 0 b25 0 b27 b28 vdd 0 section2
RBP1 bp1 vcm 1k
RBP2 bp2 vcm 1k
RHP2 hp2 vcm 1k
VOUT out vcm 0
* inter-section lag: RM in series into section 2, CM to ground at the notch section's output
XRM s1o s1m 0 rppd w={{ lag.rm_w }} l={{ lag.rm_l }} b=0
XCM s1o 0 cap_cmim w={{ lag.cm_w }} l={{ lag.cm_l }}
VM1 s1m mid 0
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
{% if seed is not none %}
* the Monte Carlo instance: the row's draw (same seed, same devices in the same order)
setseed {{ seed }}
reset
{% endif %}
* iteration limits by count (set after any reset, which clears them)
option noinit
{{ options }}
{% if mode == "ac" %}
* the AC sweep first (its operating point cold), then the DC transfer from that solution
ac dec {{ ac_ppd }} {{ ac_f1 }} {{ ac_f2 }}
wrdata {{ out }}_ac.dat i(vm1) i(vout)
destroy all
dc iin {{ -dc_step }} {{ dc_step }} {{ dc_step / 2 }}
wrdata {{ out }}_dc.dat i(vout)
destroy all
{% else %}
* the tone at the row's input (the hand-analysis limit), settled, ngspice fourier of the last period
tran {{ tran_step }} {{ tran_stop }} 0 {{ tran_step }}
set fourgridsize={{ four_grid }}
* fourier's table by a bare file name: ngspice runs in the deck's folder, and its `fourier
* > FILE` fails on a path with a dot in a folder name (mktemp's /tmp/tmp.XXXX, issue 44)
fourier {{ tone_f }} i(vout) > {{ out.name }}_four.txt
wrdata {{ out }}_tran.dat i(vout) i(vdd)
destroy all
{% endif %}
echo "done" > {{ out }}_done.txt
quit
.endc
.end
