# ---------------------------------------------------------------------------
# Makefile  build, tests and sign-off of incdelay-aligner
# ---------------------------------------------------------------------------

SHELL        := /bin/bash
PDK_ROOT     ?= /opt/pdk
XSCHEMRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON       := $(CURDIR)/.venv/bin/python
BUILD        := build
CELLS        := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS     := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
RTL          := $(wildcard rtl/*.sv)
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK := ihp-sg13g2

# Python with the klayout module, for the GDS post-processing and plot
PYTHON_EXE   ?= /opt/eda/bin/python3

.PHONY: all netlists rtl venv test main clean layout layout-png crossings model power-sweep plots model-records model-sweeps trim-yield line-design

all: netlists rtl layout model

# ---- leaf cells ------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 with no netlist when HOME lacks .xschem, so the folder is
# made first and the result is checked for its .subckt line.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(BUILD)/xschem --netlist_filename $*.spice $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no netlist for $*"; cat $(BUILD)/xschem/$*.log; rm -f $@; exit 1; }

# ---- decoder for d_cosim ---------------------------------------------------

rtl: $(BUILD)/rtl/ctrl.vvp

$(BUILD)/rtl/ctrl.vvp: $(RTL)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s ctrl_cosim $(RTL)

# ---- Verilog-A cell models ------------------------------------------------

MODELS       := $(patsubst model/%.va,$(BUILD)/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

# OpenVAF builds for the host CPU by default, so the target is made generic.
$(BUILD)/model/%.osdi: model/%.va
	@mkdir -p $(BUILD)/model
	openvaf --target_cpu generic -o $@ $<

# ---- drawn core ------------------------------------------------------------

LAYOUT       := $(BUILD)/layout
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT)/at_core.gds

# Magic runs in a fresh folder, so no stale .mag is loaded.
$(LAYOUT)/at_core.gds: layout/at_core.tcl layout/extblock.py
	rm -rf $(LAYOUT)/magic && mkdir -p $(LAYOUT)/magic
	cd $(LAYOUT)/magic && AT_CORE_OUT=raw.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/at_core.tcl > magic.log 2>&1 < /dev/null
	@test -s $(LAYOUT)/magic/raw.gds || { cat $(LAYOUT)/magic/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT)/magic/raw.gds $@

layout-png: doc/at_core_layout.png

doc/at_core_layout.png: $(LAYOUT)/at_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# ---- python ----------------------------------------------------------------

venv: .venv/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# ---- checks ----------------------------------------------------------------

# The test command: unit tests, then every sign-off configuration.
test: venv all
	$(PYTHON) -m pytest -q tests
	@echo "---- signoff/pending ----"; cat signoff/pending
	set -o pipefail; for config in $(CONFIGS); do \
	  PATH=$(CURDIR)/.venv/bin:$$PATH signoff run $$config | tee $(BUILD)/$$(basename $$config .toml).signoff.log || exit 1; \
	done

# The main job: the chain's benches at the typical corner, each with its
# table, and then all of them together.
MAIN_BENCHES := chain_sp atten_sp chain_p1db chain_power main main_walk

main: venv all
	@mkdir -p $(BUILD)
	@rm -f $(BUILD)/main.table.md
	set -o pipefail; for bench in $(MAIN_BENCHES); do \
	  PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim signoff/aligner.toml $$bench --corner tt || exit 1; \
	  cat $(BUILD)/signoff/aligner.sim.$$bench/spec/table.md >> $(BUILD)/main.table.md; \
	done
	@echo "---- results at tt (attenuator core extracted, other blocks on the schematic) ----"; cat $(BUILD)/main.table.md

# ---- crossings outside the sign-off corners --------------------------------

# Each block's short bench at the crossings of signoff/crossings/crossings.toml,
# two at a time; the table is written to build/crossings.rst and between its
# markers in the design notes.
crossings: venv all
	PATH=$(CURDIR)/.venv/bin:$$PATH $(PYTHON) benches/crossings.py

# ---- delay line design -------------------------------------------------------

# The ABCD search of the line's coil, node MIMs, unit placement, grading and
# fill order over the 32 attenuation states and the four corners. Its inputs
# come from ngspice at each corner (the extracted core's 32 states, the slices
# on and over a grid of off levels, the kit's capacitors and the trim string);
# it rewrites spice/dl.spice, then runs chain_sp at tt on transistors and prints
# the two side by side, state by state and node by node. The input coil pair
# is read from spice/chain.spice and counted ahead of the core. The planted
# fault dl_drv_well_on_vdd patches the generated file, so its patch is
# rebuilt here on the new line and checked with git apply --check.
line-design: venv all
	PATH=$(CURDIR)/.venv/bin:$$PATH $(PYTHON) benches/line_design.py --write --chain

# ---- records for the datasheet ---------------------------------------------

# The main bench at tt with its tones at five powers, two at a time; the
# record is written to doc/records/delay_vs_power.csv.
power-sweep: venv all
	PATH=$(CURDIR)/.venv/bin:$$PATH $(PYTHON) benches/power_sweep.py

# Every state at each sign-off corner and the trim yield over 30 mismatch
# samples at tt, on the Verilog-A model, two simulations at a time. The
# whole set runs from one call, so make -j cannot start four simulations.
model-records: venv all
	PATH=$(CURDIR)/.venv/bin:$$PATH $(PYTHON) benches/model_records.py all

model-sweeps: venv all
	PATH=$(CURDIR)/.venv/bin:$$PATH $(PYTHON) benches/model_records.py sweeps

trim-yield: venv all
	PATH=$(CURDIR)/.venv/bin:$$PATH $(PYTHON) benches/model_records.py yield

# Datasheet plots from the records, and one plot a row of the last full
# sign-off run into build/plots (not committed).
plots: venv
	$(PYTHON) doc/plots.py --power doc/records/delay_vs_power.csv \
	  --model-states doc/records/model_states.csv --model-sweeps doc/records/model_sweeps.csv \
	  --trim-yield doc/records/trim_yield.csv
	mkdir -p $(BUILD)/plots
	$(PYTHON) doc/plots.py --signoff $(BUILD)/signoff/aligner/spec/values.csv --out $(BUILD)/plots

clean:
	rm -rf $(BUILD)
