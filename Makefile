# ---------------------------------------------------------------------------
# Makefile : set-up, study, tests and the CI sample
# ---------------------------------------------------------------------------
# Commands run the package from src/ with PYTHONPATH, so that a patched copy
# of the project runs its own source and not the one installed in the venv.

VENV    ?= .venv
PYTHON  := $(VENV)/bin/python
MLP     := PYTHONPATH=src $(PYTHON) -m mlp.cli
METHOD  ?= eq1
CORNER  ?= tt

.PHONY: setup study test layout device extract-twins sample rerun playback sweep disable map netlist lib signoff signoff-study clean

$(VENV)/done: pyproject.toml
	/usr/bin/python3.13 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/done

test: setup
	PYTHONPATH=src $(PYTHON) -m pytest -q -rxX

# CI sample: the cells of each method are cli.SAMPLE's
TWIN_METHODS  := plain extracted
ELT_METHODS   := eq1 eq1fit
DRAWN_METHODS := magic perimeter split
OTHER_METHODS := eq1fit magic perimeter split

layout: setup
	$(MLP) layout --corner $(CORNER)
	$(MLP) extract --corner $(CORNER)

device: setup
	$(MLP) device --corner $(CORNER)

# netlists of the twins from the kit's layout, the ones signoff simulates
extract-twins: setup
	$(MLP) extract-twins

sample: layout extract-twins
	for method in $(TWIN_METHODS) $(ELT_METHODS) $(DRAWN_METHODS); do \
	    $(MLP) char --method $$method --corner $(CORNER) || exit 1; \
	done

rerun: setup
	for method in $(TWIN_METHODS) $(ELT_METHODS) $(DRAWN_METHODS); do \
	    $(MLP) rerun --method $$method --corner $(CORNER) || exit 1; \
	done

# written capacitance against direct runs off the grid; every method is run, then any miss fails
PLAYBACK_METHODS ?= $(TWIN_METHODS) $(ELT_METHODS) $(DRAWN_METHODS)
PLAYBACK_CELLS   ?=
playback:
	status=0; for method in $(PLAYBACK_METHODS); do \
	    $(MLP) playback --method $$method $(foreach cell,$(PLAYBACK_CELLS),--cell $(cell)) --corner $(CORNER) \
	        || status=1; \
	done; exit $$status

# written delay and slew tables against direct runs at every interval midpoint; any miss fails
sweep:
	status=0; for method in $(TWIN_METHODS) $(ELT_METHODS) $(DRAWN_METHODS); do \
	    $(MLP) sweep --method $$method --corner $(CORNER) || status=1; \
	done; exit $$status

# the twin's disable tables against the kit's, one point against a second simulation, and the
# arcs that every written library leaves out
disable: setup
	$(MLP) disable --corner $(CORNER)

# Yosys maps the small design with each method's library and reads each per-cell file
map:
	status=0; for method in $(TWIN_METHODS) $(ELT_METHODS) $(DRAWN_METHODS); do \
	    $(MLP) map --method $$method --corner $(CORNER) || status=1; \
	done; exit $$status

netlist:
	$(MLP) netlist --method $(METHOD) --corner $(CORNER)

lib:
	$(MLP) lib --method $(METHOD) --corner $(CORNER)

signoff:
	signoff run signoff/twins.toml
	signoff run signoff/twins_extracted.toml
	signoff run signoff/elt.toml
	for method in $(OTHER_METHODS); do signoff run signoff/elt_methods.toml -D method=$$method || exit 1; done
	signoff run signoff/unit_elt.toml

# The whole study on its own build folder: every cell in every method (cli.STUDY), the checks of
# the earlier steps on that build, signoff on every method's library, and the report, written last
# so that it names this run. Every step runs; any failure fails the target at the end. The last
# line of each step is recorded in build/study/signoff/study-run.txt, which the report quotes.
STUDY_BUILD   := build/study
STUDY_CLI     := env PYTHONPATH=src MLP_BUILD=$(STUDY_BUILD) $(PYTHON) -m mlp.cli
STUDY_METHODS := $(TWIN_METHODS) $(ELT_METHODS) $(DRAWN_METHODS)
STUDY_LIB_METHODS := eq1 $(OTHER_METHODS)
STUDY_RECORD  := $(STUDY_BUILD)/signoff/study-run.txt

study: setup
	$(STUDY_CLI) study --kit sky130A --corner $(CORNER) --report reports

signoff-study: SHELL := /bin/bash
signoff-study: setup
	mkdir -p $(STUDY_BUILD)/signoff
	echo "make signoff-study at commit $$(git describe --always --dirty), corner $(CORNER)" > $(STUDY_RECORD).new
	status=0; \
	record() { \
	    local name=$$1; shift; \
	    "$$@" 2>&1 | tee $(STUDY_BUILD)/signoff/last.out; local code=$${PIPESTATUS[0]}; \
	    echo "$$name (exit $$code): $$(tail -n 1 $(STUDY_BUILD)/signoff/last.out)" >> $(STUDY_RECORD).new; \
	    [ $$code = 0 ] || status=1; \
	}; \
	record "mlp study" $(STUDY_CLI) study --kit sky130A --corner $(CORNER); \
	for method in $(STUDY_METHODS); do \
	    record "mlp rerun --method $$method --all" $(STUDY_CLI) rerun --method $$method --all --corner $(CORNER); \
	    record "mlp playback --method $$method --all" $(STUDY_CLI) playback --method $$method --all --corner $(CORNER); \
	    record "mlp sweep --method $$method --all" $(STUDY_CLI) sweep --method $$method --all --corner $(CORNER); \
	    record "mlp map --method $$method --all" $(STUDY_CLI) map --method $$method --all --corner $(CORNER); \
	done; \
	record "mlp disable --all" $(STUDY_CLI) disable --all --corner $(CORNER); \
	record "mlp device" $(STUDY_CLI) device --corner $(CORNER); \
	record "signoff run signoff/twins_study.toml" signoff run signoff/twins_study.toml; \
	record "signoff run signoff/twins_extracted_study.toml" signoff run signoff/twins_extracted_study.toml; \
	for method in $(STUDY_LIB_METHODS); do \
	    record "signoff run signoff/elt_study.toml -D method=$$method" \
	        signoff run signoff/elt_study.toml -D method=$$method; \
	done; \
	sha256sum $(STUDY_BUILD)/lib/$(CORNER)/library/*.lib >> $(STUDY_RECORD).new; \
	mv $(STUDY_RECORD).new $(STUDY_RECORD); \
	$(STUDY_CLI) study --kit sky130A --corner $(CORNER) --report reports || status=1; \
	cat $(STUDY_RECORD); exit $$status

clean:
	rm -rf build
