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
EXTRACTED := build/extracted/plane0.spice
ROM_INSTANCE := xrom a0 a0_n a1 a1_n a2 a2_n a3 a3_n a4 a4_n a5 a5_n clk clk_n \
                q0 q0_n q1 q1_n q2 q2_n iref vcc 0 rom

.PHONY: all venv netlist planes extract stimulus saves model test read blocks signoff check clean

all: netlist planes stimulus saves model

model: build/model/drover_rom_table.svh

build/model/drover_rom_table.svh: drover/model_table.py drover/table.py | venv
	$(PYTHON) -m drover.model_table $@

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

# Planes 1 and 2 take the larger of their floorplan loads and plane 0's extracted ones, so plane 0 is
# drawn and extracted before they are written.
$(PLANE_NETLISTS) &: drover/planes.py drover/table.py $(EXTRACTED) | venv
	$(PYTHON) -m drover.planes build/spice --extracted $(EXTRACTED)

extract: $(EXTRACTED)

$(EXTRACTED): build/layout/plane0.gds build/spice/plane0_lvs.spice signoff/plane0.toml
	signoff extract signoff/plane0.toml plane0
	@test -s $@ || (echo "$@: signoff extract wrote nothing"; exit 1)

stimulus: build/stim/read4g.json

build/stim/read4g.json: drover/stimulus.py drover/table.py | venv
	$(PYTHON) -m drover.stimulus build/stim

saves: build/spice/read_saves.spice build/spice/servo_saves.spice

# The benches read plane 0 extracted, so its devices and nets come from the extraction.
build/spice/read_saves.spice: drover/netlist.py drover/read.py $(CELL_NETLISTS) $(PLANE_NETLISTS) $(EXTRACTED) $(SPICE_LEVELS) | venv
	$(PYTHON) -m drover.netlist --top "$(ROM_INSTANCE)" --out build/spice \
	  $(CELL_NETLISTS) $(EXTRACTED) $(filter-out build/spice/plane0.spice,$(PLANE_NETLISTS)) $(SPICE_LEVELS)

# The servo bench saves the collector and emitter of every npn13G2 it holds, for its Vce figure.
SERVO_NETLISTS := $(CELL_NETLISTS) spice/column_decoder.spice benches/column_load.spice

build/spice/servo_saves.spice: drover/startup.py drover/netlist.py benches/servo.sp $(SERVO_NETLISTS) | venv
	$(PYTHON) -m drover.startup --saves $@ benches/servo.sp $(SERVO_NETLISTS)

test: all
	$(PYTHON) -m pytest -q tests

read: all
	signoff sim $(CONFIG) read4g --corner tt

blocks: all
	@mkdir -p build/blocks
	for bench in nor3 cs_driver; do \
	  signoff sim $(CONFIG) $$bench --corner tt | tee build/blocks/$$bench.tt.txt; \
	done

.PHONY: logic spectra

# Accumulator bench around the model in Verilator, and its reset test in Icarus
logic: build/model/drover_rom_table.svh
	$(PYTHON) -m drover.logic_bench
	$(PYTHON) -m drover.logic_reset

# Output spectra from the model, about 20 s; --samples 65536 gives the long records
spectra: build/model/drover_rom_table.svh
	$(PYTHON) -m drover.spectra --out build/spectra --figure doc/figures/spectra.png

.PHONY: flow

# Phase accumulator through the stock flow for ihp-sg13g2, about 2.5 minutes on 2 cores
flow:
	bash logic/flow.sh

.PHONY: figures

FIGURE_CORNERS := tt slow_hot slow_cold fast_hot

# The 4 GHz read at four corners, two at a time, then the datasheet figures, outside CI
figures: all
	@mkdir -p build/figures
	for pair in "tt slow_hot" "slow_cold fast_hot"; do \
	  for corner in $$pair; do \
	    signoff sim $(CONFIG) read4g --corner $$corner --out build/signoff/figures.$$corner \
	      > build/figures/read4g.$$corner.txt 2>&1 & \
	  done; \
	  wait; \
	done
	$(PYTHON) -m drover.figures $(foreach c,$(FIGURE_CORNERS),--run $(c)=build/signoff/figures.$(c)/spec/read4g/$(c)) --out doc/figures

.PHONY: model-figure

# The model bench at four corners side by side, then its figure against the transistors, outside CI
model-figure: all
	@mkdir -p build/figures
	for corner in $(FIGURE_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/signoff/model.$$corner \
	    > build/figures/model.$$corner.txt 2>&1 & \
	done; \
	wait
	$(PYTHON) -m drover.model_figure $(foreach c,$(FIGURE_CORNERS),--run $(c)=build/signoff/model.$(c)/spec/model/$(c)) \
	  --out doc/figures/model_access.png

.PHONY: crossings

# Block benches at the crossings of the specification's ranges, outside CI (about 15 minutes on 8 cores)
crossings: all
	studies/crossings.sh

.PHONY: mismatch

# The column bench under mismatch at slow_hot, outside CI (studies/mismatch.toml)
mismatch: all
	@mkdir -p build/mismatch
	signoff sim studies/mismatch.toml column --corner slow_hot --samples 30 --out build/signoff/mismatch.column \
	  > build/mismatch/column.slow_hot.txt 2>&1; status=$$?; cat build/mismatch/column.slow_hot.txt; exit $$status

.PHONY: patterns

# Every pattern rewrites build/patterns and reuses signoff's run folder, so the reads go one at a time.
PATTERN_RUN := build/signoff/pattern.sim.pattern/spec/pattern/slow_hot
PATTERN_NETLISTS := $(CELL_NETLISTS) build/patterns/plane0.spice \
                    $(filter-out build/spice/plane0.spice,$(PLANE_NETLISTS)) $(SPICE_LEVELS)

patterns: all
	@mkdir -p build/patterns
	@names=$$($(PYTHON) -m drover.patterns --list) || exit 1; \
	failed=""; \
	for name in $$names; do \
	  $(PYTHON) -m drover.patterns $$name --loads build/spice/plane1.spice --out build/patterns || exit 1; \
	  $(PYTHON) -m drover.netlist --top "$(ROM_INSTANCE)" --out build/patterns $(PATTERN_NETLISTS) || exit 1; \
	  rm -f build/patterns/$$name.txt build/patterns/$$name.read.txt; \
	  echo "reading pattern $$name at slow_hot"; \
	  signoff sim studies/pattern.toml pattern --corner slow_hot > build/patterns/$$name.txt 2>&1 || failed="$$failed $$name"; \
	  cat build/patterns/$$name.txt; \
	  cp $(PATTERN_RUN)/post.log build/patterns/$$name.read.txt 2>/dev/null || true; \
	done; \
	summary=0; \
	$(PYTHON) -m drover.patterns --out build/patterns --summary $$names || summary=1; \
	test -z "$$failed" || { echo "signoff sim failed for:$$failed"; exit 1; }; \
	exit $$summary

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout

layout: build/layout/plane0.gds build/spice/plane0_lvs.spice doc/figures/plane0_layout.png

build/layout/devices.gds: layout/devices.py
	@mkdir -p build/layout
	$(KLAYOUT) -rd output=$@ -r layout/devices.py > build/layout/devices.log 2>&1 || (cat build/layout/devices.log; exit 1)

build/layout/plane0_program.tcl build/spice/plane0_lvs.spice &: drover/planes.py drover/table.py $(CELL_NETLISTS) | venv
	$(PYTHON) -m drover.planes --program build/layout/plane0_program.tcl --lvs build/spice/plane0_lvs.spice

build/layout/plane0.gds: layout/plane0.tcl build/layout/devices.gds build/layout/plane0_program.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/plane0.tcl < /dev/null > build/layout/plane0.log 2>&1
	@test -s $@ || (cat build/layout/plane0.log; exit 1)

doc/figures/plane0_layout.png: layout/figure.py build/layout/plane0.gds
	@mkdir -p doc/figures
	$(KLAYOUT) -rd gds=build/layout/plane0.gds -rd output=$@ -r layout/figure.py

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done
	@echo "pending (signoff/pending):"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
