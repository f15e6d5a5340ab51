# bidiramp: netlists, benches, trim and checks

CELLS := bda_ctrl bda_bias bda_header bda_stage
CORNER ?= tt
DIR ?= forward
SEED ?=
PYTHON ?= python3
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: netlist core-netlist bench trim crossed check test signoff plots datasheet layout layout-plot wide-space model sweeps clean

netlist: $(NETLISTS) build/xschem/cells.spice

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $@ has no .subckt $*"; exit 1; }
	@grep -q '^\.ends' $@ || { echo "netlist $@ is cut short"; exit 1; }

build/xschem/cells.spice: $(NETLISTS) spice/bda_core.spice
	cat $^ > $@

# what LVS compares the drawn core against: its three drawn leaves and the core itself
core-netlist: build/core/bda_core.spice

build/core/bda_core.spice: build/xschem/bda_bias.spice build/xschem/bda_header.spice \
		build/xschem/bda_stage.spice spice/bda_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

# Magic draws the core, then KLayout adds the EXTBlock that Magic leaves off rppd
layout: build/layout/bda_core.gds

build/layout/bda_core.gds: layout/bda_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bda_core.tcl </dev/null
	klayout -b -r layout/extblock.py -rd gds=$@

# the kit's Mn.e (space beside a line wider than 0.39 um) on the drawn core, which the
# sign-off's DRC does not report
wide-space: build/layout/bda_core.gds
	$(PYTHON) -m bidiramp.wide_space $<

# picture of the drawn core, doc/layout_core.png
layout-plot: build/layout/bda_core.gds
	klayout -zz -r layout/plot.py -rd gds=$<

# Runs outside sign-off take the extracted core, as sign-off does; CORE=schematic takes the
# schematic core without wire loads.
CORE ?= extracted
CELLS_NETLIST := build/cells_$(CORE).spice

build/extracted/bda_core.spice: build/layout/bda_core.gds build/core/bda_core.spice
	signoff extract signoff/core.toml bda_core

build/cells_extracted.spice: build/xschem/bda_ctrl.spice build/extracted/bda_core.spice
	cat $^ > $@

build/cells_schematic.spice: build/xschem/cells.spice
	cp $< $@

# one direction's S-parameters at the trimmed code, outside sign-off
bench: $(CELLS_NETLIST)
	$(PYTHON) -m bidiramp.bench benches/sparam.cir --trimmed --corner $(CORNER) \
	  --netlist $(CELLS_NETLIST) --run-dir build/bench/sparam_$(CORNER)_$(DIR) \
	  | grep -E '^(code|trimmed|.*_$(if $(filter reverse,$(DIR)),rev,fwd)_)'

trim: $(CELLS_NETLIST)
	$(PYTHON) -m bidiramp.trim hold --corner $(CORNER) $(if $(SEED),--seed $(SEED)) \
	  --netlist $(CELLS_NETLIST)

# Block benches at the crossed corners, outside sign-off and CI. CROSSED_CORE=schematic
# runs them on the schematic core when no layout can be drawn.
CROSSED_CORE ?= extracted
CROSSED_JOBS ?= 3

crossed: build/cells_$(CROSSED_CORE).spice
	$(PYTHON) -m bidiramp.crossed --netlist $< --netlist-kind '$(CROSSED_CORE) core' \
	  --out build/crossed --jobs $(CROSSED_JOBS)

# datasheet plots from typical-corner runs, written to doc/
plots: $(CELLS_NETLIST) layout-plot model
	$(PYTHON) -m bidiramp.trim trim --corner tt --netlist $(CELLS_NETLIST) --run-dir build/trim/tt
	$(PYTHON) -m bidiramp.bench benches/sparam.cir --trimmed --corner tt \
	  --netlist $(CELLS_NETLIST) --run-dir build/bench/sparam_tt_forward
	$(PYTHON) -m bidiramp.bench benches/toggle.cir --trimmed --corner tt \
	  --netlist $(CELLS_NETLIST) --run-dir build/bench/toggle_tt
	$(PYTHON) -m bidiramp.model --corner tt --netlist $(CELLS_NETLIST) --run-dir build/model/tt
	$(PYTHON) -m bidiramp.plots

# results, trim and model tables of doc/datasheet.rst from a sign-off run, named by LABEL
SIGNOFF_RUN ?= build/signoff/bidiramp

datasheet:
	$(PYTHON) -m bidiramp.datasheet --run $(SIGNOFF_RUN) --label '$(LABEL)'

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist core-netlist layout model
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; \
	done

check: test wide-space signoff

# Verilog-A model, compiled for ngspice
model: build/model/bidiramp.osdi

build/model/bidiramp.osdi: model/bidiramp.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Gain of every code over supply and temperature, and S-parameters to 60 GHz, at tt, slow and
# fast, outside sign-off and CI. The results go to doc/sweeps/ and their summary to doc/sweeps.rst.
# The model is fitted at each corner as in sign-off, its compression limit fitted to the
# transistors at codes 0 and 15 and checked at code 7, its card kept in model/cards/, and the
# output P1dB of every code taken from it. A failed point is recorded and makes the target fail
# after everything has run.
SWEEPS_JOBS ?= 3
SWEEP_CORNERS := tt slow fast

sweeps: $(CELLS_NETLIST) model
	@mkdir -p build/sweeps; status=0; pids=""; \
	for corner in $(SWEEP_CORNERS); do \
	  $(PYTHON) -m bidiramp.model --corner $$corner --netlist $< --run-dir build/sweeps/model_$$corner \
	    --card model/cards/bidiramp_$$corner.spice --p1db-sweep doc/sweeps/p1db_$$corner.csv \
	    > build/sweeps/model_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	$(PYTHON) -m bidiramp.sweeps run --netlist $< --netlist-kind '$(CORE) core' \
	  --jobs $(SWEEPS_JOBS) --work build/sweeps --out doc/sweeps --summary doc/sweeps.rst || status=1; \
	exit $$status

clean:
	rm -rf build
