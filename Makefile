# motive-spread
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build/make

SIM := build/signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUTS := div2_cml clkbuf
MONITOR_CORNERS := tt ss_hot ff_cold
STEP_CORNERS := tt ss_hot ff_cold

.PHONY: all loop transistor-loop step-cells tuning phase-noise monitor monitor-parts monitor-chain filter build layout layout-png test unit signoff plotting clean corners

# Run the main job: the model's lock from reset at tt, with its plot
all: loop

loop: build plotting
	signoff sim signoff/sscg.toml lock --corner tt
	$(PYTHON) model/plots.py lock $(SIM)/sscg.sim.lock/spec/lock/tt/lock.txt doc/lock_tt.png

# Run the loop bench at tt: the model, the transistor runs and their comparison
transistor-loop: build
	signoff sim signoff/sscg.toml loop --corner tt

# Run the phase step on the transistor bias, detector, pump and cancelling DAC at each corner (about 11 CPU-minutes
# a corner, the corners at once, not in CI)
step-cells: build layout
	@for corner in $(STEP_CORNERS); do \
	  signoff sim benches/step/step_cells.toml step_cells --corner $$corner --out build/step_cells_$$corner \
	    > build/step_cells_$$corner.log 2>&1 & \
	done; wait
	@for corner in $(STEP_CORNERS); do grep -h "^row step_overshoot_cells" build/step_cells_$$corner.log || \
	  { echo "step-cells: no result at $$corner (build/step_cells_$$corner.log)"; exit 1; }; done
	@! grep -h "^row step_overshoot_cells, \(missed\|not measured\)" $(STEP_CORNERS:%=build/step_cells_%.log) >/dev/null

# Draw the tuning curves at tt from a sweep of 12 tune points a band
# The sweep prints no figures, so signoff reports the rows unmeasured and exits 1. The plot reads
# the points and fails unless every band has 12.
tuning: plotting
	-signoff sim signoff/sscg.toml vco --corner tt --at tune_points=12 -j 2
	$(PYTHON) model/plots.py tuning $(SIM)/sscg.sim.vco/spec/vco/tt_tune_points_12.0/run.log doc/tuning_tt.png

# Draw the phase noise by source at tt from the model bench's noise budget
phase-noise: build plotting
	signoff sim signoff/sscg.toml model --corner tt || echo "phase-noise: the model bench missed a row or failed at tt (see above)"
	$(PYTHON) model/plots.py phase-noise $(SIM)/sscg.sim.model/spec/model/tt/phase_noise.txt doc/phase_noise_tt.png

# Run the duty monitor's replay at tt without mismatch (about a quarter of a CPU-minute)
monitor: build
	signoff sim signoff/sscg.toml monitor --corner tt --samples 0 -j 1

# Write the trip and kick tables of each monitor corner (about 20 CPU-minutes, the corners at once)
monitor-parts: build
	@for corner in $(MONITOR_CORNERS); do \
	  signoff sim benches/monitor/monitor.toml monitor_parts --corner $$corner --samples 0 -j 1 \
	    --out build/monitor_parts_$$corner > build/monitor_parts_$$corner.log 2>&1 & \
	done; wait
	@for corner in $(MONITOR_CORNERS); do \
	  cp build/monitor_parts_$$corner/spec/monitor_parts/$$corner/$$corner.txt benches/monitor/parts/ || exit 1; \
	done

# Run the whole monitor chain at ss_hot against the replay (about 30 CPU-minutes)
monitor-chain: build
	signoff sim benches/monitor/monitor.toml monitor_chain --corner ss_hot --samples 0 -j 2

# Run the vco, bias, duty and lock benches once at each corner outside sign-off (about 60 core-minutes, JOBS at once)
corners: build layout
	rm -rf build/corners
	benches/corners/run.sh

# Search the loop filter against the modulator's own sequence
filter:
	$(PYTHON) model/filter.py build/filter

# Build the logic and model from source
build:
	tclsh tests/build.tcl $(BUILD)

# Draw, extract and merge the divider and the core-clock buffer into build/layout
layout:
	@for cell in $(LAYOUTS); do $(KLAYOUT_PYTHON) layout/$$cell.py || exit 1; done
	@for cell in $(LAYOUTS); do signoff extract -D $${cell}_netlist= signoff/$$cell.toml $$cell && \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/layout/$$cell.spice \
	    build/layout/$${cell}_tool.spice || exit 1; done

# Draw the layout pictures for the datasheet
layout-png: layout
	@for cell in $(LAYOUTS); do $(KLAYOUT_PYTHON) layout/png.py build/layout/$$cell.gds doc/$${cell}_layout.png 640 || exit 1; done

# Run the project's own tests, then sign-off
test:
	tclsh tests/run_all.tcl $(CONFIGS)

unit: build
	tclsh tests/run_all.tcl --unit-only

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Install the plotting package when it is missing
plotting:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib

clean:
	rm -rf build
