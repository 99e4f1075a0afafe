# ==============================================================================
# Makefile   docmixfe front end
# ==============================================================================
PYTHON  ?= python3
CONFIG  := signoff/docmixfe.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= conv
CORNER  ?= tt
SIMDIR   = build/signoff/docmixfe.sim.$(BENCH)/spec/$(BENCH)

.PHONY: all deps run test pytest layout layout-plot signoff sim balun ind-q buffer-im2 times gmid clean

all: run

# ---- Python packages -----------------------------------------------------------
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---- main job ----------------------------------------------------------------
# Conversion bench at tt, both band edges, and the IF spectrum plot.
run: deps layout
	signoff sim $(CONFIG) conv --corner tt --samples 0
	$(PYTHON) scripts/plot_conv.py build/signoff/docmixfe.sim.conv/spec/conv doc/plots/conv_spectrum.png

# ---- tests -------------------------------------------------------------------
test: deps pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	    signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' \
	        || { echo "sign-off of $$config did not end in PASS or OPEN"; exit 1; }; \
	done

# ---- drawn mixer core --------------------------------------------------------
# signoff builds nothing, so the GDS is written before every sign-off run.
layout:
	$(PYTHON) layout/mixer_core.py build/layout/mixer.gds

layout-plot: layout
	$(PYTHON) layout/plot_layout.py build/layout/mixer.gds doc/plots/mixer_core_layout.png

# ---- design work -------------------------------------------------------------
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# LO balun figures at every corner; no row uses them, so sign-off skips it.
balun: layout
	signoff sim $(CONFIG) balun --samples 0

# Q of the peaking inductor model over the band.
ind-q:
	signoff sim $(CONFIG) ind_q --corner tt --samples 0

# Buffer's own differential IM2 at slow_cold, ten fixed mismatch seeds.
buffer-im2:
	signoff sim $(CONFIG) buffer_im2 --corner slow_cold --samples 10

# Run time of every bench run of the last sign-off.
times:
	$(PYTHON) scripts/bench_times.py build/signoff/docmixfe/spec

gmid:
	$(PYTHON) gmid/gmid.py

clean:
	rm -rf build
