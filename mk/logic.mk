LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/rcp_trim.sv rtl/rcp_trim_cosim.sv
LOGIC_MODEL := model/rcp_cmp_model.sv
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: logic logic-bench logic-reset

logic: logic-bench logic-reset

# Both benches compile on every call, so that a patched or edited RTL file is never
# judged from an old build. Each fails when its figure line is missing.
logic-bench:
	@mkdir -p $(LOGIC_BUILD)
	@$(IVERILOG) -g2012 -Wall -s tb_rcp_trim -o $(LOGIC_BUILD)/tb_rcp_trim.vvp tests/logic/tb_rcp_trim.sv $(LOGIC_MODEL) $(LOGIC_RTL)
	@$(VVP) -n $(LOGIC_BUILD)/tb_rcp_trim.vvp > $(LOGIC_BUILD)/tb_rcp_trim.log; \
	status=$$?; cat $(LOGIC_BUILD)/tb_rcp_trim.log; \
	test $$status -eq 0 && grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_BUILD)/tb_rcp_trim.log

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	@$(IVERILOG) -g2012 -Wall -s tb_rcp_trim_reset -o $(LOGIC_BUILD)/tb_rcp_trim_reset.vvp tests/logic/tb_rcp_trim_reset.sv $(LOGIC_RTL)
	@$(VVP) -n $(LOGIC_BUILD)/tb_rcp_trim_reset.vvp > $(LOGIC_BUILD)/tb_rcp_trim_reset.log; \
	status=$$?; cat $(LOGIC_BUILD)/tb_rcp_trim_reset.log; \
	test $$status -eq 0 && grep -q '^unknown_outputs = [0-9][0-9]*$$' $(LOGIC_BUILD)/tb_rcp_trim_reset.log
