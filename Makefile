export PDK := ihp-sg13g2
SHELL := /bin/bash
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists generated rtl test unit signoff dac clean

all: netlists build/cosim/code_logic.vvp rtl

netlists: $(NETLISTS)

# LEAF NETLISTS
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o $(abspath $(@D)) --netlist_filename $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# GENERATED SPICE
# The typed-out netlists and decks are committed; the build writes them again and
# fails where they differ from their generators.
generated:
	tclsh xschem/switch_driver.tcl
	tclsh xschem/range_latch.tcl
	tclsh spice/unit_array.tcl
	tclsh spice/top.tcl
	tclsh bench/fixture.tcl
	tclsh bench/sequences.tcl
	@git diff --quiet -- xschem spice bench || { git diff --stat -- xschem spice bench; echo "generated files differ from their generators"; exit 1; }

# LOGIC
build/cosim/code_logic_pins.v: scripts/cosim_pins.tcl
	tclsh $< $@

build/cosim/code_logic.vvp: build/cosim/code_logic_pins.v rtl/code_logic.sv
	iverilog -g2012 -o $@ $^

rtl: build/rtl/code_logic.json

build/rtl/code_logic.json: rtl/code_logic.sv
	@mkdir -p $(@D)
	yosys -q -p 'read_slang $<; synth -top code_logic; check -assert; write_json $@'

# TESTS
unit:
	tclsh tests/all.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: generated all unit signoff

# MAIN JOB
# The whole DAC at typical, every code up and down in both ranges through the logic.
dac: all
	bash scripts/packages.sh
	signoff sim signoff/kohl_sink.toml dac_sweep --corner tt
	tclsh scripts/plot_transfer.tcl build/signoff/kohl_sink.sim.dac_sweep/spec/dac_sweep/tt/samples.txt doc/transfer_tt.png

clean:
	rm -rf build
