# EVAS

A Python sizer for current-mode filters built on the electronically tunable current
conveyor (ECCII, k = n·IB/(2·IA)) and its second-order universal section with grounded
R and C, plus the bootstrapped sample-and-hold that follows such a filter in front of an
ADC. Target: IHP SG13G2 1.2 V CMOS (sg13_lv_nmos/pmos, rppd, cap_cmim).

## Set-up on a fresh machine — two commands

```
make size     # the main job: sizes the 1 MHz section from specs/biquad_1mhz.yaml (installs .venv on first use);
              # today it ends `sizing FAILED`, exit 1 (rows of its table fail: "Sizing your own spec")
make test     # what CI runs (.ci/run): unit tests, bench short forms at tt/slow/fast, spec table, faults
```

Everything else: `make help`.

Needs on the machine (present on the `chip` machines): `ngspice` 45 and the IHP kit under
`PDK_ROOT` (default `/opt/pdk`); the Makefile sets `PDK=ihp-sg13g2`. Python packages come
from PyPI through `pyproject.toml` into `.venv` (numpy, scipy, pymoo, jinja2, pyyaml,
pydantic, matplotlib, rich, pytest). No package named in the brief is substituted so far.

## Layout of the project

| path | what |
|---|---|
| `evas/spec.py` | YAML spec → validated spec (units explicit; bad input: one line `field: reason`, exit 2) |
| `evas/analysis.py` | hand equations: eq. (5)–(7) of seed 000, sensitivities, element values, cascade H, kT/C, Ron, THD input limit |
| `evas/sim.py` | Jinja2 rendering from `tests/cases/`, one ngspice process per corner running all points (`alterparam` + `reset`), parsing; failed points are reported, never passed |
| `evas/corners.py`, `specs/corners.yaml` | the one corner set (tt, slow, fast, sf, fs; Monte Carlo base) |
| `evas/limits.py`, `specs/limits.yaml` | the one spec table (brief figure, limit, reason); its lock `specs/limits.lock` (which moves with it) |
| `evas/figures.py`, `reports/README.md`, `docs/kit/` | `evas figures`: every figure of the README tied to the file a command writes (or to the commit it was measured at), every committed report held to what the run wrote, the index of reports no CI step writes; plain ngspice decks of kit facts |
| `evas/heldlimits.py` | `evas limits`: the table, its rules and a run's `spec_table.csv` held against a snapshot of the limits kept outside the product (in CI the case `c-limits`, the last step of `make test`) |
| `evas/briefcheck.py` | the table, the specs and the corner set held against the brief's own words and the kit's corner libraries (`tests/test_brief.py`) |
| `evas/check.py`, `evas/blocks/` | checker and per-block bench runners → `reports/spec_table.csv` / `.md` |
| `evas/pairs.py`, `evas/blocks/*_pairs*.py` | `evas pairs`: the second, independent measurement of every row → `reports/<block>/pairs.csv` |
| `evas/mcstat.py`, `tests/cases/mc/` | the one reduction of every worst-of-N Monte Carlo row (its sense from the row's limit) and the draw probe that voids a Monte Carlo which draws no mismatch |
| `evas/met.py`, `specs/met_rows.csv` | the record of every row once met (append only) and `evas met`, which holds a table against it (not in `make test` yet: see "What does not hold") |
| `evas/size.py` | `evas size`: first cut, refinement, acceptance on the spec's own table → `reports/<spec>/` |
| `evas/active.py` | the spec a run works for (worked example or user's spec): design, limits and report folders follow it |
| `evas/speclimits.py`, `evas/feasible.py` | limits computed from a user's spec by the rules in `specs/limits.yaml`; sizing range and physics checks |
| `evas/rangecase.py`, `docs/range/` | `evas validate --case`: specs at the range's edges held to their known answers (in CI the case `c-range`, the first step of `make test`); the specs across the range whose sizings say what is delivered, with their tables |
| `cells/<cell>/` | per block: design note, xschem schematic and symbol |
| `tests/cases/<cell>/` | Jinja2 netlist and bench templates (corner libraries are template variables) |
| `docs/spec-table.md` | the milestone-1 spec table with reasons (`make spec-doc`) |

Generated output (`build/`, `.venv/`, GDS, raw files) is never committed.

## The spec table and the gaps list

`reports/spec_table.csv` (columns `block,parameter,corner,brief,limit,measured,unit,status`)
holds every row of `specs/limits.yaml` at every corner it names; a row is `pass` or `fail`,
never `missing` or skipped. A block that does not import, a bench runner or measurement
that crashes, a missing `ngspice`, an interrupted check: each gives `fail` rows with the
cause (printed on the FAIL line), so no pass of an earlier run survives. Concurrent checks
take a file lock and replace the table atomically. Every ngspice run is bounded by counts
its deck states (`evas/sim.py` `ITERATION_LIMITS`: ITL1 100 Newton iterations per
operating-point try, one gmin- and one source-stepping pass, ITL2 50 per DC-sweep point,
ITL4 10 per time point, a time step below ngspice's DELMIN ending the run); a wall-clock
backstop (`BENCH_TIMEOUT_S`, 10-60 min, about 12x the longest batch) only kills a hung
process and fails its points. `make test` judges no time: it reports the time of each step.
Every random draw is seeded from the one seed of `specs/corners.yaml` (12345): the
mismatch instances (seed .. seed+39 in every block's check, the first 40 of `make yield`)
and the S/H transient noise record (numpy PCG64 samples in a PWL source; ngspice's own
TRNOISE draws from a pool it fills from its process id at start-up, which no option
reseeds), so a check gives the same table on any machine.

**`specs/gaps.yaml` is the one list of what is not done**, of three kinds. A *figure* entry:
block, parameter, corner (or `all`), the brief's figure, the limit, the latest measured
value, why it is not met and what would meet it; a failing row not in the list fails `evas
check` (and CI), and an entry whose rows now pass is stale and fails it too. A *not_built*
entry: a row, cell, view or fault of the brief not built yet (the S/H at a real output pin
and laid out, the video cascade as a block and laid out, the vcm buffer in the block
layout, extraction with wire R, the ECCII signed off alone, the next release ...), with
what is missing, what would build it and the CI evidence that lets it leave (`done_when`).
A *layout* entry: a layout gate of a drawn cell that fails (cell, `drc` / `lvs` /
`layout_check`, the count the gate reads, why, fix); the sign-off steps print every gate
and pass a failing one only when it is listed with exactly its count, and fail on a listed
gate that passes or reads another count (`evas.signoff.held_by_gaps`). A DRC that checked
fewer rule categories than the full deck (antenna included) or wrote no database is never
held by the list. `make test` prints the whole list with the count of each kind at the end
of the time report (`gaps: none` only when all are empty; `python -m evas.gaps` prints it
alone). **No release is cut while the list holds an entry.**

**What does not hold: a row once met can fail and CI stays green** (issue 40, blocked).
`specs/met_rows.csv` records every row of the table once met (block, parameter, corner, the
limit and the value measured then, the commit; append only, seeded from the tables of
40dc5ff and 921b0c7, 223 rows), and `evas met` / `make met` hold a table against it and
against the case file `../shared/cases/c-met-rows/met_rows.csv` (exit 1 on a met row absent,
unmeasured or not passing, whatever the gaps list says; 2 on a missing or malformed file).
A test fails until a committed table's newly passing rows are recorded (`evas met --record`).
But **`make test` does not run it, and the gaps list still takes in regressions**: 8<!--fig met:missed--> rows
once met fail in the table CI writes and stand in `specs/gaps.yaml` (entries `f0 all`, `f0_pex all`,
`q_tune_min all`, `mc_yield mc`; `response_dev all` also covers its fast row): the fitted `f0`
1.039 / 1.029 / 1.044 MHz<!--fig biquad.f0@tt biquad.f0@slow biquad.f0@fast--> and `f0_pex`
1.030 / 1.028 / 1.037 MHz<!--fig biquad.f0_pex@tt biquad.f0_pex@slow biquad.f0_pex@fast--> at
tt/slow/fast (0.98 .. 1.02), `q_tune_min` 0.783<!--fig biquad.q_tune_min@slow--> at slow (0.636 .. 0.778)
and `mc_yield` 0 %<!--fig biquad.mc_yield@mc--> (>= 90). They fail because the tester trims the read figures (issue 27: `f0_read`, met at
921b0c7) and this circuit cannot meet the fitted and the read f0 together: the conveyors
are near a pure delay (9.2 ns at tt, gain within 0.7 dB up to 27 MHz; 11.9 ns at slow; at abd3751) that the RC phase leads
cancel only with a magnitude rise the fit reads as a higher w0. Measured in issue 40's
attempts on abd3751 (fitted minus read f0): 3.9 / 3.1 / 4.3 % at tt/slow/fast as built; RC1/RC2 rescaled (16 settings at tt, 11
at three corners), the worst corner never below 3.2 %; 2.4 % at tt with an LP output lead
(cap at X8, the LP's net delay cancelled: the -90 deg point moves onto the BP peak and the
fit moves with it), 1.6 % with that lead and an ideal vcm, and with that lead and the read
trim the fit read 1.026 / 1.032 / 1.020 MHz (all on abd3751); on the exact model
(a biquad behind four conveyor delays and the leads) the floor is 1.0 % (abd3751). Wiring `evas met`
into `make test` makes CI fail on these rows until a faster conveyor (within its 250 uA;
it drew 240 at abd3751, where 7.7 of its 9.3 ns sat at the translinear cell's second diode, g2, fed
through the copy MDK, in ECCII+ at tt) or leads that track the conveyor's delay over corners meet them; the
gate (the two steps and a gaps list that refuses an entry on a met row) waits for that.

**What does not hold: the post-layout rows carry part of the wire capacitance and no wire
resistance** (gap `pex_wire_rc`). The section is extracted by the klayout.db fallback: one
C to substrate on each net of the core's top cell, no wire R, no coupling C, no net inside a
conveyor, the same at every corner. Magic with the kit's deck on the same drawing
(f4afa78) reads, coupling off, 4.84 pF on those 35 nets, where 4.62 pF is carried, and
9.43 pF more on 299 inner nodes (the conveyors' own nets, resistor heads) that is not
carried; coupling on, it reads 11.88 pF on the 35 nets (x1.5 to x4.3 each: neighbouring
tracks) and 26.9 pF on the inner nodes (f4afa78). So `f0_pex`, `q_pex` and `lp_gain_pex`
read the core with about a third of its wire C to substrate and an eighth of all the wire
C Magic finds. What issue 57's gates hold is narrower: that the C the simulation carries is
the extraction's, and that the extraction's is Magic's of the same physics within x0.7 ..
x1.43 per net; not that the post-layout figures hold with the rest of it.

**What does not hold: the video cascade is not stable, and its THD has no second
measurement that agrees** (issue 44). With no input, the worked `video4` cascade holds a
steady tone at its output, measured on bfbd276's circuit in a transient at a 0.83 ns step:
64.5 MHz at 4.5 nA at tt, 74.3 MHz at 22.5 nA at fast, none at slow, the same from the
fifth period to the thirtieth. It is the section core's E1 follower-loop tone
(`cells/biquad/STABILITY.md`); video4's sections do not carry the biquad's input snubber,
and with it on both sections the tone falls (to 2.4 nA at tt, 6.2 nA at fast, on bfbd276's
circuit) but stays. No row sees it: the AC rows linearise about the operating point and
the THD row's T/100 step damps it, so its fast figure moves with the step, 0.73 / 0.81 /
0.86 % at T/100, T/200 and T/400 (on bfbd276's circuit, 11 periods settled). The row reads
0.393 / 0.322 / 0.733 %<!--fig video4.thd@tt video4.thd@slow video4.thd@fast--> at
tt/slow/fast; its second (`fourier` on a T/200 deck of its own) agrees at tt and slow and
not at fast, so it is not written as a pair, and both stand in `specs/gaps.yaml`
(`second_thd`, `video4_stability`). The THD row itself now starts its record once the
slowest section's start-up has decayed to 1e-5 (11 periods; bfbd276 read after 4 periods,
1.06 % at fast). The tone also makes the THD row hang on the operating point the
transient starts from: at 118c9aa, whose cold ops are solved by source stepping first
(node voltages within 1e-8 V of the former ones), the worked cascade's fast THD moved from
0.7331 to 0.7335 % and the `video_half` example's from 0.426 to 0.369 % (tt 0.128 to
0.132 %), every other row of both within 1e-5 (relative). It hangs on the processor too:
94732d6's code on a machine with another processor (an Intel Xeon at 2.0 GHz with AVX-512,
2026-12-21) read the worked cascade's fast THD 0.7331 % where its records held 0.7335 %,
`video_half`'s 0.1295 / 0.3651 % at tt/fast where they held 0.1319 / 0.3685 %, and moved
`lp_500k`'s AC rows in their sixth digit; there a second `evas check --block video4`
(94732d6, 6 cores) read the same fast THD, and two CI runs of 53bc668 (2 and 4 cores) wrote
every record again as committed. `reports held` holds a record to 1e-4 (relative), so on a machine with a new
processor it fails on these rows until the reports are written there again; the records
now are that machine's.

**The table is locked** (`specs/limits.lock`, issue 25): every row with its limit and its
whole definition (unit, corners, bench, measured quantity, trim state, brief). A change of
`specs/limits.yaml` alone that loosens, redefines or deletes a locked row is refused by
`limits.load()` whatever reason is written (the `revisions:` list in `specs/limits.yaml`
is history only), and a row not in the lock is refused too. New rows are locked when added
(`python -m evas.limits lock-new --reason TEXT`); a tightening is recorded in the lock
(`python -m evas.limits tighten BLOCK.PARAMETER --reason TEXT`).

**What the lock does not hold, and what does** (issue 41). The lock is the product's own
file and moves with the table: a change that edits both (`eccii.rx` max 150 -> 160 Ohm in
`specs/limits.yaml` and in the `eccii.rx` entry of `specs/limits.lock`) loads without a
word from `limits.load()`, and `tests/test_brief.py` holds only the rows that carry a
figure of the brief (`rx`, `rz`, `bw_3db`, `vgain_yx`, `ron_max`, `pedestal`, `droop` and
most others carry none). What holds every row is a record that such a change cannot
rewrite, kept outside the product: `../shared/cases/c-limits/limits_snapshot.csv`, each of
the 88 rows' limit, unit and corner set as locked at 921b0c7 (`LIMITS_CASE` in the
Makefile). `make test` ends, after every lane, with the step `limits case`
(`evas limits --snapshot $(LIMITS_CASE) --table reports/spec_table.csv`, also `make
limits`), which fails CI when a row of the snapshot is absent, has a lower min or a higher
max (a bound emptied counts as loosened), another unit or another corner set in
`specs/limits.yaml` as written (the lock is not read), in the limits its `rule:`s compute
for the worked examples, or in the table the run wrote (a line missing at a corner of its
set, a printed limit looser, or a `pass` measured outside the snapshot's bounds). A missing
or unreadable snapshot fails the step too (exit 2). A limit may only stay or tighten; rows
added since the snapshot are held by the lock alone. Without `../shared` beside the
checkout, `make test` fails that step (as `tests/test_brief.py` fails without the brief);
`tests/fixtures/c-limits/` is the case file as it came, for the tests. `tests/test_brief.py`
reads the brief itself (`../shared/references/brief.md`, `EVAS_BRIEF` overrides) and holds
the table's limits, units and directions, the specs and `specs/corners.yaml` (the kit's
corner sections and pairs, supplies, temperatures, Monte Carlo count, seed and floor, the
post-layout corners and the parasitic corner) against its numbers.

**Figures of this README and the committed reports** (issue 42). A figure stated here is
one of three kinds. (1) Tied to the file a command writes by a marker in the source,
`<!--fig KEY-->` after the figure (KEY: a row of `reports/spec_table.csv` or of a sizing's
table, a table's pass/fail counts, `reports/<B>/pairs.csv`, `reports/faults.md`, a count
of `specs/gaps.yaml`, a plain kit deck under `docs/kit/` run by ngspice; `evas figures
--help`). `make figures`, `tests/test_figures.py` and the CI step `readme figures` (after
every lane, reading what the run wrote) fail on a tied figure that differs from its file
by more than half a unit of its last digit (a count: at all). (2) Measured at an earlier
commit, named in its sentence (the CI times, issue 40's attempts, the refined `make size`);
no run checks these. (3) A figure of the brief, the specs or the limits. Anything else with
a unit or a count of rows fails the same check as a figure tied to no run. The committed
reports are what the run writes: the CI step `reports held` compares every file under
`reports/` that git holds and the run wrote (`build/steps/started` marks the run's start;
the datasheets are written by the step `datasheets` before it) with its committed text
(words exact, numbers to half a unit of the last digit and 1e-4 relative, pictures by
pixel; on one processor: video4's THD moves between processors, see "What does not hold: the
video cascade"), and fails on a difference, so a change that moves a figure commits the reports its
run wrote. A committed report that no CI step writes stands in `reports/README.md` with
the command that writes it and the commit it was written at; an unlisted one fails the
step. **What this does not hold**: the check finds a figure by its unit or count word, so
a bare number (a Q written without a marker) or a claim without a number is not caught; a
number equal to one of the specs, limits or brief passes as given; the design notes
(`cells/*/README.md`, `cells/biquad/STABILITY.md`, `docs/`) are records of what was
measured on their day and are not held; a figure named with an earlier commit is not run
again.

**Definitions: read at the pins, fitted, and a second measurement** (issue 27). Each row's
definition is its `measures` text in `specs/limits.yaml`, printed beside it in the block's
datasheet. The biquad's `f0_read`, `q_read` and `*_gain_read` are what a user with a network
analyser reads at the block's outputs without a model (`evas.measure.read_section`: LP
phase -90 deg from its DC phase, BP peak over its -3 dB width, LP passband at 0.02 f0, BP at
its peak, HP at 3 f0 against the ideal HP there; the sweep carries max(15, 15 Q) points a
decade); the tester's trim sets the codes on these. The locked `f0`, `q` and `*_gain` rows
are the fitted biquad coefficients (a biquad times a free second-order parasitic factor,
`measure.fit_section`), kept and gated beside them. `response_dev`, `hf_peak` and
`lp_rejection_10f0` hold what the fit hid (the deviation from the spec's ideal biquad over
f0/10..3 f0, the out-of-band peak to 100 MHz, the LP rejection a decade up). Every eccii,
biquad, sh and video4 row has a second measurement by another bench or method (`evas pairs --block
B`, `make pairs BLOCK=B`, CI steps `pairs eccii`, `pairs biquad`, `pairs sh` and `pairs video4`; `reports/<B>/pairs.csv`
with row, second, stated tolerance, method and the error kinds planted: x2, a half, a
swapped sign or edge, min for max), e.g. the biquad's AC rows against a plain ngspice deck
of `biquad_top` at the reported codes read by ngspice's own `.meas`; a row without one
stands in the gaps list as `not_built`, item `second_<parameter>`
(`tests/test_pairs.py`).

**Monte Carlo rows** (issue 44). A worst-of-N row (`corners: mc`: eccii's `mc_gain_err_*`
and `mc_mirror_n`, the biquad's `mc_dac_dnl`, the S/H's `mc_sfdr`) is reduced in one place,
`evas.mcstat`, and the sense comes from the row's own limit: under an upper limit the
greatest instance, over a lower one the least, in a range the one nearest an end; the row
keeps the seed of that instance and of the best one. `tests/test_mcstat.py` feeds each
block's row builder unequal instances in both orders, so a `max` written for a `min`
fails there. A Monte Carlo whose instances are not different circuits fails its row as
`void` with the cause, never a pass: (1) instances whose figures differ by no more than
1e-4 of the row's limit window, and (2) the draw probe (`tests/cases/mc/probe.cir.j2`, run
at the Monte Carlo corner with the row's own seeds through the same runner): two identical
diode-connected lv NMOS, two lv PMOS (W = L = 1 um, 1 uA) and two rppd, whose difference
within one instance is mismatch alone. Over the 40 seeds sd(dVgs) must read 0.605..1.438 x the
kit's own sqrt(2) x delvto_mm / sqrt(W L) (read from `sg13g2_moslv_mismatch.lib`; the
band is the chi-square one of the seeds' count, but for 1e-4 on either side); each
Monte Carlo row keeps the reading (`draw_probe` in `build/check/<block>-short.json`), and
at the seeds of CI it reads within a few hundredths of 1 for both types. The nominal sections, the
process (`_stat`) sections or one seed drawn forty times read 0.00 mV and void every
Monte Carlo row and `evas yield`/`make yield` (exit 1). The yield rows (`mc_yield`) are
counts of instances judged against their rows (`evas.yieldmc.judge`).

## Commands

```
evas validate SPEC          # as `evas size` takes it (fields, range, physics): exit 0 or 2 with 'field: reason'
evas validate --case CSV    # make range: each spec of a case (file,evas_validate_exit,field_named) held to its exit code, one line, field (in CI the case c-range)
evas hand SPEC [--json]     # hand analysis, strict JSON (an open resistor is null; cascade: key H; S/H: ktc_noise_uV)
evas check [--block B] [--form short|full]   # the worked examples (planted faults: `make faults`, never a switch of check)
evas check --spec SPEC [--held-by-gaps]   # the block sized for SPEC against SPEC's own limits -> reports/<spec name>/; exit 1 on any failing row
evas limits --snapshot FILE [--table T]   # make limits: the table, its rules and T held against a snapshot of the limits (in CI the case c-limits); exit 1 on a row absent, loosened or of another unit or corner set, 2 on bad input
evas met [--rows FILE ...] [--table T] [--record]   # make met: the table against every row once met (specs/met_rows.csv); exit 1 on a met row missed, 2 on bad input; --record appends newly passing rows
evas figures [--readme FILE ...] [--reports [--since STAMP]]   # make figures: README figures against the files a run wrote; committed reports against this run; exit 1 on a difference, 2 on bad input
evas pairs --block B        # second measurement of every figure of B (eccii, biquad, sh, video4) -> reports/B/pairs.csv; exit 1 if a pair disagrees
evas yield --block B -n N   # exit 1 below the block's yield limit or void (no mismatch drawn: evas.mcstat); resumes saved runs, re-runs failed ones
evas size SPEC [--no-refine | --first-cut] [--held-by-gaps]   # make size [SPEC=...]; exit 0 only when accepted
evas signoff-spec SPEC      # make signoff SPEC=...: layout, DRC, LVS, extraction, post-layout rows of the sized section
```

## Sizing your own spec

`make size SPEC=my.yaml` (or `evas size my.yaml`) designs the block for the spec it is
given and holds it to a spec table computed from that spec; nothing of the worked examples
is touched (`reports/spec_table.csv` holds the worked examples only). Examples, each with
its own table, datasheet and plots in `reports/<name>/`:

| spec | what | result |
|---|---|---|
| `specs/examples/lp_500k.yaml` | biquad, 500 kHz Q 0.707, LP only, 0.354-0.707 MHz | sized in CI (`--held-by-gaps`): **failed**, 115 pass, 11 fail<!--fig lp_500k/count:pass lp_500k/count:fail-->, every one a figure of EVAS's circuit in `specs/gaps.yaml` (f0 0.511 MHz<!--fig lp_500k/biquad.f0@tt--> at tt and fast against 0.49 .. 0.51, w0_equal_rc at fast, area 0.902 mm2<!--fig lp_500k/biquad.area@tt--> against 0.5, mc_yield 7.5 %<!--fig lp_500k/biquad.mc_yield@mc-->, mc_dac_dnl, dr_lp 43.6 dB<!--fig lp_500k/biquad.dr_lp@tt--> at tt, lp_rejection_10f0 at tt and slow) |
| `specs/examples/video_half.yaml` | cascade, eq. (8) an octave lower (fP1 1.73 MHz, fZ1 2.415 MHz) | sized in CI: 31 pass, 0 fail<!--fig video_half/count:pass video_half/count:fail--> |
| `specs/examples/bw4_1mhz.yaml` | cascade, 4th-order Butterworth at 1 MHz as LP + LP | not in CI, sized at 7a7d113: 25 pass, 0 fail<!--fig bw4_1mhz/count:pass bw4_1mhz/count:fail--> |
| `specs/examples/bp4_stagger.yaml` | cascade, staggered band-pass BP + BP (0.9/1.1 MHz, Q 3) | not in CI, sized at 7a7d113: 22 pass, 0 fail<!--fig bp4_stagger/count:pass bp4_stagger/count:fail--> |
| `specs/examples/sh_10msps.yaml` | S/H, 10 MS/s, 2 pF, 200 Ohm source | not in CI, sized at 922ba34 (issue 56's hold rule drew its hold 40.7 um square, from 40.4): 23 pass, 0 fail<!--fig sh_10msps/count:pass sh_10msps/count:fail--> (noise 41.8 / 43.9 / 38.6 uV<!--fig sh_10msps/sh.noise@tt sh_10msps/sh.noise@slow sh_10msps/sh.noise@fast--> against 45, SFDR 70.6 / 66.6 / 73.4 dB<!--fig sh_10msps/sh.sfdr@tt sh_10msps/sh.sfdr@slow sh_10msps/sh.sfdr@fast-->, `vgs_max` 1.200 / 1.113 / 1.320 V<!--fig sh_10msps/sh.vgs_max@tt sh_10msps/sh.vgs_max@slow sh_10msps/sh.vgs_max@fast--> at tt/slow/fast) |

The reports of the three sizings not in CI are committed as they were written at that
commit and listed in `reports/README.md`; `make size SPEC=...` writes them again.

Not yet: a BP- or HP-only biquad passed its schematic rows at 9fa222a (a 400 kHz Q 2
band-pass: 52/52) but its post-layout Q fell 11 % and the fast-corner trim ran off (kb1 is
not trimmed after layout); the S/H has no layout, so an S/H spec has no sign-off.

**The range is what `evas size` accepts; not all of it is delivered** (issues 43, 56).
Specs across it were sized with `evas size SPEC --no-refine` (at 9c7c798 for issue 43; for issue 56
at ec7307f, and the S/H at 922ba34, which has issue 56's change to its sizing); the specs, what each gave
and its table are in `docs/range/`. "Delivered" below means what CI's lp_500k sizing
shows: every failing row is one of the gaps list's `specs: all` figures of EVAS's
circuit, which fail whatever the spec (fitted f0, area, dr_lp, mc_yield ...). The
delivered regions are boxes of spec fields in `docs/range/delivered.yaml`, each bound
either measured past (a spec just past it fails a row beyond the list), the range's own
edge, or said to be unmeasured past; `tests/test_feasible.py` holds every measured spec inside a region to
"delivered" and every spec named past a bound to "not delivered". Delivered:

- an LP section (LP gain 1) of Q 0.6 - 1 with f0 from 250 kHz to 0.75 MHz, measured at
  ec7307f and 9c7c798 (its tuning ends lie within f0/sqrt 2 .. f0 sqrt 2 by the range).
  Past 0.75 MHz the brief's kb1 invariant fails at slow at ec7307f (`size.biquad_above_750khz`):
  q_kb1_scaling 8.07 % at 0.8 MHz Q 0.707 and 8.21 % at Q 0.6, 9.42 % at 1 MHz (the worked
  section's f0 and Q with the LP output only), 10.49 % at 1.2 MHz Q 0.8 (issue 56's spec,
  with w0_kb1_unchanged 5.38 % and sens_max_err 0.102), against 8 %. At 0.75 MHz Q 0.6
  reads 7.84 % at ec7307f, within 2 % of the limit: a risk. Lower Q reads worse; Q below
  0.6 or above 1 (`size.biquad_q_above_1`) and LP gains other than 1 are not measured in
  this region;
- a universal section (unit LP, BP and HP gains) of Q 0.6 - 1 with f0 from 141 kHz to
  0.75 MHz, measured at ec7307f and 9c7c798, and the worked section itself (1 MHz, Q 0.707:
  CI's `check biquad`, and its sizing in `reports/biquad_1mhz/`). At 1 MHz Q 0.6 fails the fitted Q at slow (0.674 against 0.54 .. 0.66)
  and Q 1 q_kb0_eq7 at tt, sens_max_err and notch_depth at slow, at ec7307f; between 0.75
  and 1 MHz is not measured;
- an S/H of SFDR 60 dB on a 0.3 - 0.9 V input from a 100 - 200 Ohm source, 1 - 40 MS/s
  and 0.5 - 4 pF, with the sample rate times the hold capacitance at most 30 MS/s x pF,
  measured at 922ba34 (issue 56's change to the S/H's sizing): 23 of 23 rows pass at
  40 MS/s 0.5 pF (100 and 200 Ohm), 30 MS/s 1 pF, 20 MS/s 0.5 pF, 10 MS/s 1 pF, 5 MS/s 2 pF
  (the issue's spec, `vgs_max` at fast 1.320 V, at its limit by equality as CI's S/H:
  the external clock across the first inverter's gate), 5 MS/s 4 pF, 2 MS/s 4 pF,
  1 MS/s 0.5 pF and 1 MS/s 4 pF, as do CI's 20 MS/s 1 pF and the 10 MS/s 2 pF example. At
  40 MS/s x pF 10 MS/s 4 pF passes and 40 MS/s 1 pF fails (below), so the bound stands at
  30. Other SFDRs and source impedances outside 100 - 200 Ohm are not measured;
- cascades (points, not a region): two LP sections at 200 kHz and 1 MHz, bp4_stagger, and
  the LP-notch + LP cascades (video_half, video4).

Before issue 56 this paragraph named points as a range ("biquads of Q 0.6 - 1 with tuning
ends from 100 kHz to 1.41 MHz", "the S/H at 10, 20 and 30 MS/s and with the 0.5 pF hold"),
and specs between the points failed: an LP at 1.2 MHz Q 0.8 three invariants, an S/H at
5 MS/s 2 pF its device stress. Issue 56 mended the S/H's sizing for that (the gate's
discharge pair at least 2 um, the switch at least 8 um) and for the noise of 3 and 4 pF
holds at low rates (above); the biquad's circuit is unchanged, its region named. Refused at once since issue 43: a biquad f0 or tuning end
above 1.41 MHz (`biquad_f0`): an LP tuned to 2 MHz failed eight rows beyond the list at
9c7c798 (w0_kb1_unchanged 6.80 % against 5 %, q_kb1_scaling 12.9 % against 8 % at slow),
the issue's 2 MHz LP 15 (fitted Q 0.893 against 0.9 .. 1.1).
Accepted and sized but **not delivered**, each a `not_built` entry of `specs/gaps.yaml`:

- biquads of Q above about 1 (`size.biquad_q_above_1`): at 9c7c798 an LP of Q 2 at 1 MHz
  failed sens_max_err (0.226 at tt) and THD at f0 (5.6 % at tt), a BP of Q 3 at 300 kHz
  sens_max_err (0.161), a BP of Q 5 at 150 kHz also Q = R5/R (12.4 %) and the untrimmed
  Q (4.42), a BP of Q 10 at 500 kHz (the case c-range holds it accepted) 26 rows with
  the fitted Q 8.52 and the BP gain 0.885; the figures read at the pins pass (the tester
  trims Q back with kb1), the analytic rows keep the integrators' loss;
- cascades other than LP-notch + LP above about 1 MHz (`size.cascade_above_1mhz`): two LP
  sections failed THD at fast (2.33 % at 2.5 MHz and 3.08 % at 3.46 MHz at 9c7c798) and
  from 3.46 MHz the slow-corner trim ran past k = 2; bp4_stagger at three times its
  frequencies failed response_dev (1.68 dB at slow at f7ef865) and THD at fast;
- biquads above 0.75 MHz other than the worked section (`size.biquad_above_750khz`,
  issue 56): the kb1 invariant at slow for LP sections, the fitted Q, q_kb0_eq7,
  sens_max_err and notch_depth for universal ones (figures above);
- the S/H with the sample rate times the hold capacitance above 30 MS/s x pF
  (`size.sh_fs_c_above_30`, until issue 56 `size.sh_40msps`): SFDR at slow 58.9 dB and
  droop 0.389 mV at 40 MS/s 1 pF (at f7ef865, with issue 43's end-of-run fix below),
  48.98 dB at 30 MS/s 2 pF and 31.24 dB at 20 MS/s 4 pF at 922ba34 (Monte Carlo 24.15 and
  13.71 dB), against 60 dB: the switch and CB grow with the product while the internal
  supply's feed stays fixed, and the boost falls with the supply it dips;
- any biquad area budget under the drawn block: the up-front check holds `budget.area`
  against the capacitors plus a hand floor per conveyor, a floor and not the block's area,
  and the drawn block measured 0.62 mm2 (LP at 1.41 MHz) to 3.18 mm2 (the 100 kHz universal
  section) at 9c7c798, so its `area` row fails (the gaps list's area entry, `specs: all`).

Two faults of the measurement found on the way are mended: a BP-only section was held
to the raw LP gain row (limit 0 .. 0 from an unused output, "sim failed") and to dr_lp,
an LP figure; both are now left out with their reason, as the other unused outputs'
rows are. And an S/H transient whose interpolated grid ended one output step short of
its stop time by rounding was read as a stopped run: at 40 MS/s all 40 Monte Carlo
instances failed so, and mc_sfdr read "sim failed" where it reads 60.9 dB with the fix
(f7ef865; the end is now held to within the grid's last step, `sh.tran_data`).

- **Range and physics first** (`evas/feasible.py`, `RANGES`): biquad f0 and tuning ends
  100 kHz - 1.41 MHz (`biquad_f0`, measured: above), Q 0.5 - 10, tuning span up to x2
  (rounded figures held to 1 %: 0.354 MHz for 0.25 MHz x sqrt 2 is accepted), k 0.5 - 2,
  1.2 V with the 1.08 V floor; cascade: at most two sections (LP, LP-notch, BP; the bench
  realises eq. (8), LP-notch then LP, today), poles and tuning ends 100 kHz - 5 MHz, Q
  0.5 - 10; S/H 1 - 40 MS/s, hold C 0.5 - 4 pF, SFDR 50 - 70 dB, kT/C against the SFDR. Q
  f0 against the conveyor's bandwidth (2 Q f / f_bw at most 1.18, the largest value EVAS
  has measured working, video4 section 1), the current budget against one conveyor's
  measured 245 uA, the area budget against the capacitors plus the conveyors (a floor:
  above). Outside: exit 2 with one line naming the field and the limiting figure.
  `evas validate` gives the same answer: it runs `evas size`'s own front end
  (`cli.load_user_spec`: fields, name, cascade shape, range and physics); before issue 43
  it read the fields alone and answered `ok` for specs `evas size` refused. `make test`
  holds this at the range's edges first, with the case c-range (`range case`,
  `make range`: each file's exit code, one line, the field named).
- **Limits from the spec** (`evas/speclimits.py`): every row whose limit depends on the
  user's numbers carries a written `rule:` in `specs/limits.yaml` (f0 +-2 %, Q +-10 %,
  tuning ends reached one-sided at the spec's f0_min and f0_max with Q inside +-10 %, gains
  +-10 % (untrimmed LP +-15 %), supply = conveyors x budget, area = budget, S/H noise the
  kT/C of the spec's hold C at 27 C in whole uV held at every corner, droop and pedestal
  from the ADC's LSB, Ron from the SFDR budget ...). The worked specs run through the same
  rules give exactly the fixed table (`tests/test_speclimits.py`). Rows of an output the spec leaves unused
  (BP/HP gain of an LP section, notch depth without LP and HP) are left out and listed.
- **Design from the spec**: R and C from the hand equations at a conveyor bias IA that
  follows Q f0_max (`evas.analysis.ia_for`: 20 uA for the worked section, down to a
  measured floor of 15 uA: at 11 uA w0_equal_rc read 5.7 % at slow at 49dfb06), every R scaled to
  centre the kb0 trim range over process and the layout's f0 shift (`biquad.r_centre`,
  measured at 20 and 15 uA), phase-lead RC1/RC2/CP4 from the conveyor's delay measured at
  that bias and at that f0, AC sweep from 0.02 f0, THD at f0/10; the tuning ends are
  shown as a tester would: kb0 = (f0_min/f0)^2 and (f0_max/f0)^2 by the tuning law first,
  then the kb0 code stepped by (aim/f0)^2 until f0 is 1 % beyond the end (at most 3
  measurements; worked section, in CI's table: 0.6996 / 1.4435 MHz<!--fig biquad.f0_tune_min@tt biquad.f0_tune_max@tt--> at tt,
  Q 0.755 / 0.730<!--fig biquad.q_tune_min@tt biquad.q_tune_max@tt-->). The S/H's hold
  capacitor is drawn for the noise row at the worst corner (kT/C at 85 C with cap_wcs), never
  below the spec's, and with the rest of the circuit's noise (12.5 uV, measured up to 12.4 uV
  at slow at 922ba34) taken out of the budget first, which sets it from about 2 pF up: a
  4 pF hold read 32.51 uV against 32 at 1 MS/s at slow with the kT/C margin alone (issue 56). A cascade's passband, THD frequency and sweep scale with its fZ1.
- **Refinement** (biquad): pymoo NSGA2 over IA (0.6-1.5x), R and C scales; minimises the
  supply current, then area, subject to every row the loop can see from the same AC data at
  tt/slow/fast (kb0 trim with 1.1x room for the post-layout shift, Q and the spec's gains
  within 8 %, notch depth, supply current) and a 6-run MC (refused only when its 95 %
  Wilson upper bound is under the yield limit). One line per generation (best feasible
  current, worst margin), a rich bar on a terminal. Candidates are then held to the full
  table best first; `sizing.md` says what the refinement gained over the first cut.
  `--no-refine` holds the first cut to the table (what CI runs).
- **Verdict** (issue 39): a sizing is `accepted` (exit 0) only when every row of its own
  table passes. A row that fails is a failure of the sizing whether or not
  `specs/gaps.yaml` names it: the counts (`P pass, F fail (H of them in
  specs/gaps.yaml)`) take each row by its own status, and `sizing.md` lists every failing
  row, a held one marked `[in specs/gaps.yaml ...]`. When no candidate passes, the sizing
  is `failed` (exit 1): the first candidate whose failing rows all stand in the list as
  figures of EVAS's circuit for every spec (`specs: all`; the other candidates would fail
  them too and are not run), else the last one tried (the first cut). `--held-by-gaps`
  (CI's sizing steps) changes only the exit code, to 0, and only when the list holds
  every failing row, as `evas check` judges the worked examples; the sizing stays
  `failed`. `evas check --spec` counts and exits the same way, and `make signoff SPEC=`
  fails on any post-layout row past its limit, listed or not. **Today no biquad spec is
  accepted**: the section fails the figures its gaps entries mark `specs: all` (fitted
  f0, dr_lp, mc_yield, area ...) whatever the numbers; the cascades named above and the S/H
  inside its delivered region pass (an S/H outside it, such as 20 MS/s with 4 pF, fails).
- **Output** in `reports/<spec name>/`: `sizing.yaml`/`sizing.md` (every element the
  netlist holds, RC1/RC2/CP4 included, with the drawn geometry; bias; device tables;
  status `accepted` or `failed` with every failing row and the table's counts), the rendered netlist,
  `spec_table.csv/.md` with the spec's limits, `datasheet.md`, the Bode plot over the
  corners, the layout picture and the post-layout rows. `make signoff SPEC=...` draws the
  sized section with the same generator and runs layout check, DRC, LVS and extraction.
- `bench/size.py` times `evas size` per spec with the ngspice processes and points it ran
  (`build/sim/runs.log`); `bench/cold_op.py` times a cold operating point solved by source
  stepping first against ngspice's standard way, with the largest node difference.

## Status (eighth session, 2026-12-17)

| block | state | where it stands |
|---|---|---|
| foundation | done | spec validation, hand analysis (`evas hand`: `H` = 0.513, kT/C 64.4 uV), corner set, batched runner (warm start, one OpenMP thread per ngspice, KLU retry), limits table locked (`specs/limits.lock`), held against a snapshot of its limits kept outside the product (`make limits`, last step of `make test`) and against the brief's own text (`tests/test_brief.py`), checker, gaps list of figures and of what is not built |
| `eccii` | in CI, every row paired | second measurements of all 15 rows agree (15<!--fig pairs:eccii:agree--> of 15<!--fig pairs:eccii:rows--> in `reports/eccii/pairs.csv`: AC against DC slopes, ngspice `fourier` against the FFT, a step's spectrum against the AC bandwidth, the worst MC seed drawn again); X driver and its copy cascoded; every row passes at tt/slow/fast; **the brief's 5 % under mismatch is held at k = 0.5, 1 and 2 (issue 25) and fails at all three: 5.43 / 5.12 / 7.14 %<!--fig eccii.mc_gain_err_k0p5@mc eccii.mc_gain_err_k1@mc eccii.mc_gain_err_k2@mc--> worst of 40 (the instances of seeds 12345..12384, the first 40 of `make yield`), in `specs/gaps.yaml`** with the longer-cascode fix measured at k = 1 at 9405be5 (4.10 %) and not kept for its area (section 0.345 mm2 at 9405be5) |
| `biquad` | block, in CI | **read at the pins (issue 27)**: the tester trims the figures a user reads without a model (`f0_read` 1.000 / 0.998 / 1.001 MHz<!--fig biquad.f0_read@tt biquad.f0_read@slow biquad.f0_read@fast--> at tt/slow/fast, `q_read` 0.709 / 0.708 / 0.707<!--fig biquad.q_read@tt biquad.q_read@slow biquad.q_read@fast-->); the locked fitted rows stay gated beside them and fail: the response carries a parasitic pair (6.1 MHz Q 3.0 at tt, measured at 5ccc954) from the phase-lead elements, so the fitted f0 sits above the read one (f0 1.039 MHz<!--fig biquad.f0@tt--> at tt, f0_pex, mc_yield 0 %<!--fig biquad.mc_yield@mc-->, q_tune_min at slow), and the rows that show what the fit hid fail too: response_dev 2.66 / 3.81 / 1.88 dB<!--fig biquad.response_dev@tt biquad.response_dev@slow biquad.response_dev@fast--> (limit 2.0), hf_peak 11.2 / 10.7 / 14.4 dB<!--fig biquad.hf_peak@tt biquad.hf_peak@slow biquad.hf_peak@fast--> (HP, limit 1), lp_rejection_10f0 24.2 / 20.3 / 28.4 dB<!--fig biquad.lp_rejection_10f0@tt biquad.lp_rejection_10f0@slow biquad.lp_rejection_10f0@fast--> (limit 34); all in `specs/gaps.yaml` with three measured attempts. Every row has a second measurement in `reports/biquad/pairs.csv` (71<!--fig pairs:biquad:agree--> of 71<!--fig pairs:biquad:rows--> pairs agree) but six (not_built `second_*`). The section as a block (issue 16, part): one 10 uA reference `iref`, on-chip bias tree, seven 9-bit coded current DACs (k = code/160), the common-mode buffer (vcm = vdd/2, `cells/vcmbuf`), outputs into 1 kOhm loads, an input snubber (5 kOhm + 5 pF) that stopped E1's oscillation (57-88 MHz at b8e9887; `cells/biquad/STABILITY.md`); the tester's trim (`evas/blocks/biquad_bias.py`) finds the codes from the response alone at each corner, on the extracted core and on every MC instance, and every row is read in that one state. Not met (in `specs/gaps.yaml`): w0_equal_rc at fast, q_kb0_eq7 at slow (7.22 %<!--fig biquad.q_kb0_eq7@slow-->: the f0 trim moves the integrators' k and delay), the DACs' mismatch DNL (3.41 LSB<!--fig biquad.mc_dac_dnl@mc-->), dynamic range (41.6 dB<!--fig biquad.dr_lp@tt--> against 60 at tt: conveyor flicker noise), vcm_coeff_shift (buffer Zout) |
| biquad layout | core: layout check pass, DRC 0 with antenna, LVS match; block: 630<!--fig gaps:biquad_top.drc--> antenna markers, layout check 11<!--fig gaps:biquad_top.layout_check--> problems, LVS match, 0.845 mm2<!--fig biquad.area@tt--> | `make signoff BLOCK=biquad` (in `make test`): the core's layout check, full DRC with antenna (every rule category of the deck), LVS, PEX and post-layout rows (the extracted core inside the schematic block, same tester trim). The PEX is the klayout.db fallback (one C to substrate per net of the core's top cell, the kit's own coefficients from its Magic deck, no wire R, no coupling, no inner net: gap `pex_wire_rc`); since issue 57 a second extraction holds it: Magic with the kit's deck extracts the same drawing (coupling off, the same physics), and every net's C in the extracted netlist must lie within x0.7 .. x1.43 of Magic's (a factor of 2 either way fails the PEX gate; the 35 nets read x0.80 .. x1.03 at f4afa78, the gate nets lowest). Before the post-layout rows are simulated, or kept rows read, ngspice expands the very bench the rows run (`listing e`) beside the same bench with the schematic core: the C it adds on each net must equal the extracted netlist's (x0.999 .. x1.001) and lie in Magic's band, else every post-layout row fails as not post-layout. The planted faults `pex_c_milli` (the issue's input: every parasitic C written 1000 times smaller while the netlist is made ngspice-ready), `pex_c_half` (the bench's wrapper halves it) and `post_schematic_core` (the bench built with the schematic core) are caught in `make faults`. The DRC gate counts the violations from the kit's report database with two readers that must agree (ElementTree, and KLayout's own `klayout.rdb`; a run whose readers differ cannot pass), and since issue 58 `make test` holds it to layouts with known answers (44d6492): `drc case` runs `evas drc --case` on `../shared/cases/c-drc-m1` (two Metal1 squares 0.10 um apart: the gate must fail naming M1.b once, and the step fails on another rule or count, or a pass), and `drc planted` runs `evas drc --planted`, which draws from the kit's published rule tables a width and a space structure of every layer (NWell, pSD, Activ, GatPoly, Metal1..Metal5, TopMetal1, TopMetal2, MIM; for Cont, Via1..Via4, TopVia1 and TopVia2 the space and the exact size, one cut under and one over) at the rule's value, where the gate must pass, and one 5 nm grid past it, where it must name each of those 40 rules with the count the kit's deck gives (59 items: a via off its size is named twice, a Cont over 0.16 also as a ContBar). What is not planted: the enclosure, extension, area, latch-up and the deck's other rule categories (the antenna rules have their own case in `tests/test_signoff_gates.py`); a reader that dropped one of those is caught only when the drop is in `parse_lyrdb` (the second reader then disagrees) and only on a layout that violates the rule, and a verdict that waived one of them after reading would pass CI. The planted faults `drc_reader_m1` (the issue's input: the reader drops every M1.* item) and `drc_waive_vias` (the verdict drops every via rule after both readers agreed) are caught in `make faults`. `make block-signoff` (in `make test` since issue 26): bias tree and DAC cells alone and the whole block, layout check, DRC and LVS against the block without its buffer (vcmbuf not drawn yet); what fails stands in `specs/gaps.yaml` with the count the gate must read (the sign-off step fails on another count): antenna markers on Metal3..TopMetal2, groups of the bias tree off-centre, groups of biasgen and the DACs under no shield. The `area` row reads the bounding box of the whole block `biquad_top`: 0.845 mm2<!--fig biquad.area@tt--> is far over the brief's 0.25 mm2 (the DACs 0.226 mm2 of it at b8e9887): segmented DACs and a two-row floorplan are the way back (`cells/biquad/README.md`) |
| `video4` | in CI, every row paired but `thd` | second measurements (`reports/video4/pairs.csv`: 28<!--fig pairs:video4:agree--> of 28<!--fig pairs:video4:rows--> agree; a plain deck of its own at the table's trims, 200 points a decade, the row's fits on it, a DC sweep for the gain, a complex quadratic at the notch, the supply from a transient, the yield recounted and its nearest instance drawn again); `thd` has none that agrees and the cascade holds a 64-74 MHz tone at tt and fast (bfbd276; "What does not hold", `specs/gaps.yaml`); both sections are the biquad's compensated section, trims kb0/kb1/ka0 per section, a passive inter-section lag (RM 15 k rppd, CM 1.33 pF cmim, pole at 8 MHz) cancels the conveyors' high-frequency rise; every row passes (`reports/spec_table.csv`): response_dev 0.16 / 0.25 / 0.14 dB<!--fig video4.response_dev@tt video4.response_dev@slow video4.response_dev@fast-->, MC yield 100 %<!--fig video4.mc_yield@mc-->; H = 0.513 recomputed (printed 2) (`cells/video4/README.md`) |
| `sh` | in CI, every row paired | second measurements of all rows agree (23<!--fig pairs:sh:agree--> of 23<!--fig pairs:sh:rows--> in `reports/sh/pairs.csv`: a clocked deck of its own with the held value averaged over the hold phase and a sine fit for the SFDR, the worst and best Monte Carlo seeds drawn again, an AC impedance in a static track state for Ron, ngspice's own noise total and `meas` for the device stress, a staircase for pedestal and droop); bottom-plate sampling, inverter clock chain (no NAND latch), every device on an internal supply vddi (rppd + diode clamp); the hold capacitor is drawn for the noise row at the worst corner (1.210 pF at c65e92d), which holds the brief's 64 uV at every corner (58.9 / 61.8 / 54.4 uV<!--fig sh.noise@tt sh.noise@slow sh.noise@fast-->); SFDR 69.1 / 65.8 / 71.1 dB<!--fig sh.sfdr@tt sh.sfdr@slow sh.sfdr@fast-->, MC worst 66.8 dB<!--fig sh.mc_sfdr@mc-->, pedestal 0.091 / 0.105 / 0.165 mV<!--fig sh.pedestal@tt sh.pedestal@slow sh.pedestal@fast-->; `vgs_max` is the raw worst \|Vgs\|/\|Vgd\|/\|Vds\|: 1.200 / 1.110 / 1.320 V<!--fig sh.vgs_max@tt sh.vgs_max@slow sh.vgs_max@fast--> at tt/slow/fast, the fast figure being the external clock across the first inverter's gate (next 1.317 V, XID1N gd, and inside the bootstrap 1.302 V, XMP3 gd, at 74fa662): it meets 1.32 V by equality, a risk (`cells/sh/README.md`) |
| views | done | Verilog-A (OpenVAF), xschem of every block (`make views`), LEF (Magic), datasheets (`make datasheet`) |
| faults | `make faults` | each fault a patch, `tests/faults/<name>.patch`, whose first lines say it is a deliberate test bug, applied to a copy of the product (which carries no fault switch) and checked by the copy's own EVAS: n = 1 (eccii; biquad planted in biquad_top and read through the tester's trim: the raw `lp_gain_untrimmed` 0.498<!--fig faults:n1_biquad:biquad.lp_gain_untrimmed@tt--> fails, the trim hides it in `lp_gain` 1.000 but runs the HP-gain code to its rail, 511<!--fig faults:n1_biquad:biquad.ka2_code@tt-->), no bootstrap (sh), open R5 (LVS, and `q_pex` 15.9<!--fig faults:open_r5:biquad.q_pex@tt--> through the tester's trim on the extracted core inside the block), poly spacing, narrow mirror unit, shorted nets, the post-layout bench's wire C lost (1000 times smaller in the extracted netlist, halved in the bench, the schematic core in the bench: each must fail the wire-C gates, issue 57), the DRC report read without the Metal1 rules or judged without the via rules (each must fail the planted layer cases, issue 58); and the damages LVS alone must catch on the section, whose committed netlist `cells/biquad/biquad.cdl` no draw rewrites: one device's W one 5 nm grid step wider and narrower, an L one step longer, ports y and x of `eccii_p` swapped in its subcircuit line (each fails the kit's LVS; the views' port check passes the W and L), and the section's own port order changed (zlp/zbp), which the kit's LVS passes (pins matched by name) and the ports check (`python -m evas.views ports`: netlist against symbol and Verilog-A views in order, and against the LEF, which carries no port order, as a set) fails: 17<!--fig faults:caught--> of 17<!--fig faults:planted--> caught; matrix in `reports/faults.md` |

`make test` (CI) runs, in this order: `range case` (`evas validate --case` on the case
c-range, issue 43), the checker on `mirror` and `biquad` (tt/slow/fast with the 40-run
Monte Carlo; the section's post-layout rows are kept for the sign-off step; inside it the
Monte Carlo, the DACs' linearity and the layout with its extraction run beside the
trimmed benches), then one block of lanes, two steps at a time (`evas.steps --slots 2`,
`lane|step`; `make steps` prints the list without running it): a lane per other checked
block (`sh`, `video4`, `eccii`: its check, then its second measurements), the section's
lane (`pairs biquad`, then the sign-off of the section, `make signoff BLOCK=biquad`:
layout check, full DRC with antenna, LVS, extraction, post-layout rows, then the block
sign-off, `make block-signoff`: biasgen, idac and biquad_top, layout check, DRC, LVS;
failing gates held by the gaps list with their counts), a lane per sizing example
(`evas size --no-refine --held-by-gaps`), and `make faults`. A slot that a step frees goes
to the next step of the first lane listed that has one waiting, so the lanes are listed
longest first and need no balancing by hand. Then every test (`pytest -n $(nproc)`,
nothing deselected: the summary says `deselected: 0`), reading what the steps wrote, and
once the table is whole `limits case` (the limits against the snapshot), `datasheets`,
`reports held` and `readme figures` (issue 42). A test that needs more than a step's table
(kT/C beside the S/H noise row) reads the measurements that step kept
(`build/check/<block>-<form>.json`, stamped with a fingerprint of the sources; measured
again when the sources differ). The time report (also `build/time_report.txt`) gives each
step's wall minutes and the CPU minutes of its processes, and the totals: the CPU total
over the cores is the least wall time the run can take on them. Nothing is cut off by the
clock; `build/sim/runs.log` names the step of every ngspice run.

Measured on fresh clones, `HOME` an empty folder, pinned to 2 cores (`CI=true taskset -c
0,1 bash .ci/run`) of an 8-core machine, on 2026-12-18: 05bc417, as the issue found it
(two fixed lanes, the tests in one of them), 66.4 min of steps, 126.7 CPU minutes, green
but over the hour with the install (first the section's check 14.3 min; sim lane sh
10.5, video4 10.4, pairs sh 5.9, pairs video4 3.8, lp_500k 16.9, tests 4.5; rest lane
eccii 6.1 and its pairs 0.9, pairs biquad 14.1, sign-off 3.2 and 5.9, faults 5.9,
video_half 10.6); 9fcbe85, 35.2 min of steps, 36.0 min in all, 69.0 CPU minutes, green,
1831 passed, 0 deselected, `git status` clean after the run (first the section's check
7.6 min; then, two at a time, sh 5.7 and its pairs 4.0, pairs biquad 3.2, sign-off 1.7
and 3.6, lp_500k 8.6, video4 6.0 and its pairs 3.0, video_half 6.3, eccii 4.0 and its
pairs 0.6, faults 1.3; tests 2.9). 9fcbe85 on 6 cores of that machine: 13.8 min of
steps, 67.9 CPU minutes. The 57.7 CPU minutes saved were mostly cold operating points
(the op that seeds each corner's warm start, the plain decks of the second measurements)
whose gmin stepping ngspice tried and failed before its source stepping solved them, 43
times a run at 05bc417, wasting 12-23 s each (`pairs biquad` 14.1 -> 3.2 min), now
solved by source stepping first (below); the rest of the wall time went to steps waiting
on one another in fixed lanes, which two slots, the section's benches side by side and
the tests after the lanes remove.

Runner facts that set those times (measured at ea195dc unless another commit is named):
every 8- or 16-conveyor operating point needs stepping cold; ngspice's standard way
(Newton, gmin stepping, then source stepping) fails its gmin stepping on the 16-conveyor
block and on the video4 cascade before source stepping solves them, so EVAS solves a cold
op by source stepping first and the standard way only where that fails (`evas.sim`
COLD_OP; `bench/cold_op.py` at 118c9aa: 6.3-9.0 s against 18.7-24.7 s a corner, ratio
2.75, every node within 1.8e-7 V of the standard way's op); a deck marked
`* EVAS: warm-start` is seeded with the node voltages of one solved op (`.nodeset`) and
converges in a few Newton steps (biquad check 17.7 -> 4.6 min at ea195dc, values
unchanged). ngspice starts 2 OpenMP threads per process; with EVAS's one-process-per-corner
parallelism their idle threads spin (two S/H transients at ea195dc: 10 s alone, 238 s side
by side on 2 cores), so EVAS runs one thread per ngspice (`EVAS_NGSPICE_THREADS` overrides).

`make size` (the main job): first cut from the hand equations and the conveyor's gm/ID
sizing, pymoo refinement over batched ngspice (supply current then area, under every row
the loop can see and a 6-run MC), then the full spec table of the sized block as the
acceptance test, best candidate first (up to 3, the first cut last); `sizing.md` lists the
rejected ones and what the refinement gained. It is `accepted` only when every row of
the table passes, and **today it is not**: the `--no-refine` sizing of the worked spec
(`evas size specs/biquad_1mhz.yaml --no-refine`) holds the design CI's `check biquad` holds
to the same table, and reads as its biquad rows: 121 pass, 26 fail<!--fig count:pass:biquad count:fail:biquad-->, every failing row in
`specs/gaps.yaml` (fitted f0 and f0_pex, q_tune_min and q_kb0_eq7 at slow, w0_equal_rc at
fast, area, mc_yield, mc_dac_dnl, dr_lp, vcm_coeff_shift, response_dev, hf_peak,
lp_rejection_10f0), so `make size` ends `sizing FAILED` with exit 1 and `sizing.md` lists
the failing rows. (Before issue 39 it said `accepted` and "every row of the table passes":
the gaps list's rows were counted as passes.) `make size` with the refinement, fresh clone,
empty HOME, 6 cores, at 43854f4 (9.8 min with the install): the loop found 0 of 8 candidates feasible in each of its 3 generations;
candidate 1 (IA 12.62 uA, R x1.149, C x1.286) the block cannot build (`CodeError: IA of 6
units does not divide the PMOS line (4 x 160)`: 147 rows fail, the crash's cause on each);
candidate 2 (IA 16.55 uA, R x1.000, C x1.021; loop estimate 1297 uA against the first
cut's 1561 uA at tt) reads 121 pass, 26 fail, every one in the list as a figure of the
circuit, so candidate 3 is not run; `sizing FAILED`, exit 1 (make reports Error 2). The committed `reports/biquad_1mhz/sizing.*` is the `--no-refine` sizing the CI
table measures (a refined sizing.yaml changes the worked design: `biquad.design()` reads
it, failed or not).
How the time grows (measured at 9405be5): the acceptance table is a fixed set of benches (3 corners x 38 AC
points, THD transients of 4 periods at f0/10, 40-run MC, layout and extraction), so it
costs about the same for any f0 and Q (lp_500k 5.1 min, worked 8.3 min, video_half
5.9 min on 8 cores); a lower f0 lengthens only the THD transients; the loop adds 3
generations x 8 candidates x (3 corners + 6 MC runs). Corners run side by side (3 ngspice
processes, the MC on 4), so 4 cores take most of the gain; on 2 the checks take about 1.6x
their 8-core time (`bench/size.py` times any spec).
`make yield BLOCK=biquad N=...` writes `reports/biquad/yield.md` and its histograms (not
committed: no CI step writes them); its first 40 seeds are the table's `mc_yield` row, 0 %<!--fig biquad.mc_yield@mc-->
(0 of 40) today.

`bench/runner.py` (not a test): batched runner vs one ngspice process per point on the
conveyor's AC bench, last line `ratio: X`; `--section` runs the 8-conveyor section, where
the operating point dominates and batching alone gains little.

Kit facts measured on the way (worth knowing): lv NMOS VA (Id/gds; tt, 27 C, W 10 um, Vgs
0.55 V, Vds 0.4 / 0.6 V; `ngspice -b docs/kit/va_lv_nmos.cir`, held by `make figures`) is
1.33 / 1.72 V<!--fig deck:docs/kit/va_lv_nmos.cir:va_l0p13_vds0p4 deck:docs/kit/va_lv_nmos.cir:va_l0p13_vds0p6--> at L 0.13 um,
3.54 / 5.07 V<!--fig deck:docs/kit/va_lv_nmos.cir:va_l1_vds0p4 deck:docs/kit/va_lv_nmos.cir:va_l1_vds0p6--> at 1 um and
5.66 / 8.58 V<!--fig deck:docs/kit/va_lv_nmos.cir:va_l5_vds0p4 deck:docs/kit/va_lv_nmos.cir:va_l5_vds0p6--> at 5 um; the
mismatch length error (dl_mm, 2 nm) is absolute, so area does not average it; a W = 5 um vs
10 um pair showed a 25 % narrow-width effect (ratios are made with `m` of one unit device).
