PYTHON ?= python3
CONFIG := signoff/fagtwostepadc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold
JOBS ?= $(shell nproc)

.PHONY: ramp test pytest rtl cosim signoff corners ramp300 mismatch blocks power logic-power clean

# CONVERTER ON A RAMP AT TT
ramp: cosim
	signoff sim $(CONFIG) ramp --corner tt

# TESTS AND SIGN-OFF
test: cosim
	$(PYTHON) -m pytest -q
	$(MAKE) -s -C rtl sim
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done

pytest:
	$(PYTHON) -m pytest -q

rtl:
	$(MAKE) -s -C rtl sim

cosim:
	$(MAKE) -s -C rtl cosim

signoff: cosim
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

# LONGER SWEEPS
corners: cosim
	@for corner in $(CORNERS); do signoff sim $(CONFIG) ramp --corner $$corner || exit 1; done

ramp300: cosim
	@for corner in $(CORNERS); do signoff sim $(CONFIG) ramp300 --corner $$corner || exit 1; done

mismatch:
	signoff sim $(CONFIG) cmp_offset --corner tt --samples 20
	signoff sim $(CONFIG) vtc_offset --corner tt --samples 20

blocks:
	@for bench in vtc_gain tdi srlatch cmp_block bootstrap clkgen; do \
	  for corner in $(CORNERS); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

power: cosim
	signoff sim $(CONFIG) power --corner tt

logic-power:
	$(PYTHON) scripts/logic_power.py

clean:
	rm -rf build
