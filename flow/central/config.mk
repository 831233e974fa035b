# ==============================================================================
# config.mk  Muller ring block of the central cells
# ==============================================================================

CENTRAL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM     = vorsa
export PLATFORM_DIR = $(abspath $(CENTRAL_DIR)/../platform)
export DESIGN_NAME  = central

# The netlist is already mapped to library cells, so synthesis is skipped and
# the netlist is handed to floorplanning unchanged.
export VERILOG_FILES       = $(CENTRAL_DIR)/central.v
export SYNTH_NETLIST_FILES = $(CENTRAL_DIR)/central.v
export SDC_FILE            = $(CENTRAL_DIR)/central.sdc

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Eight rows of 116 sites. The core origin lies on the site and row grid of
# the die, and the margin holds the wells that reach past the outer rows.
export DIE_AREA  = 0 0 65.28 75.60
export CORE_AREA = 4.80 7.56 60.48 68.04

export PLACE_DENSITY = 0.60
