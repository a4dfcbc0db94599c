# ----------------------------------------------------------------------------
# Makefile            Netlists, synthesis, tests and runs of trickle-refclock
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
KIT      := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CONFIG   := signoff/trickle_refclock.toml

LEAVES   := en_ctrl startup ptat_core vref_stage vco ls_down ls_up
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists sequencer test signoff clean

all: netlists sequencer

# ---- leaf netlists -----------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@

# ---- sequencer ---------------------------------------------------------------

# ---- tests -------------------------------------------------------------------

# ---- signoff -----------------------------------------------------------------

signoff: all
	signoff run $(CONFIG) -j 8

clean:
	rm -rf build
