# =============================================================================
# Makefile  WOLRA build, simulation and test targets
# =============================================================================

SHELL      := /bin/bash
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
LEAVES     := wolra_bias wolra_wldrv wolra_predrv wolra_col wolra_refcol wolra_sa wolra_strobe wolra_decap wolra_damp
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist cosim layout model check read flow seq-bench seq-reset datasheet-plots datasheet-table clean

all: netlist cosim layout model

# -----------------------------------------------------------------------------
# Leaf netlists
# -----------------------------------------------------------------------------
# xschem needs a writable HOME with a .xschem folder, and memory undo so that
# parallel runs do not collide.

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $*.sch
	@test -s $@

# -----------------------------------------------------------------------------
# Drawn leaves
# -----------------------------------------------------------------------------
# Each script runs in build/layout and writes its GDS there; Magic's own .mag
# files of the generated devices stay in that folder too.

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := wolra_col wolra_refcol wolra_sa wolra_strobe wolra_wldrv
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS) build/layout/wolra_core.gds

build/layout/%.gds: layout/%.tcl $(wildcard layout/*_lib.tcl)
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 < /dev/null
	@mv build/layout/$*/$*.gds $@ 2>/dev/null || { tail -20 build/layout/$*/magic.log; exit 1; }

# The core reads the leaf GDS files from build/layout.
build/layout/wolra_core.gds: $(LAYOUTS)

# Picture of the core for the documents, outside all
PYTHON_EXE ?= python3

.PHONY: plot

plot: build/layout/wolra_core.gds
	$(PYTHON_EXE) layout/plot_core.py

# -----------------------------------------------------------------------------
# Sequencer for d_cosim
# -----------------------------------------------------------------------------
# vlnggen names the library after its first Verilog file and refuses to run
# beside a stray inputs.h, so it works in a folder of its own.

VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
RTL     := rtl/wolra_seq_cosim.v rtl/wolra_seq.sv rtl/wolra_cells.sv rtl/wolra_clkgate.sv

cosim: build/cosim/wolra_seq_cosim.so

build/cosim/wolra_seq_cosim.so: $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b $(VLNGGEN) $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	@test -s $@ || { cat build/cosim/vlnggen.log; exit 1; }

# -----------------------------------------------------------------------------
# Real-number model
# -----------------------------------------------------------------------------
# The model bench compiles its own copy in each run folder; this one is for
# runs by hand (vvp build/model/wolra_model.vvp +vdd=... and so on).

MODEL := model/wolra_morac.sv model/wolra_model.sv

model: build/model/wolra_model.vvp

build/model/wolra_model.vvp: $(MODEL)
	@mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL)

# -----------------------------------------------------------------------------
# Tests and reads
# -----------------------------------------------------------------------------

check:
	python3 -m pytest -q tests

# Sequencer bench around the array model and reset test, in Icarus
seq-bench:
	tests/seq/run.sh seq_bench

seq-reset:
	tests/seq/run.sh seq_reset

read: all
	signoff sim signoff/wolra.toml read --corner tt
	@for folder in build/signoff/wolra.sim.read/spec/read/tt_*; do \
	    echo "--- $$folder"; cat $$folder/post.log; done

# -----------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# -----------------------------------------------------------------------------
# Works in build/flow and prints the flow figures; NUM_CORES sets the threads.

flow:
	flow/run.sh

# Block benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_hv,ss_cold_lowrc,ff_hot_lv,ff_hot_highrc,ff_cold_highrc

crossings: all
	signoff sim crossings/wolra_crossings.toml bias_startup driver fuse kick column_mc core_read uniform \
	    --corner $(CROSSINGS) -j $(shell nproc) --out build/crossings

# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------
# RUN is the folder of a whole sign-off run of signoff/wolra.toml, and the
# run of signoff/wolra_core.toml is taken from beside it. The figures need
# matplotlib, which CI does not install.

CORE_RUN ?= $(dir $(patsubst %/,%,$(RUN)))wolra_core

datasheet-plots:
	@test -n "$(RUN)" || { echo "usage: make datasheet-plots RUN=<sign-off run folder>"; exit 1; }
	python3 doc/plots.py $(RUN) --core $(CORE_RUN)

datasheet-table:
	@test -n "$(RUN)" || { echo "usage: make datasheet-table RUN=<sign-off run folder>"; exit 1; }
	python3 doc/table.py $(RUN) $(CORE_RUN) --first-table 5 --first-pending-table 12

clean:
	rm -rf build
