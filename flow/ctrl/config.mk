# ctrl through the stock OpenROAD flow on ihp-sg13g2, from rtl/ctrl.sv
CTRL_HOME := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME = ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(CTRL_HOME)/rtl/ctrl.sv
export SDC_FILE      = $(CTRL_HOME)/flow/ctrl/constraint.sdc

# corners at the ends of VDDD, 1.08 and 1.32 V
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# hold repair margin
export HOLD_SLACK_MARGIN = 0.05

# The power ring needs a core of about 100 um however few the cells.
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.3

# fill cells alone: the decap cells break Metal1 rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner timing reports in the final session
export POST_FINAL_REPORT_TCL = $(CTRL_HOME)/flow/ctrl/corner_reports.tcl
