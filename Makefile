VENV ?= .venv
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
DESIGN ?= designs/ringvco.toml
CONFIG ?= signoff/ringvco.toml
LUT_SPEC ?= specs/lut.toml

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all lut emit views signoff study unit test clean

all: lut signoff

lut:
	$(PYTHON) -m abode lut $(LUT_SPEC) --out build/lut

# Text views go to build/emit so that signoff can compare them with the committed ones.
emit:
	$(PYTHON) -m abode emit $(DESIGN) --out build/emit

views:
	$(PYTHON) -m abode emit $(DESIGN) --no-layout

signoff: emit
	signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; grep -v -E '^\s*(#|$$)' signoff/pending; \
	exit $$status

# Schematic runs of the window study; about 1.5 hours on 8 cores.
study:
	$(PYTHON) study/window.py --table doc/window_runs.md

unit:
	$(PYTHON) -m pytest -q tests

test: unit lut signoff

clean:
	rm -rf build
