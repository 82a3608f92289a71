export DESIGN_NAME = rcp_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/rcp_trim.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80

# Both corners are repaired, as the report judges them. Their supplies of 1.60 and 1.95 V lie
# outside the 1.71 to 1.89 V range, so both are conservative.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
