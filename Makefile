PDK_ROOT ?= /opt/pdk
CELLS := hbt_core match_in interstage match_out bias_ref bias_dac strongarm
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem needs its user folder, and a memory undo buffer when several start at once
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
