# ---------------------------------------------------------------------------
# Makefile : set-up, study, tests and signoff
# ---------------------------------------------------------------------------
# Commands run the package from src/ with PYTHONPATH, so that a patched copy
# of the project runs its own source and not the one installed in the venv.

VENV    ?= .venv
PYTHON  := $(VENV)/bin/python
MLP     := PYTHONPATH=src $(PYTHON) -m mlp.cli
METHOD  ?= eq1
CORNER  ?= tt

.PHONY: setup study test layout device extract-twins rerun playback sweep disable map path netlist lib signoff signoff-study clean

$(VENV)/done: pyproject.toml
	/usr/bin/python3.13 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/done

test: setup
	PYTHONPATH=src $(PYTHON) -m pytest -q -rxX

# the whole study: every cell of cells/study.toml in every method
TWIN_METHODS  := plain extracted
ELT_METHODS   := eq1 eq1fit magic perimeter split
METHODS       := $(TWIN_METHODS) $(ELT_METHODS)
OTHER_METHODS := eq1fit magic perimeter split

layout: setup
	$(MLP) layout --corner $(CORNER)
	$(MLP) extract --corner $(CORNER)

device: setup
	$(MLP) device --corner $(CORNER)

# netlists of the twins from the kit's layout, the ones signoff simulates
extract-twins: setup
	$(MLP) extract-twins

# every cell in every method on one pool of workers, the libraries and the verdict
REPORT ?=
study: setup
	$(MLP) study --kit sky130A --corner $(CORNER) $(if $(REPORT),--report $(REPORT))

rerun: setup
	status=0; for method in $(METHODS); do \
	    $(MLP) rerun --method $$method --corner $(CORNER) || status=1; \
	done; exit $$status

# written capacitance against direct runs off the grid; every method is run, then any miss fails
PLAYBACK_METHODS ?= $(METHODS)
PLAYBACK_CELLS   ?=
playback:
	status=0; for method in $(PLAYBACK_METHODS); do \
	    $(MLP) playback --method $$method $(foreach cell,$(PLAYBACK_CELLS),--cell $(cell)) --corner $(CORNER) \
	        || status=1; \
	done; exit $$status

# written delay and slew tables against direct runs at every interval midpoint; any miss fails
sweep:
	status=0; for method in $(METHODS); do \
	    $(MLP) sweep --method $$method --corner $(CORNER) || status=1; \
	done; exit $$status

# the twin's disable tables against the kit's, one point against a second simulation, and the
# arcs that every written library leaves out
disable: setup
	$(MLP) disable --corner $(CORNER)

# Yosys maps the small design with each method's library and reads each per-cell file
map:
	status=0; for method in $(METHODS); do \
	    $(MLP) map --method $$method --corner $(CORNER) || status=1; \
	done; exit $$status

# timed paths: OpenSTA with SPEF and SDF against ngspice, every ELT method and the plain twins
path:
	$(MLP) path --corner $(CORNER)

netlist:
	$(MLP) netlist --method $(METHOD) --corner $(CORNER)

lib:
	$(MLP) lib --method $(METHOD) --corner $(CORNER)

signoff:
	status=0; \
	signoff run signoff/twins.toml || status=1; \
	signoff run signoff/twins_extracted.toml || status=1; \
	signoff run signoff/elt.toml || status=1; \
	for method in $(OTHER_METHODS); do signoff run signoff/elt_methods.toml -D method=$$method || status=1; done; \
	signoff run signoff/unit_elt.toml || status=1; \
	exit $$status

# The study, the checks on its build and signoff on every library, as CI runs them. Every step runs
# and any failure fails the target at the end. Each step's time and last line go to
# build/signoff/study-run.txt, which the report, written last, quotes.
RECORD := build/signoff/study-run.txt
RUN    := env PYTHONPATH=src $(PYTHON) -m mlp.cli

signoff-study: SHELL := /bin/bash
signoff-study: setup
	mkdir -p build/signoff
	echo "make signoff-study at commit $$(git describe --always --dirty), corner $(CORNER)" > $(RECORD).new
	status=0; \
	record() { \
	    local name=$$1; shift; local start=$$SECONDS; \
	    "$$@" 2>&1 | tee build/signoff/last.out; local code=$${PIPESTATUS[0]}; \
	    echo "$$name (exit $$code, $$((SECONDS - start)) s): $$(tail -n 1 build/signoff/last.out)" >> $(RECORD).new; \
	    [ $$code = 0 ] || status=1; \
	}; \
	record "mlp layout" $(RUN) layout --corner $(CORNER); \
	record "mlp extract" $(RUN) extract --corner $(CORNER); \
	record "mlp study" $(RUN) study --kit sky130A --corner $(CORNER); \
	for method in $(METHODS); do \
	    record "mlp rerun --method $$method" $(RUN) rerun --method $$method --corner $(CORNER); \
	    record "mlp playback --method $$method" $(RUN) playback --method $$method --corner $(CORNER); \
	    record "mlp sweep --method $$method" $(RUN) sweep --method $$method --corner $(CORNER); \
	    record "mlp map --method $$method" $(RUN) map --method $$method --corner $(CORNER); \
	done; \
	record "mlp path" $(RUN) path --corner $(CORNER) --report reports; \
	record "mlp disable" $(RUN) disable --corner $(CORNER); \
	record "mlp device" $(RUN) device --corner $(CORNER); \
	record "signoff run signoff/twins.toml" signoff run signoff/twins.toml; \
	record "signoff run signoff/twins_extracted.toml" signoff run signoff/twins_extracted.toml; \
	record "signoff run signoff/elt.toml" signoff run signoff/elt.toml; \
	for method in $(OTHER_METHODS); do \
	    record "signoff run signoff/elt_methods.toml -D method=$$method" \
	        signoff run signoff/elt_methods.toml -D method=$$method; \
	done; \
	record "signoff run signoff/unit_elt.toml" signoff run signoff/unit_elt.toml; \
	sha256sum build/lib/$(CORNER)/library/*.lib >> $(RECORD).new; \
	mv $(RECORD).new $(RECORD); \
	$(RUN) study --kit sky130A --corner $(CORNER) --report reports --report-only || status=1; \
	cat $(RECORD); exit $$status

clean:
	rm -rf build
