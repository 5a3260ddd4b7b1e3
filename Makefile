# notaf_ldo build, benches and tests

SHELL := /bin/bash
.SECONDEXPANSION:
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG := signoff/notaf_ldo.toml
BENCH ?= wake
CORNER ?= tt
export TMPDIR := /tmp

.PHONY: all setup build seq logic spiceinit layout sim test signoff flow flow-png compensation chp-sweep loop-rsil plots crossings clean

all: build

# Tools from Debian's packages, where missing
setup:
	bash scripts/setup.sh

build: seq logic spiceinit layout

# Sequencer: synthesis and its transistor-level netlist
seq: build/seq/ldo_seq.sp build/seq/ldo_seq_good.ic
build/seq/ldo_seq.sp: rtl/ldo_seq.sv scripts/synth_seq.tcl scripts/seq_netlist.tcl
	yosys -q -c scripts/synth_seq.tcl
	tclsh scripts/seq_netlist.tcl

# Registers of the netlist in GOOD, for the bench that starts in regulation
build/seq/ldo_seq_good.ic: build/seq/ldo_seq.sp scripts/seq_state.tcl
	tclsh scripts/seq_state.tcl

# Sequencer as logic: the RTL compiled for Icarus, which ngspice runs through d_cosim
# The RTL has no timescale of its own, and d_cosim counts time in its units. d_cosim matches
# ports by position only, so the view's vectors are checked against the compiled ports.
logic: build/seq/ldo_seq.vvp
build/seq/ldo_seq.vvp: rtl/ldo_seq.sv spice/ldo_top_logic.sp scripts/logic_ports.tcl
	mkdir -p build/seq
	echo "+timescale+1ns/1ps" > build/seq/ldo_seq.cmd
	iverilog -g2012 -c build/seq/ldo_seq.cmd -o $@ rtl/ldo_seq.sv
	tclsh scripts/logic_ports.tcl || { rm -f $@; exit 1; }

# Drawn core: each script writes its cell and the generated devices into build/layout/CELL/
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
layout: $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell)/$(cell).mag)
build/layout/%.mag: layout/$$(notdir $$*).tcl
	rm -rf build/layout/$(notdir $*)
	mkdir -p build/layout/$(notdir $*)
	cd build/layout/$(notdir $*) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(notdir $*).tcl </dev/null
	test -f $@

# ngspice start-up file for hand runs
spiceinit: build/sim/.spiceinit
build/sim/.spiceinit:
	mkdir -p build/sim
	{ echo "set num_threads=1"; echo "set ng_nomodcheck"; \
	  for model in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$$model.osdi"; done; \
	  echo "optran 1 1 1 10n 100u 0"; } > $@

# One bench at one corner
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: build
	tclsh tests/run.tcl

# Every configuration; the run goes on past a failed one and fails at the end
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: build
	status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

# Routed sequencer: stock OpenROAD flow, corner timing and violations into build/flow/
flow:
	tclsh flow/ldo_seq.tcl

# Picture of the routed sequencer, after make flow
flow-png:
	$(PYTHON_EXE) flow/layout_png.py

# Loop model: the reference's closed form and the margin over R_HP C_HP
compensation:
	tclsh scripts/compensation.tcl scripts/ldo_loop.txt

# Loop margin over C_HP at tt, recorded in doc/compensation.md
chp-sweep: build
	tclsh scripts/chp_sweep.tcl

# Loop margin at tt with the rsil bodies' capacitance on their segments' ends, recorded in doc/compensation.md
loop-rsil: layout spiceinit
	tclsh scripts/loop_rsil.tcl

# Every block's shortest bench at the crossing corners, outside CI, recorded in doc/crossings.md
crossings: build
	tclsh scripts/crossings.tcl

# Datasheet plots from tt runs
PYTHON_EXE ?= python3
plots: build
	tclsh scripts/plots.tcl
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) scripts/layout_png.py $$cell; done

clean:
	rm -rf build
