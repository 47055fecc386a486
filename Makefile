# EVAS — every target documents itself: `make help`.
SHELL      := /bin/bash
PY         ?= python3
VENV       := .venv
EVAS       := $(VENV)/bin/evas
PYTEST     := $(VENV)/bin/pytest
STAMP      := $(VENV)/.stamp
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
BLOCK      ?= biquad
FORM       ?= short
N          ?= 1000
SPEC       ?= specs/biquad_1mhz.yaml
JOBS       ?= $(shell nproc)
# blocks whose benches CI runs through the checker: every block
CHECK_BLOCKS ?= mirror eccii biquad video4 sh
# unseen specs CI sizes (first cut held to the spec's own table, short form): one biquad
# and one cascade; bw4_1mhz, bp4_stagger and sh_10msps are sized by `make size SPEC=...`
# outside CI (their committed reports are listed in reports/README.md with the commit)
SIZE_EXAMPLES ?= specs/examples/lp_500k.yaml specs/examples/video_half.yaml
# the case file of rows once met (issue 40), beside the record specs/met_rows.csv, relative
# to the checkout (the folder `shared` sits beside it); a missing file fails `make met`
# (exit 2). Not in `make test` yet: the table CI writes misses met biquad rows (README)
MET_CASE ?= ../shared/cases/c-met-rows/met_rows.csv
# the snapshot of every row's limit as locked at 921b0c7 (issue 41), kept outside the
# product so that a change of specs/limits.yaml and specs/limits.lock together cannot
# rewrite it; `make test` ends by holding the table and the run's spec_table.csv against it
# (a missing or unreadable file fails that step: evas limits exits 2)
LIMITS_CASE ?= ../shared/cases/c-limits/limits_snapshot.csv
# the specs at the edges of EVAS's range with the exit code `evas validate` must give each
# (issue 43); `make test` runs it first (`range case`, a second per file)
RANGE_CASE ?= ../shared/cases/c-range/expected.csv

.DEFAULT_GOAL := help

include mk/signoff.mk
include mk/views.mk

help: ## List the targets (this text)
	@grep -hE '^[a-zA-Z_-]+:.*## ' $(MAKEFILE_LIST) | awk 'BEGIN{FS=":.*## "}{printf "  make %-12s %s\n",$$1,$$2}'

$(STAMP): pyproject.toml
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[dev,signoff]'
	touch $@

install: $(STAMP) ## Create .venv and install EVAS with everything `evas size` and the tests import (klayout module included) from PyPI

size: $(STAMP) $(SIGNOFF_STAMP) ## Main job: size the 1 MHz section from specs/biquad_1mhz.yaml (SPEC=… to change); its acceptance table draws the layout (klayout module)
	$(EVAS) size $(SPEC)

# CI's steps: the section checked first (its post-layout rows are kept for the sign-off
# step), then two lanes side by side, each about half of the rest: *sim* (the S/H and
# cascade checks, the first sizing example, then every test, reading what the steps
# wrote; a result not yet written when a test asks for it is measured by the test) and
# *rest* (the conveyor's check, sign-off of biquad and biquad_top, the planted faults,
# the other sizing examples), then, once every lane has ended and the table is whole, the
# limits held against LIMITS_CASE (`limits case`), the datasheets written from the table
# (`datasheets`), every committed report held to what this run wrote (`reports held`) and
# every figure of the README to the files the run wrote (`readme figures`; evas.figures)
# blocks whose every figure has a second, independent measurement (evas.pairs, issue 27);
# each `pairs` step reads what its block's check step kept
PAIR_BLOCKS  := eccii biquad sh video4
FIRST_CHECKS := $(filter mirror biquad,$(CHECK_BLOCKS))
SIM_CHECKS   := $(filter sh,$(CHECK_BLOCKS)) $(filter video4,$(CHECK_BLOCKS))
REST_CHECKS  := $(filter-out $(FIRST_CHECKS) $(SIM_CHECKS),$(CHECK_BLOCKS))
# a block's pairs run in the lane of its check, after it (the sim lane's before its tests)
SIM_PAIRS    := $(filter $(PAIR_BLOCKS),$(SIM_CHECKS))
REST_PAIRS   := $(filter-out $(SIM_PAIRS),$(filter $(PAIR_BLOCKS),$(CHECK_BLOCKS)))

test: $(STAMP) $(SIGNOFF_STAMP) $(KPEX_STAMP) ## What CI runs: checker (tt/slow/fast + MC) per CHECK_BLOCKS, the SIZE_EXAMPLES sized, biquad and biquad_top sign-off, planted faults, every test (none deselected; they read what the steps wrote); time report
	$(EVAS_PY) -m evas.steps \
	  "range case=$(EVAS) validate --case $(RANGE_CASE)" \
	  $(foreach b,$(FIRST_CHECKS),"check $(b)=$(EVAS) check --block $(b) --form short") \
	  $(foreach b,$(SIM_CHECKS),"sim|check $(b)=$(EVAS) check --block $(b) --form short") \
	  $(foreach b,$(SIM_PAIRS),"sim|pairs $(b)=$(EVAS) pairs --block $(b)") \
	  $(foreach s,$(firstword $(SIZE_EXAMPLES)),"sim|size $(notdir $(basename $(s)))=$(EVAS) size $(s) --no-refine --held-by-gaps") \
	  "sim|tests=$(PYTEST) -n $(JOBS) --dist loadfile -q -ra tests" \
	  $(foreach b,$(REST_CHECKS),"rest|check $(b)=$(EVAS) check --block $(b) --form short") \
	  $(foreach b,$(REST_PAIRS),"rest|pairs $(b)=$(EVAS) pairs --block $(b)") \
	  "rest|signoff biquad=$(MAKE) --no-print-directory signoff BLOCK=biquad" \
	  "rest|signoff biquad_top=$(MAKE) --no-print-directory block-signoff BLOCK=biquad" \
	  "rest|faults=$(EVAS) faults" \
	  $(foreach s,$(wordlist 2,99,$(SIZE_EXAMPLES)),"rest|size $(notdir $(basename $(s)))=$(EVAS) size $(s) --no-refine --held-by-gaps") \
	  "limits case=$(EVAS) limits --snapshot $(LIMITS_CASE) --table reports/spec_table.csv" \
	  "datasheets=$(VIEWS_PY) datasheet" \
	  "reports held=$(EVAS) figures --reports --since build/steps/started" \
	  "readme figures=$(EVAS) figures --readme README.md"

figures: $(STAMP) ## Hold the README's figures against the files the runs wrote (reports/, specs/gaps.yaml, the kit decks) and the index of reports/README.md; `make test` also holds every committed report to what it wrote
	$(EVAS) figures --readme README.md
	$(EVAS) figures --reports

limits: $(STAMP) ## Hold specs/limits.yaml, its rules and reports/spec_table.csv against LIMITS_CASE, the limits as locked at 921b0c7 kept outside the product; exit 1 on a row absent, loosened or of another unit or corner set
	$(EVAS) limits --snapshot $(LIMITS_CASE) --table reports/spec_table.csv

met: $(STAMP) ## Hold reports/spec_table.csv against every row once met (specs/met_rows.csv and MET_CASE); exit 1 on a met row absent, unmeasured or failing (biquad rows fail today: README)
	$(EVAS) met --rows specs/met_rows.csv $(MET_CASE)

check: $(STAMP) ## Run the benches of BLOCK at the corner set (FORM=short|full) and write reports/spec_table.*
	$(EVAS) check --block $(BLOCK) --form $(FORM)

pairs: $(STAMP) ## Second, independent measurement of every figure of BLOCK (eccii, biquad, sh, video4) against its row: reports/BLOCK/pairs.csv
	$(EVAS) pairs --block $(BLOCK)

corners: $(STAMP) ## Full-form corner run of BLOCK (all corners incl. sf/fs)
	$(EVAS) check --block $(BLOCK) --form full

yield: $(STAMP) ## Monte Carlo yield at 1.08 V: BLOCK=… N=… (resumes an interrupted run)
	$(EVAS) yield --block $(BLOCK) -n $(N)

faults: $(STAMP) $(SIGNOFF_STAMP) ## Planted faults alone (fresh folders), fault matrix in reports/faults.md
	$(EVAS) faults

hand: $(STAMP) ## Hand analysis of SPEC as JSON
	$(EVAS) hand $(SPEC) --json

validate: $(STAMP) ## Validate SPEC as `evas size` takes it (fields, then range and physics: exit 0 or 2 with one line)
	$(EVAS) validate $(SPEC)

range: $(STAMP) ## Run `evas validate` on every spec of RANGE_CASE and hold each exit code, line and field named
	$(EVAS) validate --case $(RANGE_CASE)

spec-doc: $(STAMP) ## Regenerate docs/spec-table.md from specs/limits.yaml
	$(VENV)/bin/python -c 'from evas import limits; open("docs/spec-table.md","w").write(limits.render_md())'

clean: ## Remove generated build output (build/)
	rm -rf build

.PHONY: help install size test check corners yield faults hand validate range spec-doc clean met limits figures
