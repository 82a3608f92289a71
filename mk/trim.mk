TRIM_RTL := rtl/rcp_trim.sv rtl/rcp_trim_cosim.sv
LOGIC_COSIM_RTL := rtl/rcp_logic.sv rtl/rcp_trim.sv rtl/rcp_logic_cosim.sv

.PHONY: trim
trim: build/trim/rcp_trim.vvp build/trim/rcp_logic.vvp

# compiled for ngspice d_cosim (simulation="ivlng")
build/trim/rcp_trim.vvp: $(TRIM_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s rcp_trim_cosim -o $@ $(TRIM_RTL)

build/trim/rcp_logic.vvp: $(LOGIC_COSIM_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s rcp_logic_cosim -o $@ $(LOGIC_COSIM_RTL)
