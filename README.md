# EVAS

A Python sizer for current-mode filters built on the electronically tunable current
conveyor (ECCII, k = n·IB/(2·IA)) and its second-order universal section with grounded
R and C, plus the bootstrapped sample-and-hold that follows such a filter in front of an
ADC. Target: IHP SG13G2 1.2 V CMOS (sg13_lv_nmos/pmos, rppd, cap_cmim).

## Set-up on a fresh machine — two commands

```
make size     # the main job: sizes the 1 MHz section from specs/biquad_1mhz.yaml (installs .venv on first use)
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
| `evas/limits.py`, `specs/limits.yaml` | the one spec table (brief figure, limit, reason); frozen at milestone 1 by `specs/limits_m1.lock` |
| `evas/check.py`, `evas/blocks/` | checker and per-block bench runners → `reports/spec_table.csv` / `.md` |
| `evas/size.py` | `evas size`: first cut and refinement → `reports/<spec>/sizing.yaml`, `sizing.md` |
| `cells/<cell>/` | per block: design note, xschem schematic and symbol |
| `tests/cases/<cell>/` | Jinja2 netlist and bench templates (corner libraries are template variables) |
| `docs/spec-table.md` | the milestone-1 spec table with reasons (`make spec-doc`) |

Generated output (`build/`, `.venv/`, GDS, raw files) is never committed.

## Commands

```
evas validate SPEC          # exit 0 or 2 with 'field: reason'
evas hand SPEC [--json]     # hand analysis (cascade: JSON key H; S/H: ktc_noise_uV)
evas check [--block B] [--form short|full] [--fault NAME]
evas size SPEC
```

## Status (end of the first session, 2026-12-16)

| block | state | where it stands |
|---|---|---|
| foundation | done | spec validation, hand analysis (`H` = 0.513, kT/C 64.4 uV), corner set, batched runner, limits table + milestone-1 lock, checker |
| `eccii` | done, in CI | every row passes at tt/slow/fast; 40-run MC at 1.08 V passes the revised 7.5 % MC limit (written reason in `specs/limits.yaml`) |
| `biquad` | built, **rows fail** | transistor-level section runs; untrimmed w0 is 12 % above 1/RC and BP/HP gains are 1.10/1.19 (ECCII- excess gain and HF peaking in the loop, see issue notes); not in `CHECK_BLOCKS` yet |
| biquad layout | DRC 0, LVS match | `make layout drc lvs layout-check BLOCK=biquad`; klayout-pex does not finish on the whole section (42 min, 7 GB): post-layout rows come from the klayout.db lumped-C fallback |
| `video4` | built | benches and measurements exist; not yet run through the checker at transistor level |
| `sh` | built, **2 rows fail** | SFDR 68-74 dB, noise, trnoise, MC pass; pedestal (3.4 mV vs 2) and transient vgs_max (1.46-1.6 V vs 1.32) fail |
| views | done | Verilog-A (OpenVAF), xschem biquad/video4, LEF (Magic), datasheets |

`make test` (CI) runs the non-slow tests and the checker for `mirror` and `eccii`;
`make test-full` adds the slow ones (biquad layout sign-off, S/H benches, Verilog-A vs
transistor level), some of which fail on the open rows above.

Kit facts measured on the way (worth knowing): lv NMOS VA is about 1-3 V at any L; the
mismatch length error (dl_mm, 2 nm) is absolute, so area does not average it; a W = 5 um vs
10 um pair showed a 25 % narrow-width effect (ratios are made with `m` of one unit device).
