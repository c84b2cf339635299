PDK_ROOT ?= /opt/pdk
CELLS := hbt_core match_in interstage match_out bias_ref bias_dac strongarm
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl venv test check tt clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem needs its user folder, and a memory undo buffer when several start at once
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

rtl: build/cal_sar.vvp

build/cal_sar.vvp: rtl/cal_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s cal_sar -o $@ $<

PYTHON := .venv/bin/python

venv: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

test: all venv
	$(PYTHON) -m pytest -q tests

# the whole sign-off; OPEN exits 0 with its failures all on signoff/pending
check: test
	@mkdir -p build
	signoff run signoff/luaten.toml > build/signoff.log 2>&1; status=$$?; \
	cat build/signoff.log; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# the main job at the typical corner
tt: all venv
	signoff sim signoff/luaten.toml cal --corner tt
	signoff sim signoff/luaten.toml rf --corner tt

clean:
	rm -rf build
