# ==============================================================================
# Makefile  Set-up, build, sign-off and tests of vorsa
# ==============================================================================

VENV   := build/venv
PYTHON := $(VENV)/bin/python
STAGE  := python3 .ci/stage
CONFIG := signoff/vorsa.toml

.PHONY: all install build signoff test clean

# main job
all: install build signoff

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(STAGE) install sh -c 'python3 -m venv $(VENV) && $(PYTHON) -m pip install --no-cache-dir -q -e ".[test]"'
	touch $@

build: install
	$(STAGE) build $(PYTHON) -m vorsa build --all

signoff: build
	$(STAGE) signoff signoff run $(CONFIG)

# tests: unit tests, a rebuild of every cell and the whole sign-off
test: install
	$(STAGE) unit-tests $(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
