# ==============================================================================
# config.mk  OpenROAD platform of the vorsa row cells
# ==============================================================================

# ------------------------------------------------------------------------------
# Kit and library views
# ------------------------------------------------------------------------------

VORSA_ROOT  := $(abspath $(PLATFORM_DIR)/../..)
KIT_DIR     := $(PDK_ROOT)/ihp-sg13g2
KIT_KLAYOUT := $(KIT_DIR)/libs.tech/klayout/tech
VORSA_CELLS := $(basename $(notdir $(filter-out %/vorsa_site.lef,$(wildcard $(VORSA_ROOT)/lef/*.lef))))

# The site LEF goes in SC_LEF, because ORFS reads that one file before the
# ADDITIONAL_LEFS that use the site.
export TECH_LEF        = $(KIT_DIR)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF          = $(VORSA_ROOT)/lef/vorsa_site.lef
export ADDITIONAL_LEFS += $(VORSA_CELLS:%=$(VORSA_ROOT)/lef/%.lef)

export CORNERS        ?= tt ss
export TT_LIB_FILES   ?= $(VORSA_ROOT)/lib/vorsa_tt_3p30V_25C.lib
export SS_LIB_FILES   ?= $(VORSA_ROOT)/lib/vorsa_ss_3p00V_125C.lib
export LIB_FILES      ?= $(TT_LIB_FILES)

export GDS_FILES      ?= $(VORSA_CELLS:%=$(VORSA_ROOT)/build/gds/%.gds)

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# The library holds no buffer, tie or antenna diode yet, so the flow places
# and routes the netlist as given and never edits it.
export DONT_USE_CELLS               ?=
export DONT_BUFFER_PORTS             = 1
export GPL_TIMING_DRIVEN             = 0
export SKIP_REPAIR_TIE_FANOUT        = 1
export SKIP_CTS_REPAIR_TIMING        = 1
export SKIP_INCREMENTAL_REPAIR       = 1
export SKIP_ANTENNA_REPAIR           = 1
export SKIP_ANTENNA_REPAIR_POST_DRT  = 1
export SKIP_LAST_GASP                = 1

export PRE_FLOORPLAN_TCL            ?= $(PLATFORM_DIR)/keep_netlist.tcl
export PRE_RESIZE_TCL               ?= $(PLATFORM_DIR)/keep_netlist.tcl
export PRE_CTS_TCL                  ?= $(PLATFORM_DIR)/keep_netlist.tcl

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export PLACE_SITE    = vorsa_site
export IO_PLACER_H  ?= Metal3
export IO_PLACER_V  ?= Metal2

export TAPCELL_TCL  ?= $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL      ?= $(PLATFORM_DIR)/pdn.tcl

# ------------------------------------------------------------------------------
# Place
# ------------------------------------------------------------------------------

export PLACE_DENSITY ?= 0.60

# Every gap in a row must be filled to keep rails, wells, rings and
# ThickGateOx continuous. The one-site tap fills until a fill cell is drawn,
# and no decap is placed.
export TAP_CELL_NAME = tap
export FILL_CELLS    = tap

# ------------------------------------------------------------------------------
# Route
# ------------------------------------------------------------------------------

export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5

# ------------------------------------------------------------------------------
# Final
# ------------------------------------------------------------------------------

export KLAYOUT_TECH_FILE = $(KIT_KLAYOUT)/sg13g2.lyt
export GDS_LAYER_MAP     = $(KIT_KLAYOUT)/sg13g2.map

# layer of the final IR drop image
export IR_DROP_LAYER    ?= Metal1
