LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/rcp_logic.sv rtl/rcp_trim.sv
LOGIC_WRAPPERS := rtl/rcp_logic_cosim.sv rtl/rcp_trim_cosim.sv
LOGIC_MODEL := model/rcp_cmp_model.sv
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: logic logic-bench logic-reset logic-netlist

logic: logic-bench logic-reset

# Both benches compile on every call, so that a patched or edited RTL file is never
# judged from an old build. Each fails when its figure line is missing.
logic-bench:
	@mkdir -p $(LOGIC_BUILD)
	@$(IVERILOG) -g2012 -Wall -s tb_rcp_logic -o $(LOGIC_BUILD)/tb_rcp_logic.vvp tests/logic/tb_rcp_logic.sv $(LOGIC_MODEL) $(LOGIC_RTL) rtl/rcp_logic_cosim.sv
	@$(VVP) -n $(LOGIC_BUILD)/tb_rcp_logic.vvp > $(LOGIC_BUILD)/tb_rcp_logic.log; \
	status=$$?; cat $(LOGIC_BUILD)/tb_rcp_logic.log; \
	test $$status -eq 0 && grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_BUILD)/tb_rcp_logic.log

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	@$(IVERILOG) -g2012 -Wall -s tb_rcp_logic_reset -o $(LOGIC_BUILD)/tb_rcp_logic_reset.vvp tests/logic/tb_rcp_logic_reset.sv $(LOGIC_RTL) $(LOGIC_WRAPPERS)
	@$(VVP) -n $(LOGIC_BUILD)/tb_rcp_logic_reset.vvp > $(LOGIC_BUILD)/tb_rcp_logic_reset.log; \
	status=$$?; cat $(LOGIC_BUILD)/tb_rcp_logic_reset.log; \
	test $$status -eq 0 && grep -q '^unknown_outputs = [0-9][0-9]*$$' $(LOGIC_BUILD)/tb_rcp_logic_reset.log

# Both benches on the routed netlist of the last flow run, with the kit's functional cell models.
# Not part of the logic bench, since it needs the flow's output.
LOGIC_NETLIST := build/flow/results/sky130hd/rcp_logic/base/6_final.v
LOGIC_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_GATE_LEVEL := -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY= $(LOGIC_CELLS)/primitives.v $(LOGIC_CELLS)/sky130_fd_sc_hd.v

logic-netlist: $(LOGIC_NETLIST)
	@mkdir -p $(LOGIC_BUILD)
	@$(IVERILOG) -g2012 -s tb_rcp_logic -o $(LOGIC_BUILD)/tb_rcp_logic_netlist.vvp tests/logic/tb_rcp_logic.sv $(LOGIC_MODEL) \
	  $(LOGIC_NETLIST) rtl/rcp_logic_cosim.sv $(LOGIC_GATE_LEVEL)
	@$(IVERILOG) -g2012 -s tb_rcp_logic_reset -o $(LOGIC_BUILD)/tb_rcp_logic_reset_netlist.vvp tests/logic/tb_rcp_logic_reset.sv \
	  $(LOGIC_NETLIST) rtl/rcp_trim.sv $(LOGIC_WRAPPERS) $(LOGIC_GATE_LEVEL)
	@$(VVP) -n $(LOGIC_BUILD)/tb_rcp_logic_netlist.vvp > $(LOGIC_BUILD)/tb_rcp_logic_netlist.log; \
	status=$$?; cat $(LOGIC_BUILD)/tb_rcp_logic_netlist.log; \
	test $$status -eq 0 && grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_BUILD)/tb_rcp_logic_netlist.log
	@$(VVP) -n $(LOGIC_BUILD)/tb_rcp_logic_reset_netlist.vvp > $(LOGIC_BUILD)/tb_rcp_logic_reset_netlist.log; \
	status=$$?; cat $(LOGIC_BUILD)/tb_rcp_logic_reset_netlist.log; \
	test $$status -eq 0 && grep -q '^unknown_outputs = [0-9][0-9]*$$' $(LOGIC_BUILD)/tb_rcp_logic_reset_netlist.log
