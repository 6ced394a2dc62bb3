ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build
IVERILOG := iverilog -g2012 -Wall

RTL := $(ROOT)/rtl/encoder.sv

.PHONY: all sim cosim cosim-check power clean

all: sim cosim

# ICARUS TESTBENCH
$(BUILD)/rtl/encoder_tb.vvp: $(RTL) $(ROOT)/rtl/tb/encoder_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -s encoder_tb -o $@ $^

sim: $(BUILD)/rtl/encoder_tb.vvp
	vvp -n $<

# D_COSIM MODEL FOR NGSPICE
$(BUILD)/cosim/encoder.vvp: $(RTL) $(ROOT)/rtl/encoder_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -s encoder_cosim -o $@ $^

cosim: $(BUILD)/cosim/encoder.vvp

cosim-check: cosim
	cd $(ROOT) && python3 scripts/encoder_cosim_check.py

# SYNTHESIS POWER ESTIMATE
power:
	cd $(ROOT) && python3 scripts/logic_power.py

clean:
	rm -rf $(BUILD)/rtl $(BUILD)/cosim $(BUILD)/logic_power
