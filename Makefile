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

.PHONY: setup study test sample rerun netlist lib signoff clean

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

# CI sample: the twin plain and elt_inv_x1 in eq1 and eq1fit
sample: setup
	$(MLP) char --cell sky130_fd_sc_hd__inv_1 --method plain --corner $(CORNER)
	$(MLP) char --cell elt_inv_x1 --method eq1 --corner $(CORNER)
	$(MLP) char --cell elt_inv_x1 --method eq1fit --corner $(CORNER)

rerun: setup
	$(MLP) rerun --cell sky130_fd_sc_hd__inv_1 --method plain --corner $(CORNER)
	$(MLP) rerun --cell elt_inv_x1 --method eq1 --corner $(CORNER)
	$(MLP) rerun --cell elt_inv_x1 --method eq1fit --corner $(CORNER)

netlist:
	$(MLP) netlist --method $(METHOD) --corner $(CORNER)

lib:
	$(MLP) lib --method $(METHOD) --corner $(CORNER)

signoff:
	signoff run signoff/twins.toml
	signoff run signoff/elt.toml -D method=eq1
	signoff run signoff/elt.toml -D method=eq1fit

clean:
	rm -rf build
