# ORFS design configuration for both logic tops; TOP, ARCPLATE_ROOT and the
# placement figures come from flow/run.sh
export PLATFORM = asap7
export DESIGN_NAME = $(TOP)
export DESIGN_NICKNAME = $(TOP)
export ASAP7_USE_VT = LVT

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ARCPLATE_ROOT)/rtl/arcplate_pkg.sv \
                       $(filter-out %/arcplate_pkg.sv %/clock_root.sv,$(sort $(wildcard $(ARCPLATE_ROOT)/rtl/*.sv))) \
                       $(ARCPLATE_ROOT)/flow/clock_root_asap7.v
export SDC_FILE = $(ARCPLATE_ROOT)/flow/$(TOP).sdc

# synthesis at the slow library, timing and repair at slow and fast
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 5
export SETUP_SLACK_MARGIN = 10

# the transmit top has some 420 pins for 450 um2 of cells, so its die is set by its edge
ifeq ($(TOP),arcplate_tx)
export DIE_AREA = 0 0 50 50
export CORE_AREA = 2 2 48 48
else
export CORE_UTILIZATION = 60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
endif
export PLACE_DENSITY ?= 0.70
export SKIP_LAST_GASP = 1
