# Hand-over views and datasheets (evas/views.py). Included by the Makefile.
VIEWS_PY := $(VENV)/bin/python -m evas.views

views: $(STAMP) ## Regenerate hand-over views: Verilog-A (.osdi under build/va), biquad.spice, xschem eccii/biquad/video4/sh, LEF (Magic), the section's LVS schematics cells/biquad/*.cdl
	$(VIEWS_PY) all

va: $(STAMP) ## Compile cells/eccii/eccii.va with OpenVAF into build/va/eccii.osdi and rewrite cells/biquad/biquad.spice
	$(VIEWS_PY) va

datasheet: $(STAMP) ## Write reports/<block>/datasheet.md for every block from reports/spec_table.csv and reports/<block>/*.png
	$(VIEWS_PY) datasheet

.PHONY: views va datasheet

va-compare: $(STAMP) ## Verilog-A vs transistor-level section at tt, kb0 = 0.5/1/2 (errors, build/views/va_vs_tl.png)
	$(VIEWS_PY) vacmp

.PHONY: va-compare
