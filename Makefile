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

.PHONY: setup study test layout device extract-twins rerun playback sweep disable map path netlist lib libs assemble sample judge signoff signoff-study clean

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

# the checks below take every cell of the study in each method; SAMPLE=1 takes the cells of
# cells/ci_sample.toml and LIBS the root of the per-cell files that playback, map and path read
SAMPLE ?=
LIBS   ?= libs
PICK   := $(if $(SAMPLE),--sample)

rerun: setup
	status=0; for method in $(METHODS); do \
	    $(MLP) rerun --method $$method $(PICK) --corner $(CORNER) || status=1; \
	done; exit $$status

# written capacitance against direct runs off the grid; every method is run, then any miss fails
PLAYBACK_METHODS ?= $(METHODS)
PLAYBACK_CELLS   ?=
playback:
	status=0; for method in $(PLAYBACK_METHODS); do \
	    $(MLP) playback --method $$method $(PICK) --libs $(LIBS) \
	        $(foreach cell,$(PLAYBACK_CELLS),--cell $(cell)) --corner $(CORNER) || status=1; \
	done; exit $$status

# written delay and slew tables against direct runs at every interval midpoint; any miss fails
sweep:
	status=0; for method in $(METHODS); do \
	    $(MLP) sweep --method $$method $(PICK) --corner $(CORNER) || status=1; \
	done; exit $$status

# the twin's disable tables against the kit's, one point against a second simulation, and the
# arcs that every written library leaves out
disable: setup
	$(MLP) disable --corner $(CORNER)

# Yosys maps the small design with each method's library and reads each per-cell file
map:
	status=0; for method in $(METHODS); do \
	    $(MLP) map --method $$method --libs $(LIBS) --corner $(CORNER) || status=1; \
	done; exit $$status

# timed paths: OpenSTA with SPEF and SDF against ngspice, every ELT method and the plain twins
path:
	$(MLP) path --libs $(LIBS) --corner $(CORNER)

netlist:
	$(MLP) netlist --method $(METHOD) --corner $(CORNER)

lib:
	$(MLP) lib --method $(METHOD) --corner $(CORNER)

# libs/ from the whole study in build/: run after make signoff-study whenever a figure moved, and commit
libs: setup
	$(MLP) lib --refresh --corner $(CORNER)

# one library per method from the committed per-cell files, into build/lib/CORNER/assembled
assemble: setup
	$(MLP) lib --assemble --corner $(CORNER)

# ---------------------------------------------------------------------------
# recorded runs
# ---------------------------------------------------------------------------
# Every step of a recorded target runs, its exit code, time and last line go to build/signoff/NAME.txt,
# and the target fails at the end if any step did.
RUN := env PYTHONPATH=src $(PYTHON) -m mlp.cli

define RECORDED
mkdir -p build/signoff; \
record_file=build/signoff/$(1).txt; \
echo "make $@ at commit $$(git describe --always --dirty), corner $(CORNER)" > $$record_file.new; \
status=0; \
record() { \
    local name=$$1; shift; local start=$$SECONDS; \
    "$$@" 2>&1 | tee build/signoff/last.out; local code=$${PIPESTATUS[0]}; \
    echo "$$name (exit $$code, $$((SECONDS - start)) s): $$(tail -n 1 build/signoff/last.out)" >> $$record_file.new; \
    [ $$code = 0 ] || status=1; \
}
endef

# the CI sample afresh on its committed index, every check of the study on it, and its signoff variants
SAMPLE_STEPS = \
	record "mlp layout" $(RUN) layout --corner $(CORNER); \
	record "mlp extract" $(RUN) extract --corner $(CORNER); \
	record "mlp sample" $(RUN) sample --corner $(CORNER); \
	for method in $(METHODS); do \
	    record "mlp sweep --sample --method $$method" $(RUN) sweep --sample --method $$method --corner $(CORNER); \
	    record "mlp rerun --sample --method $$method" $(RUN) rerun --sample --method $$method --corner $(CORNER); \
	    record "mlp playback --sample --libs build/libs --method $$method" \
	        $(RUN) playback --sample --libs build/libs --method $$method --corner $(CORNER); \
	done; \
	record "mlp disable" $(RUN) disable --corner $(CORNER); \
	for method in $(ELT_METHODS); do \
	    record "signoff run signoff/sample.toml -D method=$$method" \
	        signoff run signoff/sample.toml -D method=$$method; \
	done

# every committed file judged: playback, mapping, timed paths and signoff on libs/
JUDGE_STEPS = \
	record "mlp extract-twins" $(RUN) extract-twins; \
	for method in $(METHODS); do \
	    record "mlp netlist --method $$method" $(RUN) netlist --method $$method --corner $(CORNER); \
	done; \
	for method in $(METHODS); do \
	    record "mlp playback --method $$method" $(RUN) playback --method $$method --corner $(CORNER); \
	    record "mlp map --method $$method" $(RUN) map --method $$method --corner $(CORNER); \
	done; \
	record "mlp path" $(RUN) path --corner $(CORNER) --report $(PATH_REPORT); \
	record "mlp device" $(RUN) device --corner $(CORNER); \
	record "signoff run signoff/twins.toml" signoff run signoff/twins.toml; \
	record "signoff run signoff/twins_extracted.toml" signoff run signoff/twins_extracted.toml; \
	for method in $(ELT_METHODS); do \
	    record "signoff run signoff/elt_methods.toml -D method=$$method" \
	        signoff run signoff/elt_methods.toml -D method=$$method; \
	done; \
	record "signoff run signoff/unit_elt.toml" signoff run signoff/unit_elt.toml

PATH_REPORT ?= build/reports

sample: SHELL := /bin/bash
sample: setup
	$(call RECORDED,sample); $(SAMPLE_STEPS); \
	mv $$record_file.new $$record_file; cat $$record_file; exit $$status

judge: SHELL := /bin/bash
judge: setup
	$(call RECORDED,judge); $(JUDGE_STEPS); \
	mv $$record_file.new $$record_file; cat $$record_file; exit $$status

signoff:
	status=0; \
	signoff run signoff/twins.toml || status=1; \
	signoff run signoff/twins_extracted.toml || status=1; \
	for method in $(ELT_METHODS); do signoff run signoff/elt_methods.toml -D method=$$method || status=1; done; \
	for method in $(ELT_METHODS); do signoff run signoff/sample.toml -D method=$$method || status=1; done; \
	signoff run signoff/unit_elt.toml || status=1; \
	exit $$status

# The whole study, the sizing checks on its build, libs/ refreshed from it, every committed file judged
# and the sample's signoff variants. The report, written last, quotes build/signoff/study-run.txt.
signoff-study: SHELL := /bin/bash
signoff-study: PATH_REPORT := reports
signoff-study: setup
	$(call RECORDED,study-run); \
	record "mlp layout" $(RUN) layout --corner $(CORNER); \
	record "mlp extract" $(RUN) extract --corner $(CORNER); \
	record "mlp study" $(RUN) study --kit sky130A --corner $(CORNER); \
	for method in $(METHODS); do \
	    record "mlp sweep --method $$method" $(RUN) sweep --method $$method --corner $(CORNER); \
	    record "mlp rerun --method $$method" $(RUN) rerun --method $$method --corner $(CORNER); \
	done; \
	record "mlp disable" $(RUN) disable --corner $(CORNER); \
	record "mlp lib --refresh" $(RUN) lib --refresh --corner $(CORNER); \
	$(JUDGE_STEPS); \
	for method in $(ELT_METHODS); do \
	    record "signoff run signoff/sample.toml -D method=$$method" \
	        signoff run signoff/sample.toml -D method=$$method; \
	done; \
	sha256sum build/lib/$(CORNER)/library/*.lib >> $$record_file.new; \
	mv $$record_file.new $$record_file; \
	$(RUN) study --kit sky130A --corner $(CORNER) --report reports --report-only || status=1; \
	cat $$record_file; exit $$status

clean:
	rm -rf build
