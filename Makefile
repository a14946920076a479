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

study: setup extract-twins
	$(MLP) study --kit sky130A --corner $(CORNER)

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

# every built twin extracted, on its own build folder; the plain ebufn_1 decides its disable arcs
STUDY_BUILD := build/study
STUDY_TWINS := $(foreach twin,inv_1 inv_4 nand2_1 nor2_1 mux2_1 ebufn_1,--cell sky130_fd_sc_hd__$(twin))
signoff-study: setup
	MLP_BUILD=$(STUDY_BUILD) $(MLP) extract-twins
	MLP_BUILD=$(STUDY_BUILD) $(MLP) char --method plain --cell sky130_fd_sc_hd__ebufn_1 --corner $(CORNER)
	MLP_BUILD=$(STUDY_BUILD) $(MLP) char --method extracted $(STUDY_TWINS) --corner $(CORNER)
	signoff run signoff/twins_extracted_study.toml

clean:
	rm -rf build
