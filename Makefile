# gustia optical-receiver front end

# Python environment of the project, made from requirements.txt; signoff's
# command benches find its python3 first on PATH.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/gustia.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all layout fingers model plots pad-trim check test signoff readme eye blocks bench mismatch opcheck crossings clean

all: $(VENV)/ready build/prbs/prbs7.spice layout fingers build/model/Vgustia_model

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# real-number model of the front end, built by Verilator
MODEL_SOURCES := $(wildcard model/*.sv)

build/model/Vgustia_model: $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary --timing --quiet -Wall --top-module gustia_model -j 2 -MAKEFLAGS OPT_FAST=-O2 \
	  --Mdir build/model/obj -o ../Vgustia_model $(MODEL_SOURCES)

# the model at one corner, fitted from its blocks: make model CORNER=slow_hot
model: all
	signoff sim $(CONFIG) model --corner $(CORNER)

# the four drawn blocks, their pictures and the front end's floorplan in doc/
BLOCKS := tia_pair postamp offset_loop bias
layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py | $(VENV)/ready
	$(PYTHON) layout/$*.py

# Magic's netlist of each drawn block with the fingers of each transistor merged into one
# device, as signoff/gustia.toml simulates it (gustia/fingers.py says why)
fingers: $(BLOCKS:%=build/fingers/%.spice)

build/fingers/%.spice: build/gds/%.gds layout/extract.toml gustia/fingers.py | $(VENV)/ready
	signoff extract layout/extract.toml $* --to build/extracted/$*
	$(PYTHON) -m gustia.fingers build/extracted/$*/$*.spice --out $@

doc/%_layout.png: build/gds/%.gds doc/layout_picture.py | $(VENV)/ready
	$(PYTHON) doc/layout_picture.py $*

doc/floorplan.png: doc/floorplan.py $(BLOCKS:%=build/gds/%.gds) | $(VENV)/ready
	$(PYTHON) doc/floorplan.py

build/prbs/prbs7.spice: gustia/prbs.py | $(VENV)/ready
	$(PYTHON) -m gustia.prbs --out $@

# the project's test command: the tests, then a whole sign-off of every configuration
# The block configurations are short and run side by side, each into its own log, before the front end's.
check: all
	status=0; \
	$(MAKE) test || status=1; \
	pids=""; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do cat build/$$(basename $$config .toml).signoff.log; done; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run $(CONFIG)

# copy the last run's results table into the README
# copy the last run's results tables into the README and the datasheet: make readme RUN="what made them"
RUN ?= signoff run, from make readme
readme:
	for document in README.md doc/datasheet.md; do \
	  $(PYTHON) scripts/readme_table.py --readme $$document --run "signoff run $(CONFIG), $(RUN)" || exit 1; \
	  for block in $(BLOCKS); do \
	    $(PYTHON) scripts/readme_table.py --readme $$document --run "signoff run signoff/$$block.toml, $(RUN)" \
	      --config signoff/$$block.toml --table build/signoff/$$block/spec/table.md --marker "results $$block" || exit 1; \
	  done; \
	done

# PRBS7 eye of the whole front end at one corner
eye: all
	signoff sim $(CONFIG) prbs --corner $(CORNER)

# one bench at one corner: make bench BENCH=ac CORNER=slow_cold
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's own bench at one corner, tt unless CORNER is given
blocks:
	for name in $(BLOCKS); do signoff sim $(CONFIG) $${name}_tt --corner $(CORNER) || exit 1; done

# operating point against a supply-ramp transient at every locked corner
opcheck: all
	signoff sim $(CONFIG) opcheck --corner tt,slow_cold,slow_hot,fast_cold,fast_hot

# block benches and front-end headroom at the crossing corners, outside CI (doc/crossings.rst)
crossings: all
	signoff run benches/crossings.toml -j 2

# the datasheet's curves in doc/, from their own runs in build/plots
# The psrr run exits 1 while ground_gain is missed (signoff/pending), so make goes on past it; every plot
# script refuses a run whose ngspice log reports an error.
PLOT_CORNERS := tt,slow_cold,slow_hot,fast_cold,fast_hot
plots: all
	rm -rf build/plots && mkdir -p build/plots
	signoff sim $(CONFIG) ac --corner $(PLOT_CORNERS) -j 2 --out build/plots/ac
	-signoff sim $(CONFIG) psrr --samples 0 --corner $(PLOT_CORNERS) -j 2 --out build/plots/psrr
	signoff sim $(CONFIG) prbs --corner tt --out build/plots/prbs
	signoff sim $(CONFIG) noise --corner tt --schematic --out build/plots/noise
	signoff sim $(CONFIG) pad --corner slow_hot --out build/plots/pad
	signoff sim $(CONFIG) model --corner tt --out build/plots/model
	signoff sim $(CONFIG) trim --samples 0 --corner tt,slow_hot --at cpd=255f -j 2 --out build/plots/trim
	$(PYTHON) -m doc.plots.transimpedance --dir build/plots/ac/spec/ac --out doc/transimpedance.png
	$(PYTHON) -m doc.plots.eye --dir build/plots/prbs/spec/prbs/tt --out doc/eye_transistors.png
	$(PYTHON) -m doc.plots.model_eye --dir build/plots/model/spec/model/tt --out doc/eye_model.png
	$(PYTHON) -m doc.plots.rejection --dir build/plots/psrr/spec/psrr --out doc/rejection.png
	$(PYTHON) -m doc.plots.noise --dir build/plots/noise/spec/noise/tt --out doc/noise.png
	$(PYTHON) -m doc.plots.pad --dir build/plots/pad/spec/pad/slow_hot --out doc/pad_capacitance.png
	$(PYTHON) -m doc.plots.trim --dir build/plots/trim/spec/trim --out doc/trim.png

# trimmed rejection with an integrator's pad on IN, for the datasheet: 150 fF to VSS, then 60 fF over a shield on
# PDREF. A run exits 1 where the trimmed rows are missed, which the pad to VSS does, so make goes on past it.
pad-trim: all
	-signoff sim $(CONFIG) trim --samples 0 --corner tt,slow_hot --at cpd=300f --at cpad=150f -j 2 --out build/pad_trim/vss
	-signoff sim $(CONFIG) trim --samples 0 --corner tt,slow_hot --at cpd=255f,300f --at cshield=60f -j 4 --out build/pad_trim/shield

# 300 fixed seeds of offset and supply rejection at tt, recorded in doc/mismatch.md
MISMATCH_SAMPLES := 300
mismatch: all
	rm -rf build/mismatch && mkdir -p build/mismatch
	for bench in offset psrr; do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples $(MISMATCH_SAMPLES) --out build/mismatch/$$bench \
	    > build/mismatch/$$bench.log 2>&1; echo "$$?" > build/mismatch/$$bench.status; \
	  tail -n 6 build/mismatch/$$bench.log; \
	done
	set -e; { \
	  echo "<!-- Generated by make mismatch with gustia/mismatch.py from signoff sim's runs; do not edit. -->"; \
	  echo; echo "# Mismatch run of $(MISMATCH_SAMPLES) seeds"; echo; \
	  echo "\`make mismatch\` runs \`signoff sim signoff/gustia.toml BENCH --corner tt --samples $(MISMATCH_SAMPLES)\`"; \
	  echo "for the offset and psrr benches, with the four blocks as extracted from their layouts (fingers merged)."; \
	  echo "Each sample is one fixed seed, named by its number."; \
	  echo "The locked rows judge the first 30 seeds, and this run shows the tail. Each run prints its figures dark and"; \
	  echo "at the 50 uA pattern's average (25.2 uA)."; echo; \
	  echo "| Figure | Condition | Samples | Mean | Sigma | Worst | Sample of the worst |"; \
	  echo "|---|---|---|---|---|---|---|"; \
	  $(PYTHON) -m gustia.mismatch --runs build/mismatch/offset/spec/offset --samples $(MISMATCH_SAMPLES) \
	    --figure offset_signed_mv:abs --figure vctl_ref_mv:abs --conditions dark,25uA; \
	  $(PYTHON) -m gustia.mismatch --runs build/mismatch/psrr/spec/psrr --samples $(MISMATCH_SAMPLES) \
	    --figure supply_gain_db:max --figure ground_gain_db:max --conditions dark,25uA; \
	  echo; echo "The rows as signoff sim judged them (exit status: offset $$(cat build/mismatch/offset.status), psrr $$(cat build/mismatch/psrr.status)):"; \
	  echo; echo '```'; grep -h "^row" build/mismatch/offset.log build/mismatch/psrr.log; echo '```'; \
	} > build/mismatch/mismatch.md
	mv build/mismatch/mismatch.md doc/mismatch.md

clean:
	rm -rf build
