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

.PHONY: setup study test layout device sample rerun netlist lib signoff clean

$(VENV)/done: pyproject.toml
	/usr/bin/python3.13 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/done

study: setup
	$(MLP) study --kit sky130A --corner $(CORNER)

test: setup
	PYTHONPATH=src $(PYTHON) -m pytest -q -rxX

# CI sample: the twin plain and elt_inv_x1 in every method
ELT_METHODS   := eq1 eq1fit
DRAWN_METHODS := magic perimeter split

layout: setup
	$(MLP) layout --corner $(CORNER)
	$(MLP) extract --corner $(CORNER)

device: setup
	$(MLP) device --corner $(CORNER)

sample: layout
	$(MLP) char --cell sky130_fd_sc_hd__inv_1 --method plain --corner $(CORNER)
	for method in $(ELT_METHODS) $(DRAWN_METHODS); do \
	    $(MLP) char --cell elt_inv_x1 --method $$method --corner $(CORNER) || exit 1; \
	done

rerun: setup
	$(MLP) rerun --cell sky130_fd_sc_hd__inv_1 --method plain --corner $(CORNER)
	for method in $(ELT_METHODS) $(DRAWN_METHODS); do \
	    $(MLP) rerun --cell elt_inv_x1 --method $$method --corner $(CORNER) || exit 1; \
	done

netlist:
	$(MLP) netlist --method $(METHOD) --corner $(CORNER)

lib:
	$(MLP) lib --method $(METHOD) --corner $(CORNER)

signoff:
	signoff run signoff/twins.toml
	for method in $(ELT_METHODS); do signoff run signoff/elt.toml -D method=$$method || exit 1; done
	for method in $(DRAWN_METHODS); do signoff run signoff/elt_drawn.toml -D method=$$method || exit 1; done
	signoff run signoff/unit_elt.toml

clean:
	rm -rf build
