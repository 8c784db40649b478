# csla16_central on the ihp-sg13g2 platform

export SPRIG_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/../..)
export SPRIG_BUILD ?= $(SPRIG_ROOT)/build

export DESIGN_NAME = csla16_central
export DESIGN_NICKNAME = csla16_central
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SPRIG_BUILD)/rtl/csla16_central.v
export SDC_FILE = $(SPRIG_ROOT)/flow/csla16_central/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# pass the library per corner, because the platform leaves ADDITIONAL_LIBS out of LIB_FILES
export CORNERS = typ slow
export ADDITIONAL_TYP_LIBS = $(SPRIG_BUILD)/lib/sprig_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(SPRIG_BUILD)/lib/sprig_slow_1p08V_125C.lib
export ADDITIONAL_LEFS = $(SPRIG_BUILD)/lef/sprig.lef
export ADDITIONAL_GDS = $(wildcard $(SPRIG_BUILD)/gds/sp_*.gds)

# set the core on the 0.48 by 0.42 grid, and 100 um or more wide, because the power ring stops below about 79 um
export DIE_AREA = 0 0 141.12 138.60
export CORE_AREA = 20.16 20.16 120.96 118.44
export PLACE_DENSITY = 0.60

export MAKE_TRACKS = $(SPRIG_ROOT)/flow/tracks.tcl

# keep decap cells out of the fill, because they break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export PRE_FLOORPLAN_TCL = $(SPRIG_ROOT)/flow/keep.tcl
export PRE_PDN_TCL = $(SPRIG_ROOT)/flow/release.tcl
export POST_PDN_TCL = $(SPRIG_ROOT)/flow/keep.tcl

export OR_SEED = 7
