# ------------------------------------------------------------------
# Makefile  build, benches and checks of the Zapsen macro
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CORNER ?= typ
TEMP   ?=

LEAVES := bitcell predec wldrv wlkill wl_replica sae_chain precharge colmux wdriver \
          sense_amp sense_amp_plain dout_latch

DECKS   := rw walk standby
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists ctrl decks test read check clean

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
# Generated bench decks (committed)
# ------------------------------------------------------------------

decks: $(DECKS:%=bench/%.sp)

bench/%.sp: scripts/bench_gen.tcl
	tclsh scripts/bench_gen.tcl $* $@

# ------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------

test:
	tclsh tests/all.tcl

read: all
	signoff sim signoff/zapsen.toml rw --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) \
	    | tee build/read.$(CORNER).log
	@grep -E '(bits_correct|t_access_ns)' build/read.$(CORNER).log

check: all test
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
