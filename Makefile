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

# ----------------------------------------------------------------------------
# Control for d_cosim
# ----------------------------------------------------------------------------

cosim: build/nbm_control_cosim.vvp

build/nbm_control_cosim.vvp: rtl/nbm_control.sv rtl/nbm_control_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(wildcard signoff/*.toml); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
