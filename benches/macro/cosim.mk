# Trim search for d_cosim

COSIM_KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
COSIM_SOURCES := benches/macro/cal_cosim.sv rtl/sailclock_cal.sv
COSIM_FLAGS   := -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s cal_cosim

# Build the Icarus image that ngspice loads through ivlng
build/cosim/cal.vvp: $(COSIM_SOURCES)
	mkdir -p $(dir $@)
	iverilog $(COSIM_FLAGS) -o $@ $(COSIM_SOURCES) $(COSIM_KIT)/primitives.v $(COSIM_KIT)/sky130_fd_sc_hd.v

.PHONY: cosim
cosim: build/cosim/cal.vvp
