VENV = build/venv
PYTHON = $(VENV)/bin/python
STDCELL_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
BENCHES = states stability compress power common_mode bias_loop startup model logic flow function
CONFIGS = $(wildcard signoff/*.toml)
LIMITS = $(wildcard signoff/*.limits.toml)

.PHONY: all deps build tables logic wired layout picture typical test pytest signoff cases clean blocks schematic mismatch_schematic \
	powerup lo_window lo_window_function lo_window_overdrive lo_window_turn_on lo_window_table curves plots iref function_accuracy function_gates

all: build typical

build: deps tables logic wired layout table

deps: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: build/tables/.done

build/tables/.done: tables/*.py
	mkdir -p build/tables
	$(PYTHON) tables/npn.py build/tables
	$(PYTHON) tables/nmos.py build/tables
	$(PYTHON) tables/line_driver.py build/tables
	$(PYTHON) tables/ppf.py build/tables
	touch $@

logic: build/logic/steer_ctrl.spice build/logic/steer_cosim.vvp

build/logic/steer_ctrl.spice: rtl/steer_ctrl.sv rtl/synth.ys denvmod/netlist.py
	mkdir -p build/logic
	cp $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/logic/cells.lib
	yosys -q -s rtl/synth.ys -l build/logic/synth.log
	$(PYTHON) -m denvmod.netlist build/logic/steer_ctrl.json $(STDCELL_DIR)/spice/sg13g2_stdcell.spice steer_ctrl $@

# steer_ctrl rtl for the co-simulated function bench
build/logic/steer_cosim.vvp: benches/steer_cosim.sv rtl/steer_ctrl.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ benches/steer_cosim.sv rtl/steer_ctrl.sv

# the vga schematic with its estimated wire loads, for runs on the schematic
wired: build/wired/vga.spice

build/wired/vga.spice: cells/vga.spice cells/vga_wire_loads.spice denvmod/wired.py $(VENV)/.done
	$(PYTHON) -m denvmod.wired vga cells/vga.spice cells/vga_wire_loads.spice $@

# the drawn vga, from the kit's PCells placed and wired by layout/vga.py
KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_SOURCES = layout/vga.py layout/devices.py layout/netlist.py layout/pcells.py cells/vga.spice

layout: build/gds/vga.gds

build/gds/vga.gds: $(LAYOUT_SOURCES) $(VENV)/.done
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/pcells.py cells/vga.spice build/pcells
	$(PYTHON) layout/vga.py cells/vga.spice build/pcells $@

picture: doc/vga_layout.png

doc/vga_layout.png: build/gds/vga.gds layout/picture.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/picture.py build/gds/vga.gds $@

typical: logic wired
	@for bench in $(BENCHES); do \
	  signoff sim signoff/denvmod.toml $$bench --corner typical --samples 0 || exit 1; \
	done

test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, because the vga's single-threaded DRC fits in the tail of
# the project run; each log is printed whole when both have ended
SIGNOFF_CONFIGS = $(filter-out $(LIMITS),$(CONFIGS))

# the cpu time of every bench is sampled from /proc beside the runs and printed after the logs
signoff: logic wired layout table
	@cat signoff/pending
	@mkdir -p build/logs build/signoff
	@$(PYTHON) -m denvmod.cpu watch build/signoff build/logs/cpu.json & watcher=$$!; \
	start=$$(date +%s); pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	kill $$watcher; wait $$watcher; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  [ -d build/signoff/$$name ] && printf 'commit %s\ncommand %s\nview %s\n' '$(COMMIT)' "signoff run $$config" "the views of $$config" > build/signoff/$$name/origin.txt; \
	done; \
	for config in $(SIGNOFF_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "cpu time of the signoff runs, $$(( $$(date +%s) - start )) s wall on $$(nproc) cores:"; \
	$(PYTHON) -m denvmod.cpu table build/logs/cpu.json || status=1; \
	exit $$status

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build

# block benches used while sizing, at one corner: make blocks CORNER=slow_cold
CORNER ?= typical
BLOCK_BENCHES = ppf_block vga_block driver_block

blocks: wired
	@for bench in $(BLOCK_BENCHES); do \
	  signoff sim benches/blocks.toml $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# every bench but function and stability on the schematic with estimated wire loads, at every corner
schematic: logic wired
	signoff sim benches/schematic.toml states compress power common_mode bias_loop --samples 0 --out build/schematic

# mismatch row on the schematic with estimated wire loads, 80 states runs
mismatch_schematic: logic wired
	signoff sim benches/schematic.toml states --corner typical --out build/mismatch_schematic
	$(call record_run,build/mismatch_schematic,signoff sim benches/schematic.toml states --corner typical,schematic with wire loads)

# datasheet runs on the extracted vga; each output folder gets an origin.txt with the commit and
# command, which the plots carry
JOBS ?= 2
COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff-index --quiet HEAD -- || echo ' with local changes')
record_run = printf 'commit %s\ncommand %s\nview %s\n' '$(COMMIT)' '$(2)' '$(3)' > $(1)/origin.txt

# a run with the cpu time of each of its benches in cpu.txt beside origin.txt
define timed_run
	@mkdir -p $(dir $(1))
	@$(PYTHON) -m denvmod.cpu watch $(1) $(1).cpu.json & watcher=$$!; \
	$(2); status=$$?; kill $$watcher; wait $$watcher; \
	[ $$status -eq 0 ] || exit $$status; \
	mv $(1).cpu.json $(1)/cpu.json && $(PYTHON) -m denvmod.cpu table $(1)/cpu.json > $(1)/cpu.txt; \
	status=$$?; cat $(1)/cpu.txt; exit $$status
	$(call record_run,$(1),$(2),$(3))
endef

define timed_sweep
	@mkdir -p $(dir $(1))
	@$(PYTHON) -m denvmod.cpu watch $(1) $(1).cpu.json & watcher=$$!; \
	$(2); status=$$?; kill $$watcher; wait $$watcher; \
	echo "signoff sim exited with $$status"; \
	mv $(1).cpu.json $(1)/cpu.json && $(PYTHON) -m denvmod.cpu table $(1)/cpu.json > $(1)/cpu.txt; \
	status=$$?; cat $(1)/cpu.txt; exit $$status
	$(call record_run,$(1),$(2),$(3))
endef

POWERUP_RUN = signoff sim benches/datasheet.toml powerup --samples 0 -j $(JOBS) --out build/datasheet/powerup
IREF_RUN = signoff sim benches/datasheet.toml states --corner typical,slow_hot --at iref=90u,100u,110u --samples 0 -j $(JOBS) --out build/datasheet/iref
ACCURACY_RUN = signoff sim benches/datasheet.toml function function_reference --corner typical --samples 0 -j $(JOBS) --out build/datasheet/function_accuracy
GATES_RUN = signoff sim benches/datasheet.toml function function_gates --corner typical --samples 0 -j $(JOBS) --out build/datasheet/function_gates
SWEEP_RUN = signoff sim benches/datasheet.toml sweep --corner typical,slow_hot --samples 0 -j $(JOBS) --out build/datasheet/sweep
STATES_RUN = signoff sim benches/datasheet.toml states --samples 0 -j $(JOBS) --out build/datasheet/states

# large-signal states at slow_hot, typical and fast_cold and device voltages at every corner, over
# a sweep of lo input, and the window and absolute maximum that they leave. near the limiter's
# threshold the supply current still rises at 8 ns, so the sweep runs the overdrive deck for 16 ns.
# the turn-on runs give the lo at the absolute maximum a linear rise at the corners of the
# highest collector voltage.
LO_LEVELS ?= -13,-12,-11,-9,-7,-5,-4
LO_RISE ?= 24e-9
WINDOW_FUNCTION_RUN = signoff sim benches/datasheet.toml function --corner slow_hot,typical,fast_cold --at lo_dbm=$(LO_LEVELS) --samples 0 -j $(JOBS) --out build/datasheet/lo_window/function
WINDOW_OVERDRIVE_RUN = signoff sim benches/datasheet.toml overdrive_long --at lo_dbm=$(LO_LEVELS) --samples 0 -j $(JOBS) --out build/datasheet/lo_window/overdrive
TURN_ON_RUN = signoff sim benches/datasheet.toml overdrive --corner fast_cold,fast_hot --at lo_rise=$(LO_RISE) --samples 0 -j $(JOBS) --out build/datasheet/lo_window/turn_on

build/window/overdrive.sp: benches/overdrive.sp
	mkdir -p build/window
	sed -e 's/^  tran 2p 8n 6n 2p$$/  tran 2p 16n 14n 2p/' $< > $@
	grep -q '^  tran 2p 16n 14n 2p$$' $@

lo_window: lo_window_function lo_window_overdrive lo_window_turn_on
	$(MAKE) lo_window_table

lo_window_table:
	$(PYTHON) -m denvmod.window build/datasheet/lo_window/function build/datasheet/lo_window/overdrive \
	  build/datasheet/lo_window/window.csv overdrive_long > build/datasheet/lo_window/window.txt; \
	status=$$?; cat build/datasheet/lo_window/window.txt; exit $$status

# a sweep goes on past the rows that it misses, since where they fail is its result, and
# lo_window_table fails on any run of it that printed no figures
lo_window_function: logic layout
	$(call timed_sweep,build/datasheet/lo_window/function,$(WINDOW_FUNCTION_RUN),extracted vga)

lo_window_overdrive: logic layout build/window/overdrive.sp
	$(call timed_sweep,build/datasheet/lo_window/overdrive,$(WINDOW_OVERDRIVE_RUN),extracted vga)

lo_window_turn_on: logic layout
	$(call timed_run,build/datasheet/lo_window/turn_on,$(TURN_ON_RUN),extracted vga)

powerup: logic layout
	$(call timed_run,build/datasheet/powerup,$(POWERUP_RUN),extracted vga)

# gain against iref at typical and slow_hot
iref: logic layout
	$(IREF_RUN)
	$(call record_run,build/datasheet/iref,$(IREF_RUN),extracted vga)

# the co-simulated function bench against the same deck at 1 ps gear steps and reltol 1e-4 with
# ngspice's own truncation check, and against the gate-level logic, both at typical; each prints
# the greatest distance of any state
build/reference/function.sp: benches/function.sp
	mkdir -p build/reference
	sed -e 's/^tran [0-9.]*p /tran 1p /' -e 's/^\.option klu .*/.option klu reltol=1e-4 method=gear/' \
	  -e 's/^set xtrtol=.*/set xtrtol=7/' $< > $@
	grep -q '^tran 1p ' $@
	grep -q '^\.option klu reltol=1e-4 method=gear$$' $@
	grep -q '^set xtrtol=7$$' $@

build/gates/function.sp: benches/function.sp
	mkdir -p build/gates
	sed -e 's#^\.include benches/harness_cosim\.spice$$#.include benches/harness_gates.spice#' $< > $@
	grep -q '^\.include benches/harness_gates\.spice$$' $@

function_accuracy: logic layout build/reference/function.sp
	$(call timed_run,build/datasheet/function_accuracy,$(ACCURACY_RUN),extracted vga)
	$(PYTHON) -m denvmod.function compare build/datasheet/function_accuracy/spec/function_reference/typical \
	  build/datasheet/function_accuracy/spec/function/typical > build/datasheet/function_accuracy/compare.txt; \
	status=$$?; cat build/datasheet/function_accuracy/compare.txt; exit $$status

function_gates: logic layout build/gates/function.sp
	$(call timed_run,build/datasheet/function_gates,$(GATES_RUN),extracted vga)
	$(PYTHON) -m denvmod.function compare build/datasheet/function_gates/spec/function_gates/typical \
	  build/datasheet/function_gates/spec/function/typical > build/datasheet/function_gates/compare.txt; \
	status=$$?; cat build/datasheet/function_gates/compare.txt; exit $$status

curves: logic layout
	$(SWEEP_RUN)
	$(call record_run,build/datasheet/sweep,$(SWEEP_RUN),extracted vga)
	$(STATES_RUN)
	$(call record_run,build/datasheet/states,$(STATES_RUN),extracted vga)

# PNG curves of doc/ from the runs of make curves and make lo_window, a mismatch run and the iref_off runs of make test
MISMATCH ?= build/mismatch_schematic
IREF ?= build/signoff/denvmod
WINDOW ?= build/datasheet/lo_window

plots: $(VENV)/.done
	$(PYTHON) -m denvmod.plots --sweep build/datasheet/sweep --states build/datasheet/states --mismatch $(MISMATCH) --iref $(IREF) \
	  --window $(WINDOW) --out doc

# state table of the logic bench, from the model's weight list
.PHONY: table

table: build/model/state_table.txt

build/model/state_table.txt: denvmod/model.py $(VENV)/.done
	$(PYTHON) -m denvmod.model table $@

# every block bench, stability and states at crossed corners inside the specification's ranges, run once outside CI
crossed: logic layout
	signoff sim benches/crossed.toml ppf_block vga_block driver_block bias_loop common_mode stability states --samples 0 -j $(JOBS) --out build/crossed

# state logic bench and reset test in Icarus, on RTL and gates, against the model's state table
.PHONY: logic_bench flow

logic_bench: logic table
	$(PYTHON) -m denvmod.logic

# stock OpenROAD flow of steer_ctrl, all of it under build/flow, then its slack and route figures
flow: deps
	$(PYTHON) -m denvmod.flow

# array-factor patterns of doc/ from a model run at typical
MODEL_RUN = signoff sim signoff/denvmod.toml model --corner typical --samples 0 --out build/datasheet/model

pattern: logic layout table
	$(MODEL_RUN)
	$(call record_run,build/datasheet/model,$(MODEL_RUN),model on the extracted vga)
	$(PYTHON) -m denvmod.plots --model build/datasheet/model --out doc

.PHONY: pattern crossed
