PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl layout plot gmid slice crossed ranges noise model band spectrum wake datasheet flow test check signoff pending clean

all: setup rtl layout

# python environment
$(VENV)/done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --requirement requirements.txt
	touch $@

setup: $(VENV)/done

# sequencer for d_cosim
build/rtl/ravdrive_seq.vvp: rtl/ravdrive_seq.sv rtl/ravdrive_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s ravdrive_seq_cosim -o $@ rtl/ravdrive_seq_cosim.sv rtl/ravdrive_seq.sv

rtl: build/rtl/ravdrive_seq.vvp

# core layout, drawn by its script
CORE_CELLS := ravdrive_driver ravdrive_replica ravdrive_fbamp ravdrive_lpf
CORE_GDS := $(CORE_CELLS:%=build/gds/%.gds)

$(CORE_GDS) &: layout/core_layout.py $(VENV)/done
	$(PYTHON) layout/core_layout.py --out build/gds

# the slice configuration's core netlists, Magic's extraction with the parallel fingers of each device merged
MERGED := $(CORE_CELLS:%=build/merged/%.spice)

$(MERGED) &: $(CORE_GDS) layout/merge_fingers.py $(CORE_CELLS:%=cells/%.spice)
	signoff extract signoff/ravdrive_core.toml $(CORE_CELLS)
	$(PYTHON) layout/merge_fingers.py --out build/merged $(CORE_CELLS:%=build/extracted/%.spice)

layout: $(CORE_GDS) $(MERGED)

# the core's plot in doc/, committed
plot: $(CORE_GDS)
	$(PYTHON) layout/plot_core.py --gds build/gds --out doc/core_layout.png

gmid:
	$(PYTHON_BASE) gmid/generate.py

# the slice at one corner: gain, dc error and power
slice: all
	signoff sim signoff/ravdrive.toml slice --corner $(CORNER) --samples 0 -j 1

# each block's shortest bench at the crossed corners, outside CI
CROSSED := ss_cold_low_rc,ff_hot_low_supply,tt_high_rc,tt_low_rc
crossed: all
	signoff sim studies/crossed.toml buffer loop core_op reject startup mixer slice --corner $(CROSSED) --samples 0 -j 3 --out build/crossed

# output noise floor estimate from .noise of the blocks, outside CI, table committed in doc/
NOISE_CORNERS := tt,ss_cold,ff_hot,sf_hot,fs_cold

noise: all
	signoff sim studies/noise.toml noise_buffer noise_driver --corner $(NOISE_CORNERS) --samples 0 -j 2 --out build/noise
	$(PYTHON) -m ravdrive.noise build/noise/spec --corners $(NOISE_CORNERS) --out doc/noise_floor.rst

# the model bench at one corner: the model's terms beside the transistor slice's
model: all
	signoff sim signoff/ravdrive.toml model --corner $(CORNER) --samples 0 -j 1

# long records of the model, outside CI, written to doc/ by ravdrive/records.py and committed
$(VENV)/records: requirements-records.txt $(VENV)/done
	$(PYTHON) -m pip install --quiet --requirement requirements-records.txt
	touch $@

band: all $(VENV)/records
	signoff sim signoff/ravdrive.toml model --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --samples 0 -j 2 --out build/records
	$(PYTHON) -m ravdrive.records band build/records --out doc --transistors doc/ranges.csv

spectrum: all $(VENV)/records
	signoff sim signoff/ravdrive.toml model --corner tt --samples 0 -j 1 --out build/records_tt
	$(PYTHON) -m ravdrive.records spectrum build/records_tt --out doc

# the gain error of every wake_count, from wake_offset runs at count 15 at every corner and offset sign, outside CI
# It writes doc/wake.csv and doc/wake.png, which are committed.
wake: all $(VENV)/records
	$(PYTHON) -m ravdrive.records wake build/wake --out doc --jobs 2

# the datasheet's tables and plots in doc/, from a CI run's build folder and the records in doc/, committed
# make datasheet CI_BUILD=FOLDER CI_RUN="the clean-clone CI run at commit X"
CI_BUILD ?= build
CI_RUN ?=

datasheet: $(VENV)/records
	$(PYTHON) -m ravdrive.datasheet --build $(CI_BUILD) --run "$(CI_RUN)" --out doc

# the slice at the ends of the pins' operating range at every corner, outside CI
# It writes doc/ranges.csv and the ranges table of doc/notes.rst, which are committed.
ranges: all
	$(PYTHON) -m ravdrive.ranges --out build/ranges --jobs 2

# the sequencer through the kit's stock OpenROAD flow, with its slack, violations and off-state power in build/flow
flow:
	bash flow/run.sh

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(RUNS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# tests, sign-off of every configuration, the datasheet's tables from this run in build/, then what is still open
check: all
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(RUNS); do signoff run $$config || status=1; done; \
	$(PYTHON) -m ravdrive.datasheet --build build --run "this run" --out build/datasheet --no-plots || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
