# ==============================================================================
# Makefile  Set-up, build, sign-off and tests of vorsa
# ==============================================================================

VENV   := build/venv
PYTHON := $(VENV)/bin/python
STAGE  := python3 .ci/stage
CONFIG := signoff/vorsa.toml

.PHONY: all install build lib block signoff test clean

# main job
all: install build lib block signoff

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(STAGE) install sh -c 'python3 -m venv $(VENV) && $(PYTHON) -m pip install --no-cache-dir -q -e ".[test]"'
	touch $@

build: install
	$(STAGE) build $(PYTHON) -m vorsa build --all

# Liberty at tt and ss from the netlists of signoff extract, and verilog/vorsa.v
lib: build
	$(STAGE) lib $(PYTHON) -m vorsa lib --corner tt --corner ss

# routed block of the central cells, which the sign-off judges
block: build
	$(STAGE) block $(MAKE) --no-print-directory -C flow central

signoff: build lib block
	$(STAGE) signoff signoff run $(CONFIG)

# tests: unit tests, a rebuild of every cell and the whole sign-off
test: install
	$(STAGE) unit-tests $(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
