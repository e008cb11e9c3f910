PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/pa.toml
BENCH ?= sp_hi
CORNER ?= tt
JOBS ?= 8

.PHONY: setup test signoff sim lock readme plots

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup
	signoff run $(CONFIG) -j $(JOBS)

# one bench at one corner, while designing
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

# results table of the last whole sign-off, into README.md and the datasheet
readme: setup
	$(VENV)/bin/python doc/tables.py build/signoff/pa/spec/table.md "make signoff"

# datasheet curves, from a fresh sp_hi run at tt
plots: setup
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) sp_hi --corner tt
	PYTHONPATH=. $(VENV)/bin/python doc/plot_sp.py build/signoff/pa.sim.sp_hi/spec/sp_hi/tt doc/plots/sp_hi.png "sp_hi at tt, schematic"
