export DESIGN_NAME = padring
export DESIGN_NICKNAME = padring
export PLATFORM = ihp-sg13g2

# paths from the project's root, which the Makefile passes
export PADRING = $(PROJECT)/padring
export VERILOG_FILES = $(PADRING)/rtl/padring.sv $(PADRING)/rtl/padring_core.sv
export SDC_FILE = $(PADRING)/padring.sdc

# the die and the core just above the slice row (Pad ring reference, section Floorplan)
export DIE_AREA = 0 0 1530 1530
export CORE_AREA := $(shell cd $(PROJECT) && python3 -m padring.floorplan --core-area)
export FOOTPRINT_TCL = $(WORK_HOME)/footprint.tcl
export PDN_TCL = $(WORK_HOME)/pdn.tcl

# the platform's copy of the sg13g2_io Liberty lacks sg13g2_IOPadAnalog, so the kit's own views of the pads are
# loaded in place of the platform's; the project's Liberty of the analog pad is read by sign-off alone, because
# repair_timing aborted in the floorplan step with it
export LOAD_ADDITIONAL_FILES = 0
IO = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io
export ADDITIONAL_LEFS += $(IO)/lef/sg13g2_io.lef $(PLATFORM_DIR)/lef/bondpad_70x70.lef
export ADDITIONAL_GDS += $(IO)/gds/sg13g2_io.gds $(PLATFORM_DIR)/gds/bondpad_70x70.gds
export ADDITIONAL_SLOW_LIBS += $(IO)/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib
export ADDITIONAL_FAST_LIBS += $(IO)/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib
export ADDITIONAL_TYP_LIBS += $(IO)/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib

# the slices are macros with their own LEF and Liberty
SLICES := $(shell cd $(PROJECT) && python3 -m talshift.cells passive shifter gate)
export ADDITIONAL_LEFS += $(foreach slice,$(SLICES),$(PROJECT)/lef/$(slice).lef)
export ADDITIONAL_GDS += $(foreach slice,$(SLICES),$(PROJECT)/build/gds/$(slice).gds)
export ADDITIONAL_SLOW_LIBS += $(PROJECT)/lib/talshift_slow_1p08V_3p0V_125C.lib
export ADDITIONAL_FAST_LIBS += $(PROJECT)/lib/talshift_fast_1p32V_3p6V_m40C.lib
export ADDITIONAL_TYP_LIBS += $(PROJECT)/lib/talshift_typ_1p2V_3p3V_25C.lib
export CORNERS = slow fast

export SYNTH_HIERARCHICAL = 0

# closing: two corners repaired, the SDC again after the tree, the kit's fanout limit on the tree
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export PADRING_SDC = $(PADRING)/padring.sdc
export POST_CTS_TCL = $(PADRING)/post_cts.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $(PADRING)/make_tracks.tcl
export FASTROUTE_TCL = $(PADRING)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
