{#- EVAS second bench (evas/blocks/biquad_pairs_more.py): the block biquad_top at given
    codes, the row's bench (bench_top.cir.j2) with its supply's power kept (@vdd[p], the
    power ngspice computes for the source) beside every node and branch current. The
    pairs read it by other analyses and other readouts than the rows: the LP output as the
    voltage across its load (v(llp, vcm)) through ngspice `fourier`, the supply from a
    transient's average, the noise input-referred times the AC current gain. -#}
{% include "biquad/bench_top.cir.j2" %}
* EVAS pairs: the supply's instantaneous power kept beside every node and branch current
.save all @vdd[p]
