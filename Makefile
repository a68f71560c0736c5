SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CONFIG := signoff/violet_chop.toml
CORE_CONFIG := signoff/violet_chop_core.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ss_cold_3v6 ff_hot_3v0 ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
LEAVES := bias input_stage second_stage feedback_divider level_shifter swing_driver rrl
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
BENCHES := closed_loop offset noise loop_gain bias_startup lockup level_shift loop_off
CORES ?= $(shell nproc)
LAYOUT := build/layout/input_stage.gds
SEQUENCER_GDS := build/flow/spec/flow/tt/results/ihp-sg13g2/chop_sequencer/base/6_final.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: netlist rtl layout picture typ corners mc crossings trim mc-trim model model-defaults core logic flow sequencer-picture datasheet datasheet-restate test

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

# LAYOUT
layout: $(LAYOUT)

$(LAYOUT): layout/input_stage.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) layout/input_stage.tcl
	@test -s $@

picture: doc/input_stage_layout.png

doc/input_stage_layout.png: $(LAYOUT) tools/plot_layout.py
	python3 tools/plot_layout.py $< $@

# RUNS
# The whole amplifier at typical, both ranges
typ: netlist $(LAYOUT)
	signoff sim $(CONFIG) closed_loop --corner tt --out build/typ

# The sequencer's self-checking testbench around the model and its reset test in Icarus
logic:
	signoff sim $(CONFIG) sequencer --out build/logic

# Every bench at every corner, without mismatch
corners: netlist $(LAYOUT)
	signoff sim $(CONFIG) $(BENCHES) --samples 0 -j $(CORES) --out build/corners

# The fixed-seed mismatch run of the offset and ripple rows
mc: netlist $(LAYOUT)
	signoff sim $(CONFIG) offset --corner tt -j $(CORES) --out build/mc

# Every bench once at each crossing beyond the five corners, recorded in
# doc/crossings.rst. A crossing whose run fails still gets its log, and the
# record lists what it lacks.
crossings: netlist $(LAYOUT)
	@mkdir -p build/crossings
	printf '%s\n' $(CROSSINGS) | xargs -P $$(( ($(CORES) + 1) / 2 )) -I {} sh -c \
	  'signoff sim benches/crossings.toml closed_loop --corner {} --samples 0 --out build/crossings/{}_closed_loop \
	     > build/crossings/{}.closed_loop.log 2>&1 & \
	   signoff sim benches/crossings.toml $(filter-out closed_loop,$(BENCHES)) --corner {} --samples 0 \
	     --out build/crossings/{} > build/crossings/{}.log 2>&1; wait'
	python3 tools/crossings_record.py build/crossings "make crossings" $(CROSSINGS) > build/crossings/crossings.rst
	cp build/crossings/crossings.rst doc/crossings.rst

# The drawn core's own sign-off, then the offset and phase-margin rows on its
# extraction. The rows run even after a failed sign-off, and the target then
# fails with the sign-off's status.
core: netlist $(LAYOUT)
	signoff run $(CORE_CONFIG) -j $(CORES); status=$$?; \
	signoff sim $(CONFIG) offset loop_gain --samples 0 -j $(CORES) --out build/core && exit $$status

# Pick both trim codes at tt and commit them to the fixture
trim: netlist $(LAYOUT)
	signoff sim $(CONFIG) trim --corner tt --out build/trim
	python3 tools/commit_trim_codes.py build/trim/spec/trim/tt/command.log benches/fixture.inc

# Trim each mismatch sample at tt, hold its codes at the other corners, write doc/mc_trim.rst (outside CI)
mc-trim: netlist $(LAYOUT)
	rm -rf build/mc_trim
	mkdir -p build/mc_trim
	date +%s > build/mc_trim/start
	-signoff sim benches/mc_trim.toml mc_pick --corner tt -j $(CORES) --out build/mc_trim/pick
	-signoff sim benches/mc_trim.toml mc_hold -j $(CORES) --out build/mc_trim/hold
	date +%s > build/mc_trim/end
	python3 tools/write_mc_trim_record.py build/mc_trim doc/mc_trim.rst --command "make mc-trim CORES=$(CORES)"

# The real-number model against the transistors at the five corners: each run
# fits the model to block runs at its corner, then compares gains and the
# step's settling and measures the model's 0.1 to 10 Hz noise. Then the chop
# ripple of the named mismatch samples at tt, model against transistors.
model: netlist $(LAYOUT)
	signoff sim $(CONFIG) model --samples 0 -j $(CORES) --out build/model
	signoff sim $(CONFIG) model_ripple --corner tt -j $(CORES) --out build/model_ripple

# Fit the model at tt and write the fit into its defaults
model-defaults: netlist $(LAYOUT)
	signoff sim $(CONFIG) model --corner tt --out build/model_defaults
	python3 tools/commit_model_fit.py build/model_defaults/spec/model/tt/command.log model/violet_chop_model.sv

# The sequencer through the stock OpenROAD flow, timed at the slow and fast
# corners with a 5% derate
flow:
	signoff sim $(CONFIG) flow --out build/flow

# The routed sequencer of the last make flow, drawn into doc/
sequencer-picture:
	@test -s $(SEQUENCER_GDS) || { echo "$(SEQUENCER_GDS) is missing, run make flow first"; exit 1; }
	python3 tools/plot_layout.py $(SEQUENCER_GDS) doc/chop_sequencer_layout.png --height 700

# The datasheet and its plots, from the sign-off run that make test leaves in
# build/signoff, a run of the offset bench at gain 8, and one with the ripple
# loop off at the corners and over the mismatch samples. RUN names the sign-off run.
RUN ?= sign-off run in build/signoff/violet_chop
datasheet: netlist $(LAYOUT) build/venv/bin/python
	test -s build/signoff/violet_chop/spec/values.csv
	signoff sim $(CONFIG) offset --at offset_range=0 --samples 0 -j $(CORES) --out build/datasheet
	signoff sim $(CONFIG) offset --at offset_rrl=0 --samples 20 -j $(CORES) --out build/datasheet_loop_off
	build/venv/bin/python tools/write_datasheet.py build/signoff/violet_chop build/datasheet doc \
	  --run "$(RUN)" --extra-run "gain-8 offset run of make datasheet" \
	  --loop-off build/datasheet_loop_off --loop-off-run "loop-off offset run of make datasheet"

# The committed datasheet is from the CI run of commit fea9f78, before the
# ripple-reduction loop. Until make datasheet runs on the circuit with the loop,
# this restates it in place: a sentence that says so, the pins section as the
# writer has it, and the start-up row from the CI run of commit af2ea62, whose
# figures the README's Results give.
datasheet-restate:
	python3 tools/write_datasheet.py restate doc/datasheet.md \
	  --startup-run "CI run of commit af2ea62" --startup 71.6 71.6 97.6

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib==3.9.2

# The project's own tests, then the whole sign-off of every configuration.
# Each configuration runs even after another has failed.
test: netlist $(LAYOUT)
	python3 -m unittest discover -s tests
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(CORES) || status=1; done; exit $$status
