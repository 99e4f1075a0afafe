# ==============================================================================
# Makefile   docmixfe front end
# ==============================================================================
PYTHON  ?= python3
CONFIG  := signoff/docmixfe.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= conv
CORNER  ?= tt
SIMDIR   = build/signoff/docmixfe.sim.$(BENCH)/spec/$(BENCH)

.PHONY: all run test pytest signoff sim gmid plots clean

all: run

# ---- main job ----------------------------------------------------------------
# Conversion bench at tt, both band edges, and the IF spectrum plot.
run:
	signoff sim $(CONFIG) conv --corner tt
	$(PYTHON) scripts/plot_conv.py build/signoff/docmixfe.sim.conv/spec/conv doc/plots/conv_spectrum.png

# ---- tests -------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	    signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)$$' \
	        || { echo "sign-off of $$config did not end in PASS or OPEN"; exit 1; }; \
	done

# ---- design work -------------------------------------------------------------
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

gmid:
	$(PYTHON) gmid/gmid.py

clean:
	rm -rf build
