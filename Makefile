# ------------------------------------------------------------------
# Makefile  build, benches and checks of the Zapsen macro
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CORNER ?= typ
TEMP   ?=

LEAVES := bitcell predec wldrv wl_replica precharge colmux wdriver \
          sense_amp sense_amp_plain sae_chain dout_latch

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

.PHONY: all netlists

all: netlists

netlists: $(LEAVES:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@
