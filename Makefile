PYTHON ?= python3
CONFIG := signoff/fagtwostepadc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold
JOBS ?= $(shell nproc)
OUTS := $(addprefix build/signoff/,$(basename $(notdir $(CONFIGS))))
SHELL := /bin/bash

.PHONY: ramp test pytest rtl cosim layout signoff cost corners ramp300 crossed-ramp mismatch trim-range cmp-offset-reference blocks crossed power logic-power clean

# CONVERTER ON A RAMP AT TT
ramp: cosim
	signoff sim $(CONFIG) ramp --corner tt

# TESTS AND SIGN-OFF
# Every configuration runs even when one fails, and the cost of all of them is printed.
test: cosim layout
	$(PYTHON) -m pytest -q
	$(MAKE) -s -C rtl sim
	@status=0; TIMEFORMAT="signoff run %R s wall, %U s user, %S s system"; \
	for config in $(CONFIGS); do echo "signoff run $$config"; time signoff run $$config -j $(JOBS) || status=1; done; \
	$(PYTHON) scripts/cost.py $(OUTS) || status=1; exit $$status

pytest:
	$(PYTHON) -m pytest -q

rtl:
	$(MAKE) -s -C rtl sim

cosim:
	$(MAKE) -s -C rtl cosim

signoff: cosim layout
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

# LAYOUT
# PYTHON_EXE is given by the machine's environment and has the klayout module.
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it must name a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/vtc.py

# COST OF THE LAST RUNS
cost:
	$(PYTHON) scripts/cost.py $(OUTS)

# LONGER SWEEPS
corners: cosim
	@for corner in $(CORNERS); do signoff sim $(CONFIG) ramp --corner $$corner || exit 1; done

ramp300: cosim
	@for corner in $(CORNERS); do signoff sim $(CONFIG) ramp300 --corner $$corner || exit 1; done

# The ramp with its own search at the crossings of supply and temperature that neither the locked
# corners nor the ramp_ff_hot row run, with each corner's passives (doc/crossed_corners.md)
crossed-ramp: cosim layout
	@pids=""; \
	for case in "tt --at vdd=1.08,1.32 -j 4" "ss_cold --at vdd=1.32 -j 2" "ff_cold --at vdd=1.08 -j 2"; do \
	  set -- $$case; corner=$$1; shift; \
	  signoff sim $(CONFIG) ramp_hot --corner $$corner --at temp=-40,85 "$$@" --out build/crossed_ramp/$$corner & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

mismatch:
	signoff sim $(CONFIG) cmp_offset --corner tt --samples 20
	signoff sim $(CONFIG) vtc_offset --corner tt --samples 20

# The mismatch rows run at tt; this run shows the trim range where the references move most
trim-range:
	signoff sim $(CONFIG) vtc_offset --corner ss_cold --samples 20 -j $(JOBS) --out build/trim_range

# Offset bench against a bisection on the decisions at reltol=1e-4, about 26 core-minutes a sample
cmp-offset-reference:
	signoff sim $(CONFIG) cmp_offset --corner tt --samples 2 -j 2 --out build/cmp_offset_reference
	$(PYTHON) scripts/cmp_offset_reference.py build/cmp_offset_reference/spec/cmp_offset/tt_sample_*

blocks:
	@for bench in vtc_gain vtc_boost tdi srlatch cmp_block bootstrap clkgen dacctl; do \
	  for corner in $(CORNERS); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

# Block benches at the crossed corners, outside the locked ones
crossed:
	$(PYTHON) scripts/crossed.py --jobs 2

power: cosim
	signoff sim $(CONFIG) power --corner tt

logic-power:
	$(PYTHON) scripts/logic_power.py

clean:
	rm -rf build
