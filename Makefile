# motive-spread
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build/make

.PHONY: all loop build test unit signoff plots clean

# Run the main job
all: loop

loop: build
	signoff sim signoff/sscg.toml loop --corner tt
	$(MAKE) plots

# Build the logic and model from source
build:
	tclsh tests/build.tcl $(BUILD)

# Run the project's own tests, then sign-off
test:
	tclsh tests/run_all.tcl $(CONFIGS)

unit: build
	tclsh tests/run_all.tcl --unit-only

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Draw the committed plots
plots:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) model/plots.py

clean:
	rm -rf build
