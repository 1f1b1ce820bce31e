VENV ?= .venv
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
DESIGN ?= designs/ringvco.toml
CONFIG ?= signoff/ringvco.toml

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all emit views signoff unit test clean

all: signoff

# Text views go to build/emit so that signoff can compare them with the committed ones.
emit:
	$(PYTHON) -m abode emit $(DESIGN) --out build/emit

views:
	$(PYTHON) -m abode emit $(DESIGN) --no-layout

signoff: emit
	signoff run $(CONFIG); status=$$?; \
	echo "signoff/pending:"; grep -v -E '^\s*(#|$$)' signoff/pending; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q tests

test: unit signoff

clean:
	rm -rf build
