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
# layouts with known DRC answers (issue 58): `make test` runs the DRC gate on each and holds
# the rules and counts it names (`drc case`), and on the planted layer cases of
# evas.drccase (`drc planted`: width, space and cut size of every layer at the rule and one
# grid past it); a missing file fails the step (exit 2)
DRC_CASE ?= ../shared/cases/c-drc-m1/expected.csv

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
# step), then one block of lanes run STEP_SLOTS at a time (evas.steps --slots): a lane per
# other checked block (its check, then its second measurements), a lane per sizing example,
# the section's lane (its second measurements, which read the drawn block, then its
# sign-off, which draws it again: one after the other), the planted faults; a slot that a
# step frees goes to the next waiting step of the first lane listed, so the lanes are
# listed longest first (by the CPU column of the time report) and need no balancing by
# hand. Then, with every step's results written, every test (`pytest -n`
# on all cores; a result a test needs that no step wrote is measured by the test), and
# once the table is whole the limits held against LIMITS_CASE (`limits case`), the
# datasheets written from the table (`datasheets`), every committed report held to what
# this run wrote (`reports held`) and every figure of the README to the files the run
# wrote (`readme figures`; evas.figures)
# blocks whose every figure has a second, independent measurement (evas.pairs, issue 27);
# each `pairs` step reads what its block's check step kept
PAIR_BLOCKS  := eccii biquad sh video4
FIRST_CHECKS := $(filter mirror biquad,$(CHECK_BLOCKS))
LANE_CHECKS  := $(filter sh,$(CHECK_BLOCKS)) $(filter video4,$(CHECK_BLOCKS)) \
                $(filter-out $(FIRST_CHECKS) sh video4,$(CHECK_BLOCKS))
# steps at a time in the lanes' block: two keep a 2-core machine busy through the serial
# parts of a step (its last corner, an extraction), and each step runs one ngspice per
# core of its own
STEP_SLOTS   ?= 2
lane_check    = "$(1)|check $(1)=$(EVAS) check --block $(1) --form short" \
                $(if $(filter $(1),$(PAIR_BLOCKS)),"$(1)|pairs $(1)=$(EVAS) pairs --block $(1)")
lane_size     = "$(notdir $(basename $(1)))|size $(notdir $(basename $(1)))=$(EVAS) size $(1) --no-refine --held-by-gaps"

TEST_STEPS = \
	  "range case=$(EVAS) validate --case $(RANGE_CASE)" \
	  $(foreach b,$(FIRST_CHECKS),"check $(b)=$(EVAS) check --block $(b) --form short") \
	  $(call lane_check,$(word 1,$(LANE_CHECKS))) \
	  $(if $(filter biquad,$(FIRST_CHECKS)),$(if $(filter biquad,$(PAIR_BLOCKS)),"biquad|pairs biquad=$(EVAS) pairs --block biquad")) \
	  "biquad|signoff biquad=$(MAKE) --no-print-directory signoff BLOCK=biquad" \
	  "biquad|signoff biquad_top=$(MAKE) --no-print-directory block-signoff BLOCK=biquad" \
	  $(foreach s,$(firstword $(SIZE_EXAMPLES)),$(call lane_size,$(s))) \
	  $(foreach b,$(wordlist 2,2,$(LANE_CHECKS)),$(call lane_check,$(b))) \
	  $(foreach s,$(wordlist 2,99,$(SIZE_EXAMPLES)),$(call lane_size,$(s))) \
	  $(foreach b,$(wordlist 3,99,$(LANE_CHECKS)),$(call lane_check,$(b))) \
	  "faults|faults=$(EVAS) faults" \
	  "drc|drc case=$(EVAS) drc --case $(DRC_CASE)" \
	  "drc|drc planted=$(EVAS) drc --planted" \
	  "tests=$(PYTEST) -n $(JOBS) --dist loadfile -q -ra tests" \
	  "limits case=$(EVAS) limits --snapshot $(LIMITS_CASE) --table reports/spec_table.csv" \
	  "datasheets=$(VIEWS_PY) datasheet" \
	  "reports held=$(EVAS) figures --reports --since build/steps/started" \
	  "readme figures=$(EVAS) figures --readme README.md"

test: $(STAMP) $(SIGNOFF_STAMP) $(KPEX_STAMP) ## What CI runs: checker (tt/slow/fast + MC) per CHECK_BLOCKS, the SIZE_EXAMPLES sized, biquad and biquad_top sign-off, planted faults, every test (none deselected; they read what the steps wrote); time report
	$(EVAS_PY) -m evas.steps --slots $(STEP_SLOTS) $(TEST_STEPS)

steps: ## Print the steps `make test` runs, in order (lane|name=command; a lane's steps one after another, STEP_SLOTS of the lanes at a time), without running them
	@for s in $(TEST_STEPS); do echo "$$s"; done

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

faults: $(STAMP) $(SIGNOFF_STAMP) ## Planted faults: each patch tests/faults/*.patch (a deliberate test bug) applied to a copy of the product in build/faults/, checked by the copy; matrix in reports/faults.md
	$(EVAS) faults

hand: $(STAMP) ## Hand analysis of SPEC as JSON
	$(EVAS) hand $(SPEC) --json

validate: $(STAMP) ## Validate SPEC as `evas size` takes it (fields, then range and physics: exit 0 or 2 with one line)
	$(EVAS) validate $(SPEC)

drc-case: $(STAMP) $(SIGNOFF_STAMP) ## Run the DRC gate on every layout of DRC_CASE (file,cell,rule,violations) and on the planted layer cases; exit 1 when one names other rules or counts
	$(EVAS) drc --case $(DRC_CASE)
	$(EVAS) drc --planted

range: $(STAMP) ## Run `evas validate` on every spec of RANGE_CASE and hold each exit code, line and field named
	$(EVAS) validate --case $(RANGE_CASE)

spec-doc: $(STAMP) ## Regenerate docs/spec-table.md from specs/limits.yaml
	$(VENV)/bin/python -c 'from evas import limits; open("docs/spec-table.md","w").write(limits.render_md())'

clean: ## Remove generated build output (build/)
	rm -rf build

.PHONY: help install size test steps check corners yield faults hand validate range spec-doc clean met limits figures
