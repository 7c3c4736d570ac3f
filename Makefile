# drover-rom build

CELLS := addr_buffer nor3 wl_driver cs_driver rom_cell line_source pullup array_rail \
         sense_amp latch clock_buffer bias
PLANES := 0 1 2
CONFIG := signoff/drover_rom.toml

PYTHON := .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)
PLANE_NETLISTS := $(PLANES:%=build/spice/plane%.spice)
SPICE_LEVELS := spice/row_decoder.spice spice/column_decoder.spice spice/rom.spice
ROM_INSTANCE := xrom a0 a0_n a1 a1_n a2 a2_n a3 a3_n a4 a4_n a5 a5_n clk clk_n \
                q0 q0_n q1 q1_n q2 q2_n iref vcc 0 rom

.PHONY: all venv netlist planes stimulus saves test read blocks signoff check clean

all: netlist planes stimulus saves

venv: .venv/done

.venv/done: requirements.txt
	/usr/bin/python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

netlist: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells $< > build/cells/$*.log 2>&1 || (cat build/cells/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no .subckt $*"; exit 1)

planes: $(PLANE_NETLISTS)

$(PLANE_NETLISTS) &: drover/planes.py drover/table.py | venv
	$(PYTHON) -m drover.planes build/spice

stimulus: build/stim/read4g.json

build/stim/read4g.json: drover/stimulus.py drover/table.py | venv
	$(PYTHON) -m drover.stimulus build/stim

saves: build/spice/read_saves.spice

build/spice/read_saves.spice: drover/netlist.py $(CELL_NETLISTS) $(PLANE_NETLISTS) $(SPICE_LEVELS) | venv
	$(PYTHON) -m drover.netlist --top "$(ROM_INSTANCE)" --out build/spice \
	  $(CELL_NETLISTS) $(PLANE_NETLISTS) $(SPICE_LEVELS)

test: all
	$(PYTHON) -m pytest -q tests

read: all
	signoff sim $(CONFIG) read4g --corner tt

blocks: all
	@mkdir -p build/blocks
	for bench in nor3 cs_driver; do \
	  signoff sim $(CONFIG) $$bench --corner tt | tee build/blocks/$$bench.tt.txt; \
	done

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done
	@echo "pending (signoff/pending):"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
