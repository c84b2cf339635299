PDK_ROOT ?= /opt/pdk
export PDK_ROOT
STAGES := hbt_stage1 hbt_stage2 hbt_stage3
CELLS := $(STAGES) match_in interstage interstage2 match_out bias_ref bias_dac strongarm
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl layout layout-plot coils em em-fit em-plot floorplan-plot venv test check tt blocks startup flow linearity linearity-plot model-params records frozen-points records-plot logic-sweep clean

all: netlist rtl layout

netlist: $(NETLISTS)

# xschem needs its user folder, and a memory undo buffer when several start at once
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# the three stages of the core come from one schematic and differ only in two rsil:
# the replica emitter, eight times the metal resistance of the stage's emitter coil, lead and return
# less 1.05 ohm, which with the replica's drawn wiring holds the rf current near eight times the replica,
# and the damping resistor of the cascode-base bypass, 2 ohm in stage 1 and 13 ohm in stages 2 and 3
replica_rsil_l_1 := 0.89u
replica_rsil_l_2 := 3.66u
replica_rsil_l_3 := 1.48u
cas_damp_w_1 := 10u
cas_damp_l_1 := 1.6u
cas_damp_w_2 := 5u
cas_damp_l_2 := 8.05u
cas_damp_w_3 := 5u
cas_damp_l_3 := 8.05u

build/netlist/hbt_stage%.spice: xschem/hbt_stage.sch xschem/xschemrc
	@mkdir -p $(@D)/stage$* $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory; set replica_rsil_l $(replica_rsil_l_$*); set cas_damp_w $(cas_damp_w_$*); set cas_damp_l $(cas_damp_l_$*)' -o $(abspath $(@D))/stage$* $<
	sed 's/^\.subckt hbt_stage /.subckt hbt_stage$* /' $(@D)/stage$*/hbt_stage.spice > $@
	@grep -q '^\.subckt hbt_stage$* ' $@ || { echo "xschem wrote no subcircuit hbt_stage into $(@D)/stage$*"; rm -f $@; exit 1; }

rtl: build/cal_sar.vvp

build/cal_sar.vvp: rtl/cal_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s cal_sar -o $@ $<

# the drawn core, a cell for each stage and their assembly; magic exits 0 after a script error,
# so the GDS files are removed first and looked for after
LAYOUTS := $(STAGES:%=build/layout/%.gds) build/layout/hbt_core.gds

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/hbt_stage.tcl layout/devices.py
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hbt_stage.tcl > build/layout/magic.log 2>&1
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "magic wrote no $$gds, see build/layout/magic.log"; exit 1; }; done

layout-plot: doc/plots/hbt_core_layout.png

doc/plots/hbt_core_layout.png: build/layout/hbt_core.gds doc/plots/hbt_core_layout.py
	klayout -zz -r doc/plots/hbt_core_layout.py -rd gds=$< -rd png=$@

PYTHON := .venv/bin/python

# the drawn coils and transformers of the rf path, one gds and one record each
COILS := build/layout/coils
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

coils: $(COILS)/drawn

$(COILS)/drawn: layout/coils.py
	@rm -rf $(COILS) && mkdir -p $(COILS)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -n sg13g2 -rd out=$(COILS) -r layout/coils.py
	@touch $@

# 3d em of every drawn structure (palace on every core, so nothing else should run beside it), then
# the fit that writes spice/coil_em.spice; outside ci, whose geometry test ties the fit to the drawing
em: coils venv
	@rm -rf build/em
	$(PYTHON) benches/em.py solve $(COILS) build/em
	$(MAKE) em-fit

em-fit: coils venv
	$(PYTHON) benches/em.py fit $(COILS) build/em spice/coil_em.spice

em-plot: venv
	$(PYTHON) doc/plots/coils_em.py $(COILS) build/em doc/plots/coils_em.png

floorplan-plot: layout coils
	klayout -zz -r doc/plots/floorplan.py -rd core=build/layout/hbt_core.gds -rd coils=$(COILS) -rd png=doc/plots/floorplan.png

venv: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

test: all venv
	$(PYTHON) -m pytest -q tests

# the whole sign-off of both configurations; OPEN exits 0 with its failures all on signoff/pending
check: test
	@mkdir -p build
	signoff run signoff/luaten.toml > build/signoff.log 2>&1; status=$$?; \
	signoff run signoff/hbt_core.toml > build/signoff_hbt_core.log 2>&1; core_status=$$?; \
	cat build/signoff.log; echo; cat build/signoff_hbt_core.log; echo; \
	echo "signoff/pending:"; cat signoff/pending; \
	if [ $$status -ne 0 ]; then exit $$status; fi; exit $$core_status

# the main job at the typical corner
tt: all venv
	signoff sim signoff/luaten.toml cal --corner tt
	signoff sim signoff/luaten.toml rf --corner tt

# block testbenches at one corner, outside CI: make blocks CORNER=slow_hot
# the crossed corners pair slow HBTs with low-resistance passives and the reverse, hot or cold
# MISMATCH=_mismatch draws the MOS mismatch of the kit, for the comparator offset
CORNER ?= tt
MISMATCH ?=
RUN ?= build/blocks/$(CORNER)
BLOCKS ?= lna_ac cascode_ac bias_dc bias_settle cosim_smoke
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

blocks: all
	@set -e; run=$(RUN); mkdir -p $$run; \
	case $(CORNER) in \
	  tt) set -- tt typ typ typ 1.5 1.2 27 0.3 ;; \
	  slow_cold) set -- ss wcs wcs wcs 1.425 1.08 -40 0.2 ;; \
	  slow_hot) set -- ss wcs wcs wcs 1.425 1.08 105 0.54 ;; \
	  fast_cold) set -- ff bcs bcs bcs 1.575 1.32 -40 0.16 ;; \
	  fast_hot_low) set -- ff bcs bcs bcs 1.425 1.08 105 0.45 ;; \
	  slow_hot_high) set -- ss wcs wcs wcs 1.575 1.08 105 0.54 ;; \
	  crossed_slow_hot) set -- ss bcs bcs wcs 1.425 1.08 105 0.45 ;; \
	  crossed_fast_cold) set -- ff wcs wcs bcs 1.575 1.32 -40 0.2 ;; \
	  *) echo "no corner $(CORNER)"; exit 1 ;; \
	esac; \
	{ echo ".lib $(MODELS)/models/cornerMOSlv.lib mos_$$1$(MISMATCH)"; \
	  echo ".lib $(MODELS)/models/cornerMOShv.lib mos_$$1$(MISMATCH)"; \
	  echo ".lib $(MODELS)/models/cornerRES.lib res_$$2"; \
	  echo ".lib $(MODELS)/models/cornerCAP.lib cap_$$3"; \
	  echo ".lib $(MODELS)/models/cornerHBT.lib hbt_$$4"; \
	  echo ".temp $$7"; \
	  echo ".param vdd=$$5 vlogic=$$6 celsius=$$7 vcm=$$8"; \
	  echo ".options method=gear reltol=1e-4"; } > $$run/header.spice; \
	{ for cell in $(NETLISTS); do echo ".include $(CURDIR)/$$cell"; done; \
	  echo ".include $(CURDIR)/spice/coil.spice"; \
	  echo ".include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; } > $$run/cells.spice; \
	{ echo "set num_threads=1"; \
	  for osdi in psp103 r3_cmc mosvar; do echo "osdi $(MODELS)/osdi/$$osdi.osdi"; done; \
	  echo "setcs sourcepath = ( \$$sourcepath $(CURDIR) )"; } > $$run/.spiceinit; \
	ln -sf $(CURDIR)/build/cal_sar.vvp $$run/cal_sar.vvp; \
	for bench in $(BLOCKS); do \
	  cp benches/$$bench.sp $$run/; \
	  (cd $$run && SPICE_USERINIT_DIR=$$PWD ngspice -b $$bench.sp > $$bench.log 2>&1) || { echo "$$bench failed, see $$run/$$bench.log"; exit 1; }; \
	  echo "$$bench at $(CORNER):"; grep -E '^\w+ += ' $$run/$$bench.log | sed 's/^/  /'; \
	done

# calibration from iptat 2 us ahead of enable, from enable together with iptat, and from a
# supply ramp, on the schematic and outside CI: make startup CORNER=slow_hot
STARTUP_CASES ?=

startup: venv
	$(MAKE) blocks CORNER=$(CORNER) BLOCKS= RUN=build/startup/$(CORNER)
	$(PYTHON) benches/startup.py build/startup/$(CORNER) $(STARTUP_CASES) | tee build/startup/$(CORNER)/startup.txt

# the search logic through the stock flow, outside CI and sign-off; every run starts afresh
flow:
	flow/run.sh build/flow

# input P1dB and two-tone IIP3 at 32 GHz on transistors with the codes frozen, outside CI: the
# linearity bench at the corners of the model's linearity law and at fast_cold, which checks that law,
# all four at once, on a thread each; then the law fitted to them
LINEARITY_FIT := slow_cold tt slow_hot
LINEARITY_CHECK := fast_cold
comma := ,
empty :=
space := $(empty) $(empty)

linearity: all venv
	@mkdir -p build/linearity
	@pids=""; for corner in $(LINEARITY_FIT) $(LINEARITY_CHECK); do \
	  rm -rf build/linearity/$$corner; \
	  signoff sim signoff/luaten.toml linearity --corner $$corner --out build/linearity/$$corner \
	    > build/linearity/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then tail -n 5 build/linearity/*.log; exit 1; fi
	@$(PYTHON) benches/linearity_law.py build/linearity $(subst $(space),$(comma),$(LINEARITY_FIT)) \
	  $(subst $(space),$(comma),$(LINEARITY_CHECK)) > build/linearity/law.txt; status=$$?; \
	cat build/linearity/law.txt; exit $$status

linearity-plot:
	$(PYTHON) doc/plots/linearity.py build/linearity

# fitted model parameters of one corner, from the model bench
MODEL_RUN := build/signoff/luaten.sim.model/spec/model

build/model/luaten_params_%.sv: benches/model.py benches/model_rf.sp luaten/model.py model/luaten_model.sv
	@mkdir -p $(@D)
	@rm -f $(MODEL_RUN)/$*/luaten_params.sv
	signoff sim signoff/luaten.toml model --corner $* > build/model/model_$*.log 2>&1 || { cat build/model/model_$*.log; exit 1; }
	cp $(MODEL_RUN)/$*/luaten_params.sv $@

# the committed package is the one fitted at tt
model-params: all venv
	rm -f build/model/luaten_params_tt.sv
	$(MAKE) build/model/luaten_params_tt.sv
	cp build/model/luaten_params_tt.sv model/luaten_params.sv

# long records of the model in Icarus, -40 to 105 C with the codes frozen at either end
RECORD_CORNERS := tt slow_cold slow_hot fast_cold
RECORD_SOURCES := model/luaten_model.sv model/luaten_records.sv
record_params = $(if $(filter tt,$(1)),model/luaten_params.sv,build/model/luaten_params_$(1).sv)

records: $(RECORD_CORNERS:%=build/records/%.csv)

.SECONDEXPANSION:
build/records/%.csv: $$(call record_params,$$*) $(RECORD_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -s luaten_records -o build/records/$*.vvp $< $(RECORD_SOURCES)
	vvp -n build/records/$*.vvp +out=$@

# the transistors at frozen codes across the range, from the netlists of the model bench at each corner
FROZEN_CORNERS := tt slow_cold fast_cold

frozen-points: all venv
	$(MAKE) blocks BLOCKS= RUN=build/frozen/init
	@set -e; for corner in $(FROZEN_CORNERS); do \
	  signoff sim signoff/luaten.toml model --corner $$corner > build/frozen/model_$$corner.log 2>&1 || { cat build/frozen/model_$$corner.log; exit 1; }; \
	  SPICE_USERINIT_DIR=$(CURDIR)/build/frozen/init $(PYTHON) benches/frozen_temperatures.py $(MODEL_RUN)/$$corner build/frozen/$$corner; \
	done

records-plot: records
	$(PYTHON) doc/plots/gain_vs_temperature.py build/records build/frozen doc/plots/gain_vs_temperature.png

# the search over gaussian comparator offsets, targets and temperatures, outside CI
SWEEP_SEED ?= 1
SWEEP_CASES ?= 4000
SWEEP_RUN ?= build/logic_sweep/seed$(SWEEP_SEED)

logic-sweep:
	@mkdir -p $(SWEEP_RUN)
	iverilog -g2012 -s cal_sar_tb -o $(SWEEP_RUN)/cal_sar_tb.vvp model/luaten_params.sv model/luaten_model.sv rtl/cal_sar.sv rtl/cal_sar_tb.sv
	cd $(SWEEP_RUN) && vvp -n cal_sar_tb.vvp +sweep +seed=$(SWEEP_SEED) +cases=$(SWEEP_CASES) > sweep.log 2>&1; status=$$?; \
	cat sweep.log; test $$status -eq 0 && grep -q '^failed_cases = ' sweep.log

clean:
	rm -rf build
