# notaf_ldo build, benches and tests

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/notaf_ldo.toml
BENCH ?= wake
CORNER ?= tt
export TMPDIR := /tmp

.PHONY: all setup build seq spiceinit sim test signoff compensation chp-sweep plots clean

all: build

# Tools from Debian's packages, where missing
setup:
	bash scripts/setup.sh

build: seq spiceinit

# Sequencer: synthesis and its transistor-level netlist
seq: build/seq/ldo_seq.sp
build/seq/ldo_seq.sp: rtl/ldo_seq.sv scripts/synth_seq.tcl scripts/seq_netlist.tcl
	yosys -q -c scripts/synth_seq.tcl
	tclsh scripts/seq_netlist.tcl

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

signoff: build
	signoff run $(CONFIG)

# Loop model: the reference's closed form and the margin over R_HP C_HP
compensation:
	tclsh scripts/compensation.tcl scripts/ldo_loop.txt

# Loop margin over C_HP at tt, recorded in doc/compensation.md
chp-sweep: build
	tclsh scripts/chp_sweep.tcl

# Datasheet plots from tt runs
plots: build
	tclsh scripts/plots.tcl

clean:
	rm -rf build
