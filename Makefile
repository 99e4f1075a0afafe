# ==============================================================================
# Makefile   docmixfe front end
# ==============================================================================
PYTHON  ?= python3
CONFIG  := signoff/docmixfe.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= conv
CORNER  ?= tt
SIMDIR   = build/signoff/docmixfe.sim.$(BENCH)/spec/$(BENCH)

.PHONY: all deps run test pytest layout layout-plot model signoff sim balun ind-q buffer-im2 crossings \
        iip2 iip2-draws iip2-compare iip2-contributors s2d-kick datasheet datasheet-runs datasheet-tables model-bench times gmid clean

all: run

# ---- Python packages -----------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---- main job ----------------------------------------------------------------
# Conversion bench at tt, both band edges, and the IF spectrum plot.
run: deps layout model
	signoff sim $(CONFIG) conv --corner tt --samples 0
	$(PYTHON) scripts/plot_conv.py build/signoff/docmixfe.sim.conv/spec/conv doc/plots/conv_spectrum.png

# ---- tests -------------------------------------------------------------------
test: deps pytest layout model signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The sign-offs run side by side and their logs are printed after. Each one's
# CPU time, its simulators' included, goes to build/signoff-NAME.cpu for
# make times.
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	    /usr/bin/time -f 'user_s = %U\nsystem_s = %S\nwall_s = %e' -o build/signoff-$$(basename $$config .toml).cpu \
	        signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; wait
	@for config in $(CONFIGS); do \
	    cat build/signoff-$$(basename $$config .toml).log; \
	done
	@for config in $(CONFIGS); do \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' \
	        || { echo "sign-off of $$config did not end in PASS or OPEN"; exit 1; }; \
	done

# ---- drawn mixer core --------------------------------------------------------
# signoff builds nothing, so the GDS is written before every sign-off run.
# The front end simulates the core with its fingers joined, one PSP instance a
# device, which cuts the transient benches' time by about a third.
layout:
	$(PYTHON) layout/mixer_core.py build/layout/mixer.gds
	signoff extract signoff/mixer_core.toml mixer --to build/layout/magic
	$(PYTHON) layout/merge_fingers.py build/layout/magic/mixer.spice build/layout/mixer_joined.spice

layout-plot: layout
	$(PYTHON) layout/plot_layout.py build/layout/mixer.gds doc/plots/mixer_core_layout.png

# ---- Verilog-A model ---------------------------------------------------------
# signoff loads the compiled model in every run but never builds it.
model: build/model/docmixfe.osdi

build/model/docmixfe.osdi: model/docmixfe.va
	@mkdir -p build/model
	openvaf model/docmixfe.va -o $@

# ---- design work -------------------------------------------------------------
sim: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# LO balun figures at every corner; no row uses them, so sign-off skips it.
balun: layout model
	signoff sim $(CONFIG) balun --samples 0

# Q of the peaking inductor model over the band.
ind-q: model
	signoff sim $(CONFIG) ind_q --corner tt --samples 0

# Buffer's own differential IM2 at slow_cold, ten fixed mismatch seeds.
buffer-im2: model
	signoff sim $(CONFIG) buffer_im2 --corner slow_cold --samples 10

# ---- records outside CI ------------------------------------------------------
# Shortest bench of each block at the four corner crossings.
CROSSINGS := crossings/crossings.toml

crossings: deps layout model
	signoff sim $(CROSSINGS) s11 startup cmfb_loop --samples 0 -j 4 --out build/crossings/quick
	signoff sim $(CROSSINGS) conv --at frf=2.0e9,3.7e9 --samples 0 -j 4 --out build/crossings/conv

# Two-tone bench at every corner and both band edges, no mismatch.
iip2: deps layout model
	signoff sim $(CONFIG) twotone --samples 0 -j 2 --at frf=2.0e9,3.7e9 --out build/iip2/nominal

# 20 fixed-seed draws at the worst corner, both band edges. A draw whose post
# script fails has no figure in values.csv; its log says why.
IIP2_CORNER ?= slow_hot
iip2-draws: deps layout model
	signoff sim $(CONFIG) twotone --corner $(IIP2_CORNER) --samples 20 --seed 1 -j 4 --at frf=2.0e9,3.7e9 --out build/iip2/draws

# Model against transistors on ten fixed-seed draws at slow_hot, both band
# edges. The transistor twotone of a draw takes about 26 CPU minutes.
iip2-compare: deps layout model
	signoff sim $(CONFIG) twotone --corner slow_hot --samples 10 --seed 1 -j 4 --at frf=2.0e9,3.7e9 --out build/iip2/compare/transistor
	signoff sim $(CONFIG) iip2 --corner slow_hot --samples 10 --seed 1 -j 4 --at frf=2.0e9,3.7e9 --out build/iip2/compare/model
	$(PYTHON) scripts/iip2_compare.py build/iip2/compare

# S2D reference start-up with its kick device disabled, in a copy of the
# project: the startup_s2d row is expected to read the whole run.
s2d-kick: deps layout model
	rm -rf build/s2d_kick && mkdir -p build/s2d_kick/copy/build
	git ls-files | tar -cf - -T - | tar -xf - -C build/s2d_kick/copy
	cp -r build/layout build/model build/s2d_kick/copy/build/
	cd build/s2d_kick/copy && patch -p1 < tests/faults/s2d_kick_disabled.patch
	cd build/s2d_kick/copy && signoff sim signoff/docmixfe.toml startup --samples 0 -j 4 --out ../run

# Contributors: ideal LO balun, single-tone numerical floor, common-mode current
# injected at the mixer output (three draws), buffer alone (ten draws).
iip2-contributors: deps layout model
	signoff sim $(CONFIG) twotone --corner slow_cold --samples 0 --at frf=2.0e9 --at lo_imbal=1 --at lo_skew=1 --out build/iip2/ideal_lo
	signoff sim $(CONFIG) twotone --corner tt --samples 0 --at frf=2.0e9 --at tones=1 --out build/iip2/floor
	signoff sim $(CONFIG) twotone --corner slow_hot --samples 3 --seed 1 --at frf=2.0e9 --at tones=0 --at levels=1 --at icm=2e-6 --out build/iip2/common_mode
	signoff sim $(CONFIG) buffer_im2 --corner slow_hot --samples 10 --out build/iip2/buffer

# Model bench at every corner and both band edges.
model-bench: deps layout model
	signoff sim $(CONFIG) model --samples 0 --at frf=2.0e9,3.7e9 -j 2 --out build/model/bench

# ---- datasheet ---------------------------------------------------------------
# Benches of the datasheet into build/datasheet, then its tables and plots. The
# tables also read the sign-off folder of make test (model bench, IIP2 draws and
# every row) and the two-tone records of make iip2, which must come from the
# same circuit.
DATASHEET := build/datasheet
DATASHEET_RUNS := --signoff build/signoff/docmixfe/spec --twotone build/iip2/nominal/spec \
    --conv $(DATASHEET)/conv_sweep/spec --noise $(DATASHEET)/noise/spec \
    --s11 $(DATASHEET)/quick/spec --startup $(DATASHEET)/quick/spec \
    --cmfb $(DATASHEET)/quick/spec --balun $(DATASHEET)/quick/spec \
    --model build/signoff/docmixfe/spec --iip2-nominal build/signoff/docmixfe/spec \
    --iip2-draws build/signoff/docmixfe/spec

datasheet: datasheet-runs datasheet-tables

datasheet-runs: deps layout model
	signoff sim $(CONFIG) conv --samples 0 --at frf=2.0e9,2.4e9,2.8e9,3.2e9,3.7e9 -j 2 --out $(DATASHEET)/conv_sweep
	signoff sim $(CONFIG) s11 startup cmfb_loop balun --samples 0 -j 2 --out $(DATASHEET)/quick
	signoff sim $(CONFIG) noise --corner tt,slow_hot,slow_cold,fast_cold --samples 0 --at frf=2.0e9,3.7e9 -j 2 --out $(DATASHEET)/noise

datasheet-tables: deps
	$(PYTHON) scripts/datasheet_tables.py $(DATASHEET_RUNS) --output doc/datasheet_tables.rst
	$(PYTHON) scripts/plot_gain_freq.py $(DATASHEET)/conv_sweep/spec doc/plots/gain_vs_frequency.png
	$(PYTHON) scripts/plot_s11.py $(DATASHEET)/quick/spec doc/plots/s11.png
	$(PYTHON) scripts/plot_iip2_hist.py build/signoff/docmixfe/spec doc/plots/iip2_histogram.png
	$(PYTHON) scripts/plot_compression.py --model build/signoff/docmixfe/spec --work $(DATASHEET)/compression --output doc/plots/compression.png

# Run time of every bench run of the last sign-off.
times:
	$(PYTHON) scripts/bench_times.py build/signoff/docmixfe/spec build/signoff-*.cpu

gmid:
	$(PYTHON) gmid/gmid.py

clean:
	rm -rf build
