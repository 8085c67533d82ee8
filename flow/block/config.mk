# eslice_block: the two-bit macro reg1x2 as a hard macro in a small block
# of kit standard cells, taken from Verilog to a merged GDS by
# OpenROAD-flow-scripts on the ihp-sg13g2 platform (eslice specification,
# section 7, check 7.11).  Run as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run folder>
# (tcl/eslice/block.tcl does this, with the run folder build/block/flow).
#
# Corners (eslice specification, section 9): typ pairs the kit's
# sg13g2_stdcell_typ_1p20V_25C with the macro's typ Liberty, slow pairs
# sg13g2_stdcell_slow_1p08V_125C with the macro's slow Liberty; both use
# the platform's one RC set (the kit ships no worst-case RC).

ESLICE_BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ESLICE_ROOT      := $(abspath $(ESLICE_BLOCK_DIR)/../..)

export DESIGN_NAME     = eslice_block
export DESIGN_NICKNAME = eslice_block
export PLATFORM        = ihp-sg13g2

# The macro: its views are written by the tile build into build/<macro>/.
export ESLICE_MACRO     ?= reg1x2
export ESLICE_MACRO_DIR ?= $(ESLICE_ROOT)/build/$(ESLICE_MACRO)
# The kit's standard-cell views, where they lie.
export ESLICE_KIT_STDCELL ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

export VERILOG_FILES = $(ESLICE_BLOCK_DIR)/eslice_block.v
export SDC_FILE      = $(ESLICE_BLOCK_DIR)/block.sdc

# Macro views.  ADDITIONAL_LIBS is not added on this platform: the macro's
# Liberty goes in through ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS.
export ADDITIONAL_LEFS      = $(ESLICE_MACRO_DIR)/$(ESLICE_MACRO).lef
export ADDITIONAL_GDS       = $(ESLICE_MACRO_DIR)/$(ESLICE_MACRO).gds
export ADDITIONAL_TYP_LIBS  = $(ESLICE_MACRO_DIR)/$(ESLICE_MACRO)_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ESLICE_MACRO_DIR)/$(ESLICE_MACRO)_slow_1p08V_125C.lib

# The kit's Liberty (eslice specification, section 9), not the platform's
# older copy; set here so that the platform's defaults (?=) keep them.
export TYP_LIB_FILES  = $(ESLICE_KIT_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_TYP_LIBS)
export SLOW_LIB_FILES = $(ESLICE_KIT_STDCELL)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export LIB_FILES      = $(TYP_LIB_FILES)
export CORNERS        = typ slow

# Floorplan: the platform's power ring wants a core of 100 um, 20 um
# inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MACRO_PLACEMENT_TCL = $(ESLICE_BLOCK_DIR)/macro_place.tcl
export MACRO_PLACE_HALO    = 4 4
export PDN_TCL             = $(ESLICE_BLOCK_DIR)/pdn.tcl
export PLACE_DENSITY       = 0.30

# Fill cells alone: the kit's decap cells break rule M1.b in the kit's DRC.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Repeatable runs on two cores.
export OR_SEED   = 1
export NUM_CORES = 2

# Clock tree without dummy loads: a dummy load's output drives nothing,
# below the kit's min_capacitance on that pin.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
