# ============================================================================
# Makefile
# Build, test and sign off the bias-current monitor
# ============================================================================

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON     ?= python3
CELLS      := nbm_tl nbm_neuron nbm_cell nbm_delay nbm_tapbuf nbm_bias
NETLISTS   := $(CELLS:%=build/%.spice)

.PHONY: all netlists cosim test signoff clean
.DELETE_ON_ERROR:

all: netlists cosim

# ----------------------------------------------------------------------------
# Schematics to SPICE
# ----------------------------------------------------------------------------
# xschem exits 1 without a netlist when HOME has no .xschem folder, so one is made first.

netlists: $(NETLISTS)

build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
