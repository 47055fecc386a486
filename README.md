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
