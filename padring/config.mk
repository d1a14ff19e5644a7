export DESIGN_NAME = padring
export DESIGN_NICKNAME = padring
export PLATFORM = ihp-sg13g2

# paths from the project's root, which the Makefile passes
export PADRING = $(PROJECT)/padring
export VERILOG_FILES = $(PADRING)/rtl/padring.sv $(PADRING)/rtl/padring_core.sv
export SDC_FILE = $(PADRING)/padring.sdc

# the pad steps of the platform; its copy of the sg13g2_io Liberty lacks sg13g2_IOPadAnalog, so the kit's own
# views of the pads are loaded in place of the platform's
export FOOTPRINT_TCL = $(PLATFORM_DIR)/pad.tcl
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
export ADDITIONAL_SLOW_LIBS += $(PROJECT)/lib/talshift_slow_1p08V_3p0V_125C.lib
export ADDITIONAL_FAST_LIBS += $(PROJECT)/lib/talshift_fast_1p32V_3p6V_m40C.lib
export ADDITIONAL_TYP_LIBS += $(PROJECT)/lib/talshift_typ_1p2V_3p3V_25C.lib
export CORNERS = slow fast

export SYNTH_HIERARCHICAL = 0
