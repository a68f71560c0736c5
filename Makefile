SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CONFIG := signoff/violet_chop.toml
LEAVES := bias input_stage second_stage feedback_divider level_shifter swing_driver
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
BENCHES := closed_loop offset noise loop_gain bias_startup lockup
CORES ?= $(shell nproc)

.PHONY: netlist rtl typ corners mc trim mc-trim test

# NETLISTS
netlist: $(NETLISTS) rtl

rtl: build/rtl/chop_sequencer.vvp

# xschem exits 1 with no netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/netlist $<
	@test -s $@

build/rtl/chop_sequencer.vvp: rtl/chop_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# RUNS
# The whole amplifier at typical, both ranges
typ: netlist
	signoff sim $(CONFIG) closed_loop --corner tt --out build/typ

# Every bench at every corner, without mismatch
corners: netlist
	signoff sim $(CONFIG) $(BENCHES) --samples 0 -j $(CORES) --out build/corners

# The fixed-seed mismatch run of the offset and ripple rows
mc: netlist
	signoff sim $(CONFIG) offset --corner tt -j $(CORES) --out build/mc

# Pick both trim codes at tt and commit them to the fixture
trim: netlist
	signoff sim $(CONFIG) trim --corner tt --out build/trim
	python3 tools/commit_trim_codes.py build/trim/spec/trim/tt/command.log benches/fixture.inc

# Trim each mismatch sample at tt, hold its codes at the other corners, write doc/mc_trim.rst (outside CI)
mc-trim: netlist
	rm -rf build/mc_trim
	mkdir -p build/mc_trim
	date +%s > build/mc_trim/start
	-signoff sim benches/mc_trim.toml mc_pick --corner tt -j $(CORES) --out build/mc_trim/pick
	-signoff sim benches/mc_trim.toml mc_hold -j $(CORES) --out build/mc_trim/hold
	date +%s > build/mc_trim/end
	python3 tools/write_mc_trim_record.py build/mc_trim doc/mc_trim.rst --command "make mc-trim CORES=$(CORES)"

# The project's own tests, then the whole sign-off
test: netlist
	python3 -m unittest discover -s tests
	signoff run $(CONFIG) -j $(CORES)
