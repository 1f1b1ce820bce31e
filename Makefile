VENV ?= .venv
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
DESIGN ?= designs/ringvco.toml
CONFIG ?= signoff/ringvco.toml
LUT_SPEC ?= specs/lut.toml
SIZE_SPEC ?= specs/ringvco.toml
STARVED ?= designs/ringvco_starved.toml
STARVED_SPEC ?= specs/ringvco_starved.toml
CANDIDATES ?= 0

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all lut size predict emit views signoff check study rail rail-mismatch stages unit test clean

all: lut size predict signoff

lut:
	$(PYTHON) -m abode lut $(LUT_SPEC) --out build/lut

# The rail's sizes pass through from its spec, which is status 4 and nothing else. For the starved
# ring status 3 is a result: the closest candidate is written, marked infeasible, with its shortfalls.
# signoff compares build/size with the committed designs.
size:
	$(PYTHON) -m abode size $(SIZE_SPEC) --out build/size/ringvco.toml; status=$$?; \
	[ $$status -eq 4 ]
	$(PYTHON) -m abode size $(STARVED_SPEC) --out build/size/ringvco_starved.toml; status=$$?; \
	[ $$status -eq 0 ] || [ $$status -eq 3 ]

# The prediction and its check cover the starved ring only (abode:rail:tool).
predict: size
	$(PYTHON) -m abode predict $(STARVED) --spec $(STARVED_SPEC)

# Text views go to build/emit so that signoff can compare them with the committed ones.
emit:
	$(PYTHON) -m abode emit $(DESIGN) --out build/emit

views:
	$(PYTHON) -m abode emit $(DESIGN) --no-layout

signoff: size emit
	signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; grep -v -E '^\s*(#|$$)' signoff/pending; \
	exit $$status

# The prediction of the starved ring against ngspice on the schematic. Its extracted side is not run,
# because the starved ring is no longer laid out or signed off (abode:ci:extracted).
# CI checks the sized design alone. CANDIDATES=2 REPORT=doc/check_runs.md adds the two designs of
# other width ratios (110 more runs) and rewrites the committed report.
check: predict
	$(PYTHON) -m abode check $(STARVED) --spec $(STARVED_SPEC) --candidates $(CANDIDATES) \
	  $(if $(REPORT),--report $(REPORT))

# Schematic runs of the window study; about 1.5 hours on 8 cores.
study:
	$(PYTHON) study/window.py --table doc/window_runs.md

# Schematic runs of the rail study, every band at every corner; about 4 hours on 8 cores.
rail:
	$(PYTHON) study/rail.py --table doc/rail_runs.md

# The rail study's 30-sample mismatch spot check of the chosen design at tt, both bands.
rail-mismatch:
	$(PYTHON) study/rail.py --mismatch g8 --samples 30
	$(PYTHON) study/rail.py --no-run --table doc/rail_runs.md

# The stage-count study: the sizing at 3, 5 and 7 stages, each design run on the schematic.
stages: lut
	mkdir -p build/stages
	for n in 3 5 7; do \
	  $(PYTHON) -m abode size $(STARVED_SPEC) --stages $$n --out build/stages/ringvco$$n.toml > build/stages/size$$n.txt; \
	  status=$$?; [ $$status -eq 0 ] || [ $$status -eq 3 ] || exit $$status; \
	done
	$(PYTHON) study/stages.py build/stages/ringvco3.toml build/stages/ringvco5.toml build/stages/ringvco7.toml \
	  --table doc/stage_runs.md

unit:
	$(PYTHON) -m pytest -q tests

test: unit lut size predict signoff check

clean:
	rm -rf build
