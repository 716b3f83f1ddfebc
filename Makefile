CELLS   := bias ota scnet clkgen stim
XSCHEM  := xschem
BUILD   := build
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))

.PHONY: all deps netlists cosim check protocol clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists cosim layout

deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# LEAF NETLISTS
# xschem needs a writable ~/.xschem, and parallel starts can drop a netlist, so cells go one at a time
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

.NOTPARALLEL: netlists

# SIGN-OFF AND TESTS
# Every configuration runs whole; SIGNOFF OPEN exits 0 while all that fails is pending. The
# processor time of every run follows, with the total of the whole run.
check: deps all
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "=== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "=== processor time"; \
	python3 -m fastpole.runtimes $(foreach config,$(CONFIGS),$(config) build/signoff/$(basename $(notdir $(config)))) \
	  || status=1; \
	echo "=== tests"; \
	python3 -m pytest -q tests || status=1; \
	echo "=== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# MAIN JOB
# The 200 us protocol on transistors with the sequencer in d_cosim, at tt unless CORNER is given.
# POLARITY=1 stimulates to ground on sn instead of to VDD on sp.
CORNER ?= tt
POLARITY ?= 0
PROTOCOL_AT := $(if $(filter 1,$(POLARITY)),--at polarity=1)
PROTOCOL_OUT := $(BUILD)/protocol/$(CORNER)$(if $(PROTOCOL_AT),_polarity_1)
PROTOCOL_RUN := $(PROTOCOL_OUT)/spec/protocol/$(CORNER)$(if $(PROTOCOL_AT),_polarity_1)
PROTOCOL_PLOT := $(BUILD)/protocol_$(CORNER)$(if $(PROTOCOL_AT),_polarity_1).png

# A missed row still gets its plot; the target then fails with the simulation's status.
protocol: deps all
	@status=0; signoff sim signoff/fastpole.toml protocol --corner $(CORNER) $(PROTOCOL_AT) \
	  --out $(PROTOCOL_OUT) || status=$$?; \
	python3 -m fastpole.plot $(PROTOCOL_RUN) $(PROTOCOL_PLOT) || exit 1; \
	echo "plot: $(PROTOCOL_PLOT)"; exit $$status

# PROTOCOL AGAINST ITS TIGHT COPY
# The protocol deck and its copy at reltol 1e-5, both stopped 2 us into the pulse, at CORNER;
# each prints baseline_mv and lead_step_mv. Not part of CI.
.PHONY: protocol_agreement

protocol_agreement: deps all
	signoff sim signoff/fastpole.toml protocol_lead protocol_tight --corner $(CORNER) --at t_stop=182u \
	  -j 2 --out $(BUILD)/protocol_agreement/$(CORNER)

# PROTOCOL AT TYPICAL_HOT
# The transistor protocol at typical_hot with the pulse to VDD and to ground, each with its plot
# in build/. Not part of CI.
.PHONY: protocol_typical_hot

protocol_typical_hot:
	$(MAKE) protocol CORNER=typical_hot POLARITY=0
	$(MAKE) protocol CORNER=typical_hot POLARITY=1

clean:
	rm -rf $(BUILD)

# DATASHEET
# doc/datasheet.rst and its plots, from the sign-off output under RUN (a build folder)
RUN ?= $(BUILD)

.PHONY: datasheet

datasheet: deps
	python3 -m fastpole.datasheet $(RUN)

# SEQUENCER FOR D_COSIM
SEQUENCER_SOURCES := cosim/sequencer_cosim.sv rtl/sequencer.sv

cosim: $(BUILD)/cosim/sequencer.vvp

# The wrapper comes first, so the sequencer takes its timescale.
$(BUILD)/cosim/sequencer.vvp: $(SEQUENCER_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s sequencer_cosim -o $@ $(SEQUENCER_SOURCES)

# SEQUENCER TESTBENCH
# Prints failures, checks and reset_unknowns, and fails when the simulation does not finish or one is missing.
# Under signoff it works in the run's own folder.
.PHONY: seq_bench seq_flow

SEQ_BENCH_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/seq_bench)

seq_bench:
	@mkdir -p $(SEQ_BENCH_DIR)
	iverilog -g2012 -Wall -Wno-timescale -s sequencer_tb -o $(SEQ_BENCH_DIR)/sequencer_tb.vvp \
		tests/sequencer/sequencer_tb.sv rtl/sequencer.sv
	@vvp -n $(SEQ_BENCH_DIR)/sequencer_tb.vvp > $(SEQ_BENCH_DIR)/run.log; status=$$?; \
		cat $(SEQ_BENCH_DIR)/run.log; \
		test $$status -eq 0 && test $$(grep -cE '^(failures|checks|reset_unknowns) = [0-9]+$$' $(SEQ_BENCH_DIR)/run.log) -eq 3 \
		|| { echo "seq_bench: the simulation did not finish or left out a figure"; exit 1; }
	@sh benches/cpu_seconds.sh make

# SEQUENCER LAYOUT
# The stock OpenROAD flow in build/seq_flow, then routing DRC, antennas and slack at both corners.
seq_flow:
	flow/seq_flow.sh

# SCNET LAYOUT
# Magic draws the array, switches and Cs from one Tcl script.
MAGIC_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic

.PHONY: layout

layout: $(BUILD)/layout/scnet.gds

$(BUILD)/layout/scnet.gds: layout/scnet.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGIC_TECH)/ihp-sg13g2.magicrc -T $(MAGIC_TECH)/ihp-sg13g2.tech \
		layout/scnet.tcl < /dev/null > $(@D)/magic.log 2>&1 || { tail -20 $(@D)/magic.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }

# The committed picture of the layout in doc/, remade from the GDS
.PHONY: layout_png

layout_png: $(BUILD)/layout/scnet.gds
	klayout -zz -r layout/scnet_png.py -rd gds=$< -rd png=doc/scnet_layout.png

# CORNER CROSSINGS
# Every short bench at the three crossings, then the current into x over the grid of process,
# supply and temperature, then the step and model benches at the grid's three points furthest
# from zero of each sign, with the model rerun for each pulse polarity; not part of CI. A missed
# row is recorded, not fatal: the document lists every figure. CORES simulations run side by
# side; the machine is shared, so it stays at 4 unless raised on the command line.
CORES ?= 4

.PHONY: crossings

crossings: deps all
	@rm -rf $(BUILD)/crossings
	CORES=$(CORES) python3 -m fastpole.crossings $(BUILD)/crossings doc/crossings.rst

# RECOVERY MARGIN UNDER MISMATCH
# The model at every sign-off corner with each polarity, then at the corner with the least margin
# with the current into x at the mismatch samples' mean and 3 sigma, from the run under RUN.
.PHONY: margin

margin: deps
	python3 -m fastpole.margin $(RUN)

# FAST WINDOW SUPPLY REJECTION
# Ripple at 1 kHz on each rail with the 5 MHz clock, at tt. Each rail takes about 22 CPU-minutes,
# so this is not part of CI.
.PHONY: fast_window

fast_window: deps all
	signoff sim signoff/fastpole.toml psrr_fast_vdd psrr_fast_vss --corner tt --samples 0 --out $(BUILD)/fast_window
