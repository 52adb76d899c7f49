# Sabel build: cell netlists, logic for d_cosim, tests and sign-off

CELLS := sabel_fe sabel_ota sabel_comp sabel_caldac sabel_phase
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
export PYTHONPATH := python

.PHONY: all netlists rtl layout sim test pytest signoff clean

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

# Logic for d_cosim
rtl: build/rtl/sabel_ctrl.vvp

build/rtl/sabel_ctrl.vvp: rtl/sabel_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Main job: the whole converter at typical, then the host's reading of its bitstream
SIM_DIR := build/signoff/sabel.sim.conversion/spec/conversion/typical_cdiff_0.25p
sim: all
	signoff sim signoff/sabel.toml conversion --corner typical --at cdiff=0.25p
	$(PYTHON) -m sabel.reading $(SIM_DIR)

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
