GATES_RESULTS := build/flow/results/sky130hd/rcp_logic/base
GATES_PORTS := rst_n clk smp cmp_hi cmp_lo cmp_ld ready cal \
  code_hi4 code_hi3 code_hi2 code_hi1 code_hi0 code_lo4 code_lo3 code_lo2 code_lo1 code_lo0 \
  code_ld4 code_ld3 code_ld2 code_ld1 code_ld0 clk_mode clk_ld phase park decided mode1 mode0 stop \
  en_in3 en_in2 en_in1 en_in0 en_ser3 en_ser2 en_ser1 en_ser0 en_out3 en_out2 en_out1 en_out0 vdd vss
GATES_SOURCES := rtl/rcp_logic.sv rtl/rcp_trim.sv flow/config.mk flow/constraint.sdc flow/run.sh flow/report.tcl flow/netlist.tcl flow/gates.py

.PHONY: gates

gates: build/gates/rcp_logic_gates.spice

# The netlist is kept outside build/flow, which the signoff run's flow bench empties. The kit
# cells that it uses go into build/gates/cells.toml, which signoff/isslightpump.toml includes.
build/gates/rcp_logic_gates.spice: $(GATES_SOURCES)
	rm -f build/gates/rcp_logic_gates.spice build/gates/cells.txt build/gates/cells.toml
	bash flow/run.sh
	$(PYTHON) flow/gates.py $(GATES_RESULTS)/6_final_gates.v $(GATES_RESULTS)/6_final.spef \
	  build/gates/rcp_logic_gates.spice --subckt rcp_logic_gates --ports "$(GATES_PORTS)" \
	  --cells build/gates/cells.txt --toml build/gates/cells.toml
