# ----------------------------------------------------------------------------
# config.mk   ORFS configuration of the mode decoder
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = mode_ctrl
export DESIGN_NICKNAME = mode_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(FLOW_DIR)/../rtl/mode_ctrl.sv
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc

# The adder map turns the decode into half adders with a dangling output.
export ADDER_MAP_FILE :=

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Slow is cold at the low supply, where the kit's cells are slowest into a
# heavy load; fast is cold at the high supply.
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export DIE_AREA        = 0 0 60 60
export CORE_AREA       = 5.52 5.44 54.74 54.4

# ----------------------------------------------------------------------------
# Input ports
# ----------------------------------------------------------------------------
# A floating mode or code pin must see nothing but its own NAND gate, so the
# ports are never buffered and preserve.tcl marks the gates and input nets
# untouchable before the resizer first runs.
export DONT_BUFFER_PORTS  = 1
export PRE_FLOORPLAN_TCL  = $(FLOW_DIR)/preserve.tcl

# ----------------------------------------------------------------------------
# Repair
# ----------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.1
