# Sabel build: cell netlists, logic for d_cosim, tests and sign-off

CELLS := sabel_fe sabel_ota sabel_comp sabel_caldac sabel_phase
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
JOBS ?= 4
export PYTHONPATH := python

.PHONY: all netlists rtl layout layout_png schematic_png plots sim reading model_params flow test pytest signoff clean crossings runs comp_offset

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

clean:
	rm -rf build

# Drawn blocks: each Magic script places and wires its cell and writes build/layout/CELL.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/sabel_*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

# Pictures of the drawn blocks for the documents, committed with the generator's name
PYTHON_EXE ?= python3
export PYTHON_EXE
layout_png: $(LAYOUTS:build/layout/%.gds=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds python/sabel/layout_png.py
	$(PYTHON_EXE) -m sabel.layout_png $< $@

# Schematic pictures: xschem's headless SVG export, drawn by ImageMagick through python/sabel/schematic_png.py
schematic_png: $(CELLS:%=doc/schematic_%.png)

doc/schematic_%.png: xschem/%.sch xschem/%.sym xschemrc python/sabel/schematic_png.py
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) -m sabel.schematic_png $< $@ xschemrc

# Logic for d_cosim
rtl: build/rtl/sabel_ctrl.vvp

build/rtl/sabel_ctrl.vvp: rtl/sabel_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Calibration logic through the kit's stock OpenROAD flow into build/flow, then its figures
flow:
	bash flow/run.sh
	$(PYTHON) -m sabel.flow_report

# Main job: the whole converter at typical, then the host's reading of its bitstream
SIM_DIR := build/signoff/sabel.sim.conversion/spec/conversion/typical_cdiff_0.25p
sim: all
	signoff sim signoff/sabel.toml conversion --corner typical --at cdiff=0.25p
	$(PYTHON) -m sabel.reading $(SIM_DIR)

# Plots of the datasheet from recorded runs at one corner each, committed with this generator
PLOTS := build/plots
plots: all
	signoff sim signoff/sabel.toml model --corner typical --out $(PLOTS)/model
	signoff sim signoff/sabel.toml calibration --corner typical --at offset=1.5p --samples 0 \
	  --out $(PLOTS)/calibration
	signoff sim signoff/sabel.toml power_down --corner fast --out $(PLOTS)/power_down
	$(PYTHON) -m sabel.plots model $(PLOTS)/model/spec/model/typical doc/plot_model_typical.png \
	  "typical, model fitted to the schematics"
	$(PYTHON) -m sabel.plots calibration $(PLOTS)/calibration/spec/calibration/typical_offset_1.5p \
	  doc/plot_calibration_typical.png "typical, +1.5 pF, schematics"
	$(PYTHON) -m sabel.plots power_down $(PLOTS)/power_down/spec/power_down/fast \
	  doc/plot_power_down_fast.png "fast corner, 70 C, schematics"

# Fast path: one reading from the loop model fitted at typical, in seconds (make reading CDIFF=0.25p)
reading:
	@test -n "$(CDIFF)" || { echo "usage: make reading CDIFF=0.25p" >&2; exit 1; }
	$(PYTHON) -m sabel.model_reading $(CDIFF)

# Parameters of that model, from the model bench's fit at typical
model_params: all
	signoff sim signoff/sabel.toml model --corner typical --out build/model_params
	{ echo "// Copied by make model_params from the model bench's run at typical (signoff sim, schematics)"; \
	  cat build/model_params/spec/model/typical/sabel_loop_params.svh; } > model/sabel_loop_typical.svh

# Recorded runs outside CI; their figures go into doc/design_notes.md and doc/design_review.rst
CROSSINGS := slow_hot,fast_hot_low,fast_cold_high,slow_cold_bcs,fast_hot_wcs,typical_bcs,typical_wcs
crossings: all
	signoff sim crossings/sabel_crossings.toml ota_gain ota_stability comp_block phase_block \
	  fe_block caldac_block --corner $(CROSSINGS) -j 4 --out build/crossings

# Whole-converter runs on the extracted core: every conversion, the typical calibration with two
# mismatch samples, and the calibration at the slow and fast corners (16 runs), then the kept
# trim and a small offset at slow. Each prints its time points per simulated microsecond, and
# python3 -m sabel.run_table lists them with their CPU time.
runs: all
	signoff sim signoff/sabel.toml conversion --corner typical,slow,fast -j $(JOBS) \
	  --out build/runs/conversion
	signoff sim signoff/sabel.toml calibration --corner typical --samples 2 -j $(JOBS) \
	  --out build/runs/calibration_typical
	signoff sim signoff/sabel.toml calibration --corner slow,fast --samples 0 -j $(JOBS) \
	  --out build/runs/calibration_corners
	signoff sim signoff/sabel.toml wake_kept_trim --corner typical --out build/runs/wake_kept_trim
	signoff sim signoff/sabel.toml calibration --corner slow --at offset=0.05p --samples 0 \
	  --out build/runs/small_offset_slow
	$(PYTHON) -m sabel.run_table build/runs

comp_offset: all
	signoff sim signoff/sabel.toml comp_block --corner typical --samples 30 -j 4 \
	  --out build/runs/comp_offset

# Tests and sign-off; signoff/pending lists every row, cell and fault not met or not built yet
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration in signoff/" >&2; exit 1; }
	@echo "Open items (signoff/pending):"; cat signoff/pending; echo
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status
