PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/pa.toml
BENCH ?= sp_hi
CORNER ?= tt
JOBS ?= 8

.PHONY: setup test signoff sim lock readme plots own-corners feeds crossings layout netlists layout-plots band model-plots

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup netlists
	signoff run $(CONFIG) -j $(JOBS)

# drawn blocks, each from its own KLayout script and the kit's PCells
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := pa_output pa_bias
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r $< -rd output=$@

# Magic's extraction of the drawn blocks, with parallel devices merged for simulation
.PRECIOUS: build/extracted/%.spice
netlists: setup $(DRAWN:%=build/netlists/%.spice)

build/extracted/%.spice: build/layout/%.gds circuits/%.spice layout/magic.toml
	signoff extract layout/magic.toml $*

build/netlists/%.spice: build/extracted/%.spice rfmeas/extracted.py
	mkdir -p build/netlists
	PYTHONPATH=. $(VENV)/bin/python -m rfmeas.extracted $< $@

# pictures of the drawn blocks, titled with the cell's name
layout-plots: $(DRAWN:%=doc/plots/%.png)

doc/plots/%.png: build/layout/%.gds doc/plot_layout.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r doc/plot_layout.py -rd gds=$< -rd png=$@

# one bench at one corner, while designing
sim: setup netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

NETLISTS := extracted netlists of the output stage and bias block and schematics of the other blocks

# own rows that CI runs at their binding corner only, here at every corner, failures too
CORNERS := tt,ss_hot,ss_cold,ff_cold
OWN_BENCHES := lsig_hi range enable
own-corners: setup netlists
	signoff sim $(CONFIG) $(OWN_BENCHES) --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/own_corners \
		> build/own_corners.log || true
	{ printf '# Own rows at every corner\n\nFrom `make own-corners`, $(NETLISTS). CI runs each of these rows at its binding corner only. Rows that the specification states at one corner (pdc_hi at tt) are shown here at every corner as well.\n\n'; \
		cat build/own_corners/spec/table.md; } > doc/own_corners.md

# sp_hi and kick_hi at interior supply feeds, where a large decap can resonate in band
FEEDS := 0.05e-9,0.1e-9,0.2e-9
feeds: setup netlists
	signoff sim $(CONFIG) sp_hi kick_hi --at lfeed=$(FEEDS) --corner $(CORNERS) -j $(JOBS) --out build/feeds \
		> build/feeds.log || true
	{ printf '# Interior supply feeds\n\nFrom `make feeds`, $(NETLISTS), with lfeed at %s H.\n\n' '$(FEEDS)'; \
		cat build/feeds/spec/table.md; } > doc/feeds.md

# each block's shortest bench once at the crossings of the specification's ranges
CROSSINGS := ss_cold_fast_passives,ff_hot_low_supply,ff_cold_slow_passives,ss_hot_high_supply
crossings: setup netlists
	signoff sim crossings/pa_crossings.toml bias driver output sp_hi --corner $(CROSSINGS) -j $(JOBS) \
		--out build/crossings > build/crossings.log || true
	{ printf '# Crossings\n\nFrom `make crossings`, $(NETLISTS), at %s.\n\n' '$(CROSSINGS)'; \
		cat build/crossings/spec/table.md; printf '\nEvery figure that the benches printed:\n\n```\n'; \
		grep -v '^row ' build/crossings.log; printf '```\n'; } > doc/crossings.md

# results table of the last whole sign-off, into README.md and the datasheet
readme: setup
	$(VENV)/bin/python doc/tables.py build/signoff/pa/spec/table.md "make signoff" $(DRAWN:%=build/signoff/%/spec/table.md)

# datasheet curves, from a fresh sp_hi run at tt
plots: setup netlists
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) sp_hi --corner tt
	PYTHONPATH=. $(VENV)/bin/python doc/plot_sp.py build/signoff/pa.sim.sp_hi/spec/sp_hi/tt doc/plots/sp_hi.png "sp_hi at tt, extracted output stage and bias"

# output power and PAE across the band at tt and ss_hot, failures too. 35 ns runs, as the rows at 6 GHz:
# on the lower skirt the output stage's self-heating leaves a 25 ns run unsettled
BAND := 6e9,7e9,8e9,9e9,10e9,11e9,12e9
band: setup netlists
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	signoff sim sweeps/pa_band.toml band --at f0=$(BAND) --at tstop=35e-9 --corner tt,ss_hot --samples 0 -j $(JOBS) \
		--out build/band > build/band.log || true
	PYTHONPATH=. $(VENV)/bin/python doc/plot_band.py build/band/spec/band doc/plots/band.png \
		"make band: lsig_hi at tt and ss_hot, 35 ns runs, $(NETLISTS)"

# compression curves and modulated records of the model, from the model bench of the last whole sign-off
MODEL_RUNS := build/signoff/pa/spec/model
model-plots: setup
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	PYTHONPATH=. $(VENV)/bin/python doc/plot_model.py $(addprefix $(MODEL_RUNS)/,tt ss_hot ss_cold ff_cold) \
		--compression doc/plots/compression.png --evm doc/plots/evm.png \
		--title "make signoff, model bench at each corner, $(NETLISTS)"
