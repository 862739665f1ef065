# gustia optical-receiver front end

PYTHON ?= python3
CONFIG := signoff/gustia.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all check test signoff readme eye blocks bench clean

all: build/prbs/prbs7.spice

build/prbs/prbs7.spice: gustia/prbs.py
	$(PYTHON) -m gustia.prbs --out $@

# the project's test command: the tests, then a whole sign-off of every configuration
check: all
	status=0; \
	$(MAKE) test || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run $(CONFIG)

# copy the last run's results table into the README
readme:
	$(PYTHON) scripts/readme_table.py --run "signoff run $(CONFIG)"

# PRBS7 eye of the whole front end at one corner
eye: all
	signoff sim $(CONFIG) prbs --corner $(CORNER)

# one bench at one corner: make bench BENCH=ac CORNER=slow_cold
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's own bench at one corner, tt unless CORNER is given
blocks:
	for name in tia_pair postamp offset_loop bias; do signoff sim $(CONFIG) $${name}_tt --corner $(CORNER) || exit 1; done

clean:
	rm -rf build
