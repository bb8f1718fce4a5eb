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

# REAL-NUMBER MODEL
all: build/model/kohl_sink_model_tb.vvp

build/model/kohl_sink_model_tb.vvp: model/kohl_sink_model.sv model/kohl_sink_model_tb.sv rtl/code_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# LOGIC BENCH
# The self-checking bench around the model and the reset test, as the logic bench runs them.
.PHONY: logic
logic:
	bash scripts/logic_bench.sh build/logic

# TESTS
unit:
	tclsh tests/all.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: generated all unit layout-rules signoff

# MAIN JOB
# The whole DAC at typical, every code up and down in both ranges through the logic.
dac: all
	bash scripts/packages.sh
	signoff sim signoff/kohl_sink.toml dac_sweep --corner tt
	tclsh scripts/plot_transfer.tcl build/signoff/kohl_sink.sim.dac_sweep/spec/dac_sweep/tt/samples.txt doc/transfer_tt.png

clean:
	rm -rf build

# UNIT ARRAY LAYOUT
# Magic exits 0 after a Tcl error and skips the rest of the script, so the GDS is
# removed first and must exist afterwards.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-rules layout-plot layout-merged
all: layout layout-merged

layout:
	@mkdir -p build && rm -f build/layout/unit_array.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/unit_array.tcl > build/layout.log 2>&1 < /dev/null || { tail build/layout.log; exit 1; }
	@test -s build/layout/unit_array.gds || { tail build/layout.log; echo "Magic wrote no build/layout/unit_array.gds"; exit 1; }

# LU.b and wide-metal spacing measured by the project's own script on the flattened array
layout-rules: layout
	@rm -f build/layout/unit_array.cif
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/write_cif.tcl > build/layout_cif.log 2>&1 < /dev/null || { tail build/layout_cif.log; exit 1; }
	@test -s build/layout/unit_array.cif || { tail build/layout_cif.log; echo "Magic wrote no build/layout/unit_array.cif"; exit 1; }
	tclsh scripts/layout_rules.tcl build/layout/unit_array.cif > build/layout/rules.txt
	@cat build/layout/rules.txt
	@grep -qx 'lub_violations = 0' build/layout/rules.txt && grep -qx 'wide_space_violations = 0' build/layout/rules.txt \
		|| { echo "layout rules: violations in build/layout/unit_array.cif"; exit 1; }

# Magic's flat extraction with the parallel fingers of each device merged, which the
# sign-off configurations simulate in place of 1,400 single fingers. signoff extract
# refuses a configuration whose own netlist is not there yet, so merged is emptied
# for this one call and Magic's netlist is written.
layout-merged: layout
	@rm -f build/extracted/unit_array.spice build/extracted/unit_array_merged.spice
	signoff extract -D merged= signoff/unit_array.toml unit_array
	tclsh scripts/merge_fingers.tcl build/extracted/unit_array.spice build/extracted/unit_array_merged.spice

# Metal5 and TopMetal1 straps hide the units, so only the layers up to Metal3 are drawn.
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/unit_array.gds doc/unit_array_layout.png 900 960 \
		Activ GatPoly Cont Metal1 Via1 Metal2 Via2 Metal3

# RECORDS OUTSIDE CI
# The mismatch profile: 200 fixed-seed samples of the linearity bench at tt and ff_cold,
# the low-range INL spread at each code and its mean over codes 8 to 55 against the unary
# prediction, with their 99 % bands. PROFILE_SEED draws another set of samples.
JOBS ?= 2
PROFILE_CORNERS := tt ff_cold
PROFILE_SEED ?=
PROFILE_NAME = $(1)$(if $(PROFILE_SEED),_seed$(PROFILE_SEED))

.PHONY: profile profile-order corners range-tail inl-yield
profile: all
	bash scripts/packages.sh
	@mkdir -p build/profile
	@for corner in $(PROFILE_CORNERS); do \
	    name=$(call PROFILE_NAME,$${corner}); \
	    signoff sim signoff/kohl_sink.toml linearity --corner $$corner --samples 200 $(if $(PROFILE_SEED),--seed $(PROFILE_SEED)) -j $(JOBS) --out build/profile/$$name > build/profile_$$name.log 2>&1 || { tail build/profile_$$name.log; exit 1; }; \
	    tclsh scripts/profile.tcl build/profile/$$name/spec/linearity doc/profile_$$name.txt doc/profile_$$name.png || exit 1; \
	done

# The same samples at tt with the units switched in the permuted order of the fixture's
# static_core_permuted, beside the thermometer-order sweeps that make profile left.
profile-order: all
	bash scripts/packages.sh
	@test -d build/profile/$(call PROFILE_NAME,tt)/spec/linearity || { echo "no tt sweeps of this seed set: run make profile PROFILE_CORNERS=tt first"; exit 1; }
	signoff sim bench/permuted/permuted.toml linearity_permuted --corner tt --samples 200 $(if $(PROFILE_SEED),--seed $(PROFILE_SEED)) -j $(JOBS) --out build/profile_order/$(call PROFILE_NAME,tt) > build/profile_order_$(call PROFILE_NAME,tt).log 2>&1 || { tail build/profile_order_$(call PROFILE_NAME,tt).log; exit 1; }
	tclsh scripts/profile.tcl --order build/profile/$(call PROFILE_NAME,tt)/spec/linearity build/profile_order/$(call PROFILE_NAME,tt)/spec/linearity_permuted bench/fixture.spice doc/profile_order_$(call PROFILE_NAME,tt).txt doc/profile_order_$(call PROFILE_NAME,tt).png

# The short bench of each block and every whole-circuit transient bench at the five CI
# corners and at the seven crossings that CI leaves out, without mismatch, into
# doc/corners.md, which also lists any run that ngspice stopped.
CORNER_BENCHES := fullscale linearity compliance stability supply step pulse startup range_change dac_steps
# signoff sim exits 1 where a row is missed at a crossing; the table is made all the
# same and shows the figure, once the benches have given their rows.
corners: all
	-signoff sim bench/crossings/crossings.toml $(CORNER_BENCHES) --corner $(shell tclsh scripts/corners_table.tcl --corners) --samples 0 -j $(JOBS) --out build/corners > build/corners.log 2>&1
	@grep -q '^row ' build/corners.log || { tail build/corners.log; exit 1; }
	tclsh scripts/corners_table.tcl build/corners > doc/corners.md

# The reference and bias levels after the range change that opens the high-range down
# segment of the whole-circuit sweep at tt, into doc/range_tail_tt.txt.
# signoff sim exits 1 while static_core_difference is missed; the record is made all
# the same, once the bench has given its figures.
range-tail: all
	-signoff sim signoff/kohl_sink.toml dac_sweep --corner tt -j $(JOBS) --out build/range_tail > build/range_tail.log 2>&1
	@grep -q '^dac_sweep tt: code_errors=' build/range_tail.log || { tail build/range_tail.log; exit 1; }
	bash scripts/range_tail_probe.sh build/range_tail/spec/dac_sweep/tt doc/range_tail_tt.txt

# Low-range INL yield: 1000 draws of the model's units at the unit sigma of CI's 40
# transistor samples, against the Brownian bridge and the samples, into doc/inl_yield.md.
YIELD_CORNERS := tt ff_cold
YIELD_SEED_tt := 1
YIELD_SEED_ff_cold := 2
YIELD_DRAWS := 1000

inl-yield: all
	bash scripts/packages.sh
	@mkdir -p build/inl_yield
	@for corner in $(YIELD_CORNERS); do \
	    signoff sim signoff/kohl_sink.toml linearity --corner $$corner --samples 40 -j $(JOBS) --out build/inl_yield/linearity_$$corner > build/inl_yield/linearity_$$corner.log 2>&1 || { tail build/inl_yield/linearity_$$corner.log; exit 1; }; \
	    signoff sim signoff/kohl_sink.toml model --corner $$corner --out build/inl_yield/model_$$corner > build/inl_yield/model_$$corner.log 2>&1 || { tail build/inl_yield/model_$$corner.log; exit 1; }; \
	done
	tclsh scripts/inl_yield.tcl --draws $(YIELD_DRAWS) --jobs $(JOBS) build/model/kohl_sink_model_tb.vvp build/inl_yield doc/inl_yield.md doc/inl_yield.png \
	    $(foreach corner,$(YIELD_CORNERS),$(corner) $(YIELD_SEED_$(corner)) build/inl_yield/linearity_$(corner)/spec/linearity build/inl_yield/model_$(corner)/spec/model/$(corner)/model.params)

# AVSS RETURN
# The linearity bench at tt with 0, 0.1, 0.3 and 1 ohm between the array's AVSS grid and
# the master diode's ground, into doc/avss_return_tt.txt.
AVSS_RETURN_OHMS := 0 0.1 0.3 1.0

.PHONY: avss-return
avss-return: all
	signoff sim bench/avss_return/avss_return.toml avss_return --corner tt --samples 0 --at ravss=$$(echo $(AVSS_RETURN_OHMS) | tr " " ,) -j $(JOBS) --out build/avss_return > build/avss_return.log 2>&1 || { tail build/avss_return.log; exit 1; }
	tclsh scripts/avss_return.tcl build/avss_return.log doc/avss_return_tt.txt $(AVSS_RETURN_OHMS)
	@cat doc/avss_return_tt.txt

# A range change at full scale, code 63 low to code 63 high, at the five CI corners: the
# settling to 0.5 LSB of the level 4.6 us after the change, and the error 1 and 2 us after.
.PHONY: range-recovery
range-recovery: all
	bash scripts/packages.sh
	signoff sim bench/range_recovery/range_recovery.toml range_recovery --corner tt,ss_hot,ss_cold,sf_cold,ff_cold -j $(JOBS) --out build/range_recovery > build/range_recovery.log 2>&1 || { tail build/range_recovery.log; exit 1; }
	grep '^range_recovery ' build/range_recovery.log > doc/range_recovery.txt
	@cat doc/range_recovery.txt

# OPENROAD FLOW OF THE LOGIC
# The stock flow on code_logic into build/flow, its printed figures into
# build/flow/figures.txt, and the routed block's picture from the final GDS.
FLOW_RESULTS := build/flow/results/ihp-sg13g2/code_logic/base

.PHONY: flow
flow:
	@mkdir -p build/flow
	bash flow/run.sh build/flow > build/flow/figures.new || { rm -f build/flow/figures.new; exit 1; }
	@mv build/flow/figures.new build/flow/figures.txt
	@cat build/flow/figures.txt
	$(PYTHON_EXE) layout/plot.py $(FLOW_RESULTS)/6_final.gds doc/logic_flow.png 700 700
