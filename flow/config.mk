export DESIGN_NAME = rcp_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/rcp_logic.sv $(PROJECT_DIR)/rtl/rcp_trim.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110

# Both corners are repaired, as the report judges them. Their supplies of 1.60 and 1.95 V lie
# outside the 1.71 to 1.89 V range, so both are conservative.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The tree has some 50 sinks at 5 MHz and every buffer in it costs supply current, so it takes
# small buffers and no delay chains to balance the gated clocks against the rest.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -delay_buffer_derate 0 -no_insertion_delay \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# port buffers that drive the kit buffers of the bench with sharp edges
export BUFFER_PORTS_ARGS = -inputs -outputs -buffer_cell sky130_fd_sc_hd__buf_2
