# ==============================================================================
# Makefile  Set-up, build, sign-off and tests of vorsa
# ==============================================================================

SHELL  := bash
VENV   := build/venv
PYTHON := $(VENV)/bin/python
STAGE  := python3 .ci/stage
CONFIG := signoff/vorsa.toml
LOGS   := build/logs

# cores for the lib and strike pools and for the flow
JOBS ?= $(shell nproc)
export VORSA_JOBS := $(JOBS)
ifeq ($(shell [[ "$(JOBS)" =~ ^[1-9][0-9]*$$ ]] && echo ok),)
$(error JOBS=$(JOBS): must be a whole number of cores, at least 1)
endif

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
	$(STAGE) lib $(PYTHON) -m vorsa lib --corner tt --corner ss --jobs $(JOBS)

# routed block of the central cells, which the sign-off judges
block: build
	$(STAGE) block $(MAKE) --no-print-directory -C flow central JOBS=$(JOBS)

# The verdict and the pending count are repeated last, after the stage timing.
signoff: build lib block
	@mkdir -p $(LOGS)
	@$(STAGE) signoff bash -o pipefail -c 'signoff run $(CONFIG) 2>&1 | tee $(LOGS)/signoff.log'; \
	status=$$?; \
	verdict=$$(grep -E '^SIGNOFF [A-Z]+' $(LOGS)/signoff.log | tail -n 1); \
	items=$$(grep -cvE '^\s*(#|$$)' signoff/pending); \
	parts=$$(grep -cE '^brief:' signoff/pending); \
	echo "$${verdict:-SIGNOFF verdict missing} (whole output in $(LOGS)/signoff.log)"; \
	echo "signoff/pending: $$items rows, $$((items - parts)) failing checks and $$parts parts not built"; \
	exit $$status

# tests: unit tests, a rebuild of every cell and the whole sign-off
test: install
	$(STAGE) unit-tests $(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
