{#- ECCII+/- at transistor level, IHP SG13G2 lv devices, single supply.
    Pins: y x z ia ib vdd vss
      ia : bias reference IA, the bench PULLS IA out of this pin (PMOS diode to vdd)
      ib : tuning reference IB, the bench PUSHES IB into this pin (cascoded NMOS diode)
    k = n*IB/(2*IA) with n = 2 (k = IB/IA).
    Sign convention (matrix of eq. 1, every current counted INTO its terminal):
      eccii_p: iz_in = +k * ix_in      eccii_n: iz_in = -k * ix_in
    Context: sz = sizing dict {name: {w, l, ng, m}} (um),
             cc = compensation cap (w, l of cap_cmim in um). -#}
{% macro mos(name, d, g, s, b, typ, key, mult=1) -%}
{% set p = sz[key] -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_{{ typ }} w={{ '%g' % p.w }}u l={{ '%g' % p.l }}u ng={{ p.ng }} m={{ (p.m * mult) | int }}
{%- endmacro %}
{% set nout = 2 %}
{% for pol in ['p', 'n'] %}
* ---------------- eccii_{{ pol }}
.subckt eccii_{{ pol }} y x z ia ib vdd vss
* -- bias: IA reference (PMOS diode), copies
{{ mos('MPRA', 'pra', 'ia', 'vdd', 'vdd', 'pmos', 'mpu', 8) }}
{{ mos('MPRAC', 'ia', 'vcp', 'pra', 'vdd', 'pmos', 'mpuc', 8) }}
{{ mos('MPBA', 'na2', 'ia', 'vdd', 'vdd', 'pmos', 'mpu', 4) }}
{{ mos('MNNA2', 'na2', 'na2', 'na', 'vss', 'nmos', 'mnna2') }}
{{ mos('MNNA', 'na', 'na', 'vss', 'vss', 'nmos', 'mnu', 2) }}
{{ mos('MPBV', 'vc', 'ia', 'vdd', 'vdd', 'pmos', 'mpu', 2) }}
{{ mos('MNV2', 'vc', 'vc', 'v1', 'vss', 'nmos', 'mnv2') }}
{{ mos('MNV1', 'v1', 'v1', 'vss', 'vss', 'nmos', 'mnv1') }}
* vcd: cascode gate of the translinear diodes, SA replica + level so D1/D2/copy run at Vds of about 0.2 V
{{ mos('MPBD', 'vcd', 'ia', 'vdd', 'vdd', 'pmos', 'mpu', 1) }}
{{ mos('MNVD2', 'vcd', 'vcd', 'vd1', 'vss', 'nmos', 'mnvd2') }}
{{ mos('MNVD1', 'vd1', 'vd1', 'vss', 'vss', 'nmos', 'mnvd1') }}
{{ mos('MNNV', 'vcp', 'na', 'vss', 'vss', 'nmos', 'mnu', 1) }}
{{ mos('MPV', 'vcp', 'vcp', 'vdd', 'vdd', 'pmos', 'mpv') }}
* -- Y-X follower: NMOS pair, PMOS mirror load, PMOS common source MPX, sink IA at X
{{ mos('MNT1', 't1', 'na', 'vss', 'vss', 'nmos', 'mnu', 2) }}
{{ mos('MN1', 'g', 'y', 't1', 'vss', 'nmos', 'mn1') }}
{{ mos('MN2', 'dx', 'x', 't1', 'vss', 'nmos', 'mn1') }}
{{ mos('MP1', 'g', 'dx', 'vdd', 'vdd', 'pmos', 'mp1') }}
{{ mos('MP2', 'dx', 'dx', 'vdd', 'vdd', 'pmos', 'mp1') }}
* MPX and its copy MPC are cascoded at vcp: both drains sit at the same voltage, so the
* copy stays exact when X swings with Y (uncascoded, R/r_o of MPX was +3 % of gain in a filter)
{{ mos('MPX', 'px', 'g', 'vdd', 'vdd', 'pmos', 'mpx') }}
{{ mos('MPXC', 'x', 'vcp', 'px', 'vdd', 'pmos', 'mpxc') }}
{{ mos('MNX', 'xs', 'na', 'vss', 'vss', 'nmos', 'mnu', 4) }}
{{ mos('MNXC', 'x', 'vc', 'xs', 'vss', 'nmos', 'mnxc') }}
XCC g x cap_cmim w={{ '%g' % cc.w }}u l={{ '%g' % cc.l }}u
* -- translinear gain cell: D1 <- IA-ix (copy of MPX), D2 <- 2IA-(IA-ix) = IA+ix
{{ mos('MPC', 'pc', 'g', 'vdd', 'vdd', 'pmos', 'mpx') }}
{{ mos('MPCC', 'g1', 'vcp', 'pc', 'vdd', 'pmos', 'mpxc') }}
* 2IA source, cascoded like its reference (the gain is n*I_tail/I(MPS2) exactly)
{{ mos('MPS2', 'ps2', 'ia', 'vdd', 'vdd', 'pmos', 'mpu', 16) }}
{{ mos('MPS2C', 'g2', 'vcp', 'ps2', 'vdd', 'pmos', 'mpuc', 16) }}
{{ mos('MC1', 'g1', 'vcd', 'e1', 'vss', 'nmos', 'mcd') }}
{{ mos('MD1', 'e1', 'g1', 'sa', 'vss', 'nmos', 'md') }}
{{ mos('MCK', 'g2', 'vcd', 'ek', 'vss', 'nmos', 'mcd') }}
{{ mos('MDK', 'ek', 'g1', 'sa', 'vss', 'nmos', 'md') }}
{{ mos('MC2', 'g2', 'vcd', 'e2', 'vss', 'nmos', 'mcd') }}
{{ mos('MD2', 'e2', 'g2', 'sa', 'vss', 'nmos', 'md') }}
{{ mos('ML', 'sa', 'sa', 'vss', 'vss', 'nmos', 'ml') }}
* tail IB/2 from the ib reference: cascoded mirror, wide-swing reference diode, so the
* two bottom devices see the same Vds at every IB (NMOS VA is only about 3 V here)
{{ mos('MPBB', 'vcb', 'ia', 'vdd', 'vdd', 'pmos', 'mpu', 1) }}
{{ mos('MNVB', 'vcb', 'vcb', 'vss', 'vss', 'nmos', 'mnvb') }}
{{ mos('MNRBC', 'ib', 'vcb', 'rb', 'vss', 'nmos', 'mnbc', 2) }}
{{ mos('MNRB', 'rb', 'ib', 'vss', 'vss', 'nmos', 'mnbu', 2) }}
{{ mos('MNT2C', 's', 'vcb', 'st', 'vss', 'nmos', 'mnbc', 1) }}
{{ mos('MNT2', 'st', 'ib', 'vss', 'vss', 'nmos', 'mnbu', 1) }}
{{ mos('M3', 'c3', 'g1', 's', 'vss', 'nmos', 'm3') }}
{{ mos('M4', 'c4', 'g2', 's', 'vss', 'nmos', 'm3') }}
{{ mos('M3C', 'na3', 'vcd', 'c3', 'vss', 'nmos', 'm3c') }}
{{ mos('M4C', 'nb4', 'vcd', 'c4', 'vss', 'nmos', 'm3c') }}
* PMOS loads: wide-swing cascoded diodes, every PMOS mirror device below a cascode at vcp
{{ mos('MPLA', 'pla', 'na3', 'vdd', 'vdd', 'pmos', 'mpl') }}
{{ mos('MPLAC', 'na3', 'vcp', 'pla', 'vdd', 'pmos', 'mpoc') }}
{{ mos('MPLB', 'plb', 'nb4', 'vdd', 'vdd', 'pmos', 'mpl') }}
{{ mos('MPLBC', 'nb4', 'vcp', 'plb', 'vdd', 'pmos', 'mpoc') }}
* load pedestal I0 (sunk from both load nodes, cancels at Z): keeps the output mirrors
* out of deep weak inversion at k = 0.5 (bandwidth and matching)
{{ mos('MNI3', 'na3', 'na', 'vss', 'vss', 'nmos', 'mni') }}
{{ mos('MNI4', 'nb4', 'na', 'vss', 'vss', 'nmos', 'mni') }}
* -- output: I3 flows in node na3, I4 in nb4 (I4 - I3 = +IB/(2IA) * ix_in)
{% if pol == 'p' %}{% set src, snk = 'na3', 'nb4' %}{% else %}{% set src, snk = 'nb4', 'na3' %}{% endif %}
* sourced into z: n * I({{ src }}); sunk from z: n * I({{ snk }})
{{ mos('MPO', 'po', src, 'vdd', 'vdd', 'pmos', 'mpl', nout) }}
{{ mos('MPOC', 'z', 'vcp', 'po', 'vdd', 'pmos', 'mpoc', nout) }}
{{ mos('MPE', 'pe', snk, 'vdd', 'vdd', 'pmos', 'mpl') }}
{{ mos('MPEC', 'ne', 'vcp', 'pe', 'vdd', 'pmos', 'mpoc') }}
{{ mos('MNEC', 'ne', 'vc', 'ns', 'vss', 'nmos', 'mnoc') }}
{{ mos('MNE', 'ns', 'ne', 'vss', 'vss', 'nmos', 'mno') }}
{{ mos('MNOC', 'z', 'vc', 'no', 'vss', 'nmos', 'mnoc', nout) }}
{{ mos('MNO', 'no', 'ne', 'vss', 'vss', 'nmos', 'mno', nout) }}
.ends eccii_{{ pol }}
{% endfor %}
