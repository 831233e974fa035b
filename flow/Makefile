# ==============================================================================
# Makefile  Place and route of the vorsa blocks
# ==============================================================================

ROOT   := $(abspath ..)
BUILD  := $(ROOT)/build
BLOCK  := $(BUILD)/block
PYTHON ?= $(firstword $(wildcard $(BUILD)/venv/bin/python) python3)

# Other simulations share the machine, so the flow takes four cores at most.
NUM_CORES ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

CELLS := $(basename $(notdir $(filter-out %/vorsa_site.lef,$(wildcard $(ROOT)/lef/*.lef))))
GDS   := $(CELLS:%=$(BUILD)/gds/%.gds)

ORFS := $(MAKE) --no-print-directory -C $(BLOCK) -f $(FLOW_HOME)/Makefile \
	NUM_CORES=$(NUM_CORES) WORK_HOME=$(BLOCK)

ifeq ($(FLOW_HOME),)
$(error FLOW_HOME is not set: it must name OpenROAD-flow-scripts' flow folder)
endif

.PHONY: central clean

# central block, always from a clean work area
central: $(GDS)
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	$(ORFS) DESIGN_CONFIG=$(CURDIR)/central/config.mk finish
	cp $(BLOCK)/results/vorsa/central/base/6_final.odb $(BLOCK)/6_final.odb
	cp $(BLOCK)/results/vorsa/central/base/6_final.gds $(BLOCK)/6_final.gds

$(GDS) &:
	cd $(ROOT) && $(PYTHON) -m vorsa build --all

clean:
	rm -rf $(BLOCK)
