# ==============================================================================
# Makefile  Place and route of the vorsa blocks
# ==============================================================================

SHELL  := bash
ROOT   := $(abspath ..)
BUILD  := $(ROOT)/build
BLOCK  := $(BUILD)/block
LOG    := $(BLOCK)/flow.log
PYTHON ?= $(firstword $(wildcard $(BUILD)/venv/bin/python) python3)

# The top Makefile passes its JOBS. Run alone, the flow takes four cores at most,
# because other simulations share the machine.
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
ifeq ($(shell [[ "$(JOBS)" =~ ^[1-9][0-9]*$$ ]] && echo ok),)
$(error JOBS=$(JOBS): must be a whole number of cores, at least 1)
endif

CELLS := $(basename $(notdir $(filter-out %/vorsa_site.lef,$(wildcard $(ROOT)/lef/*.lef))))
GDS   := $(CELLS:%=$(BUILD)/gds/%.gds)

ORFS := $(MAKE) --no-print-directory -C $(BLOCK) -f $(FLOW_HOME)/Makefile \
	NUM_CORES=$(JOBS) WORK_HOME=$(BLOCK)

ifeq ($(FLOW_HOME),)
$(error FLOW_HOME is not set: it must name OpenROAD-flow-scripts' flow folder)
endif

.PHONY: central links clean

# Central block, always from a clean work area. ORFS writes to the log, and only
# its stage lines reach the terminal; a failure shows the end of the log.
central: $(GDS)
	@rm -rf $(BLOCK)
	@mkdir -p $(BLOCK)
	@echo "block central: ORFS on $(JOBS) cores, log in $(LOG)"
	@set -o pipefail; \
	$(ORFS) DESIGN_CONFIG=$(CURDIR)/central/config.mk finish 2>&1 | tee $(LOG) \
	  | awk '/^Running .*, stage / { print "block central: stage " $$NF; fflush() }' \
	  || { tail -n 20 $(LOG); echo "block central: ORFS failed, log in $(LOG)"; exit 1; }
	@$(MAKE) --no-print-directory links LOG=$(LOG)
	@cp $(BLOCK)/results/vorsa/central/base/6_final.odb $(BLOCK)/6_final.odb
	@cp $(BLOCK)/results/vorsa/central/base/6_final.gds $(BLOCK)/6_final.gds
	@echo "block central: routed, $(BLOCK)/6_final.odb and 6_final.gds"

# OpenROAD's netlist reader drops an instance pin that the Liberty cell lacks with
# no more than a warning (STA-0201), and the block then routes with that pin open.
# Any such warning stops the flow.
links:
	@test -f $(LOG) -a -s $(LOG) || { echo "block central: no flow log $(LOG), or an empty one"; exit 1; }
	@dropped=$$(grep -c 'STA-0201' $(LOG)); \
	if [ "$$dropped" != 0 ]; then \
	  grep -m 3 'STA-0201' $(LOG); \
	  echo "block central: $${dropped:-unread} instance pins not in the Liberty were left open, log in $(LOG)"; \
	  exit 1; \
	fi

$(GDS) &:
	cd $(ROOT) && $(PYTHON) -m vorsa build --all

clean:
	rm -rf $(BLOCK)
