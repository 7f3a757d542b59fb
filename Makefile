# ------------------------------------------------------------------
# Makefile  build, benches and checks of the Zapsen macro
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CORNER ?= typ
TEMP   ?=
JOBS   ?= 2

LEAVES := bitcell predec wldrv wlon_driver wl_replica sae_chain precharge colmux wdriver \
          sense_amp sense_amp_plain dout_latch addr_latch latch_open active_driver \
          precharge_driver select_driver read_driver

PATTERNS := checkerboard inverse address
PATTERN_JOBS ?= 3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

SLICES := sense_slice sense_slice_plain
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists ctrl layout slice rules slice_png decks test read patterns model offset \
        budget energy flow datasheet check clean

all: netlists ctrl

# ------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------

netlists: $(LEAVES:%=build/xschem/%.spice)

# One at a time: xschem runs started together can cut a netlist
.NOTPARALLEL:

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit line"; exit 1; }

# ------------------------------------------------------------------
# Control, synthesised to kit cells
# ------------------------------------------------------------------

ctrl: build/ctrl/ctrl.spice

build/ctrl/ctrl.v: rtl/ctrl.sv scripts/synth_ctrl.tcl
	yosys -q -c scripts/synth_ctrl.tcl

build/ctrl/ctrl.spice: build/ctrl/ctrl.v scripts/ctrl_netlist.tcl scripts/cdl_to_spice.tcl
	openroad -exit -no_init scripts/ctrl_netlist.tcl

# ------------------------------------------------------------------
# Drawn sense slice and its twin, and the project's own rule checks
# ------------------------------------------------------------------

layout: $(SLICES:%=build/slice/%.gds)

# One Magic run draws both
build/slice/sense_slice.gds build/slice/sense_slice_plain.gds &: layout/sense_slice.tcl
	$(MAGIC) layout/sense_slice.tcl

# Draw, check and extract the slice, and print its checks and the wiring
# capacitance of its sensing nets from build/extracted
SLICE_NETS := BL0 BLB0 sbl sblb SAE PRE_N RSEL_N0 xamp_int1 xamp_int2 xamp_o1 xamp_o2

slice: layout netlists
	@mkdir -p build
	signoff run signoff/sense_slice.toml -v | tee build/slice.log
	signoff extract signoff/sense_slice.toml $(SLICES)
	@grep -E '^(PASS|FAIL|OPEN|N/A) +(drc|lvs)|^ +(pass|fail) sense_slice|^SIGNOFF' build/slice.log
	@for slice in $(SLICES); do \
	    echo "$$slice wiring capacitance:"; \
	    tclsh scripts/net_caps.tcl build/extracted/$$slice.spice $(SLICE_NETS) || exit 1; \
	done

# LU.b and the space beside wide metal, on both slices
rules: layout
	@status=0; for slice in $(SLICES); do \
	    for rule in rule_lub rule_wide_space; do \
	        tclsh layout/$$rule.tcl build/slice/$$slice.gds $$slice || status=1; \
	    done; \
	done; exit $$status

# The picture of the slice in doc/ (needs a virtual display)
slice_png: layout
	xvfb-run -a $(MAGIC:-dnull=-d XR) scripts/slice_png.tcl
	cp build/slice/sense_slice.png doc/sense_slice.png

# ------------------------------------------------------------------
# Generated bench includes (committed)
# ------------------------------------------------------------------

# Stimulus, start hold and expected values of the whole-macro decks
decks:
	tclsh scripts/bench_gen.tcl bench/include

# ------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------

test:
	tclsh tests/all.tcl

read: all layout
	@echo "make read: rw (128 writes and reads of the whole macro on transistors, with the"
	@echo "extracted slice) at corner $(CORNER)$(if $(TEMP), and $(TEMP) C); one ngspice run on one core,"
	@echo "about 10 to 13 minutes at every corner. Output in build/read.$(CORNER).log."
	signoff sim signoff/zapsen.toml rw --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) \
	    | tee build/read.$(CORNER).log
	@grep -E '(bits_correct|t_access_ns)' build/read.$(CORNER).log

# The failure budget at one corner, on the two seeded samples that CI
# draws first (signoff sim takes 0 or 2 and more)
budget: all layout
	@echo "make budget: 256 cells, T_SE, C_BL and the timing cell in two decks, 40 amplifiers in"
	@echo "a third, at corner $(CORNER), samples 1 and 2: about a minute of CPU each, one core each."
	@echo "Output in build/budget.$(CORNER)."
	signoff sim signoff/zapsen.toml budget --corner $(CORNER) --samples 2 -j 2 \
	    --out build/budget.$(CORNER) > build/budget.$(CORNER).log
	@for sample in 1 2; do \
	    echo "sample $$sample:"; \
	    log=build/budget.$(CORNER)/spec/budget/$(CORNER)_sample_$$sample/command.log; \
	    cat $$log || exit 1; \
	    grep -q '^p_fail = ' $$log || exit 1; \
	done

# The model's block runs, the model in Icarus and a short read of the
# macro at one corner; each parameter is printed beside its source
energy: all layout
	@echo "make energy: walk at typ with every instance of the macro on its own sensed supply,"
	@echo "slices on their schematics, to the end of the costliest read: about 3 minutes of one core. Output in build/energy."
	signoff sim signoff/outside/energy.toml energy --corner typ --schematic -j 1 \
	    --out build/energy > build/energy.log 2>&1 || { tail -20 build/energy.log; exit 1; }
	@cat build/energy/spec/energy/typ/command.log

model: all layout
	signoff sim signoff/zapsen.toml model --corner $(CORNER) --out build/model.$(CORNER) \
	    | tee build/model.$(CORNER).log
	@grep '^parameter' build/model.$(CORNER)/spec/model/$(CORNER)/command.log

# 40 seeded samples of the stabilized slice and its plain twin at one
# corner, with their table, sigmas and paired ratio
offset: all layout
	signoff sim signoff/zapsen.toml offset --corner $(CORNER) --samples 40 -j $(JOBS) \
	    --out build/offset.$(CORNER) | tee build/offset.$(CORNER).log
	tclsh scripts/stretch_ratio.tcl -table build/offset.$(CORNER)

# Plots of the datasheet from a sign-off folder, by default that of the
# last make check, with gnuplot from Debian's gnuplot-nox
SIGNOFF_DIR ?= build/signoff/zapsen

datasheet:
	@tclsh scripts/datasheet_plots.tcl --inputs $(SIGNOFF_DIR)
	@command -v gnuplot >/dev/null || { apt-get update -qq && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox; }
	tclsh scripts/datasheet_plots.tcl $(SIGNOFF_DIR) doc
	@echo "plots in doc/ from $(SIGNOFF_DIR); the datasheet is doc/datasheet.rst"

# The control through the stock OpenROAD flow (ORFS) at the kit's slow and
# fast Liberty corners; its stages, reports and log go to build/flow
flow:
	tclsh flow/run.tcl

patterns: all layout
	@echo "make patterns: checkerboard, inverse and address as data, each written to and read from"
	@echo "all 64 words at typ, one deck a pattern run side by side on $(PATTERN_JOBS) cores, about"
	@echo "25 minutes. Runs in build/patterns, output in build/patterns.log."
	@mkdir -p build
	signoff sim signoff/outside/patterns.toml $(PATTERNS:%=patterns_%) --corner typ \
	    -j $(PATTERN_JOBS) --out build/patterns > build/patterns.log 2>&1 \
	    || { tail -20 build/patterns.log; exit 1; }
	tclsh scripts/pattern_results.tcl build/patterns

check: all layout rules test
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
