# EVAS sign-off: layout, DRC, LVS, PEX for BLOCK (included by the Makefile).
# A block is signed off from cells/$(BLOCK)/: layout.py (klayout -zz generator),
# $(BLOCK).cdl (schematic netlist). Everything generated goes to build/signoff/$(BLOCK)/.
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SIGNOFF_DIR    := build/signoff/$(BLOCK)
GDS            := $(SIGNOFF_DIR)/$(BLOCK).gds
CDL            := cells/$(BLOCK)/$(BLOCK).cdl
# klayout-pex 0.6.12 did not finish on the whole biquad (42 min, 7 GB): the section uses
# the klayout.db R/C fallback until that is solved; small cells use klayout-pex.
PEX_ENGINE     ?= $(if $(filter biquad video4,$(BLOCK)),kdb,auto)
# klayout-pex installs on Python 3.12 only: found at run time (mk/find-python312)
KPEX_PY        ?= $(shell mk/find-python312)
KPEX_VENV      := build/kpex-venv
KPEX_STAMP     := $(KPEX_VENV)/.stamp
SIGNOFF_STAMP  := $(VENV)/.signoff-stamp
EVAS_PY        := $(VENV)/bin/python
export EVAS_KPEX := $(abspath $(KPEX_VENV))/bin/kpex

# klayout (Python module), pandas, docopt: for the kit's run_drc.py / run_lvs.py and evas.signoff
$(SIGNOFF_STAMP): $(STAMP) pyproject.toml
	$(VENV)/bin/pip install -q -e '.[dev,signoff]'
	touch $@

# klayout-pex in its own Python 3.12 venv (it pins its own klayout module)
$(KPEX_STAMP):
	@test -n "$(KPEX_PY)" || { echo "kpex-venv: no Python 3.12 (mk/find-python312); set KPEX_PYTHON" >&2; exit 1; }
	$(KPEX_PY) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q --upgrade pip
	$(KPEX_VENV)/bin/pip install -q 'klayout-pex==0.6.12'
	touch $@

install-signoff: $(SIGNOFF_STAMP) ## Install the signoff extra (klayout, pandas, docopt) into .venv

kpex-venv: $(KPEX_STAMP) ## Install klayout-pex into build/kpex-venv (Python 3.12)

layout: $(SIGNOFF_STAMP) ## Draw BLOCK (klayout -zz -r cells/BLOCK/layout.py) into build/signoff/BLOCK/
	$(EVAS_PY) -m evas.signoff draw $(BLOCK) --out $(GDS)

drc: layout ## Kit full DRC deck with antenna (no density) on BLOCK; fails on any violation or a short deck
	$(EVAS_PY) -m evas.signoff drc $(GDS) --cell $(BLOCK) --out $(SIGNOFF_DIR)/drc

lvs: layout ## Kit LVS (deep) of BLOCK against cells/BLOCK/BLOCK.cdl; fails unless match
	$(EVAS_PY) -m evas.signoff lvs $(GDS) $(CDL) --cell $(BLOCK) --out $(SIGNOFF_DIR)/lvs

layout-check: layout ## Guard rings closed, shield present, matched groups common-centroid
	$(EVAS_PY) -m evas.signoff layout-check $(GDS) --cell $(BLOCK)

pex: layout $(KPEX_STAMP) ## klayout-pex 2.5D RC (or klayout.db lumped C) extraction of BLOCK, checked against the schematic and its wire C per net against Magic's extraction with the kit's deck
	$(EVAS_PY) -m evas.signoff pex $(GDS) $(CDL) --cell $(BLOCK) --out $(SIGNOFF_DIR)/pex --engine $(PEX_ENGINE)

# SPEC=… on the command line signs off the section sized for that spec instead of BLOCK
SIGNOFF_SPEC   := $(if $(filter command line,$(origin SPEC)),$(SPEC))

signoff: $(if $(SIGNOFF_SPEC),$(SIGNOFF_STAMP),layout) $(KPEX_STAMP) ## layout + layout-check + DRC + LVS + PEX of BLOCK (+ post-layout rows for biquad), or of the section sized for SPEC=…; a failing layout gate passes only as listed in specs/gaps.yaml with its count
ifneq ($(SIGNOFF_SPEC),)
	$(VENV)/bin/evas signoff-spec $(SIGNOFF_SPEC)
else
	$(EVAS_PY) -m evas.signoff all $(GDS) $(CDL) --cell $(BLOCK) --out $(SIGNOFF_DIR) --engine $(PEX_ENGINE)
	@if [ -f cells/$(BLOCK)/post.py ]; then $(EVAS_PY) cells/$(BLOCK)/post.py --pex $(SIGNOFF_DIR)/pex/$(BLOCK)_pex.spice --check; fi
endif

block-signoff: $(SIGNOFF_STAMP) ## The block around the core (biquad_top): bias tree and DAC cells alone, then the whole block: layout check + full DRC with antenna + LVS; a failing gate passes only as listed in specs/gaps.yaml with its count
	$(EVAS_PY) -m evas.signoff block $(BLOCK) --out $(SIGNOFF_DIR)/block

.PHONY: block-signoff install-signoff kpex-venv layout drc lvs layout-check pex signoff
