PYTHON ?= python3
CONFIG := signoff/shrivo.toml
LEAVES := signoff/shrivo_leaves.toml
BENCHES := trim psr loop step startup iq limit limitloop noise offset release enable model
SAMPLES ?= 0
JOBS ?= $(shell nproc)

.PHONY: sim test deps tables datasheet layout merged plot curves ripple times

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib, gdstk" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib gdstk

# mismatch samples are left to make test, or asked for: make sim SAMPLES=30
sim: merged
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples $(SAMPLES) -j $(JOBS)

layout: deps
	$(PYTHON) layout/core.py build/gds
	$(PYTHON) layout/bias.py build/gds
	$(PYTHON) layout/ilim.py build/gds
	$(PYTHON) layout/ss.py build/gds
	$(PYTHON) layout/fb.py build/gds
	$(PYTHON) layout/pass.py build/gds

LEAVES_CELLS := shrivo_ea shrivo_buf shrivo_track shrivo_bias shrivo_ilim shrivo_ss shrivo_fb shrivo_pass

# the project's own extraction of every leaf, parallel fingers merged into one device (m and mult):
# the regulator's benches run several times faster on it than on one device a finger
merged: layout
	$(PYTHON) layout/merged.py build/gds build/extracted_merged $(LEAVES_CELLS)

plot: layout
	$(PYTHON) layout/plot.py build/gds doc/leaves_layout.png

curves: merged
	$(PYTHON) scripts/curves.py

ripple: merged
	$(PYTHON) model/ripple.py

# the leaves' sign-off runs beside the regulator's: it needs few cores for a few minutes
test: deps merged
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending"; cat signoff/pending
	@rm -f build/signoff.log build/signoff_leaves.log; mkdir -p build
	signoff run $(LEAVES) > build/signoff_leaves.log 2>&1 & leaves=$$!; \
	  signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	  wait $$leaves; echo "== $(LEAVES)"; cat build/signoff_leaves.log; \
	  for log in build/signoff_leaves.log build/signoff.log; do \
	    last=$$(tail -n 1 $$log); \
	    case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make test: $$log: $$last"; exit 1;; esac; \
	  done
	$(MAKE) --no-print-directory times

# the last sign-off runs' time by check, bench and sample set (scripts/ci_time.py)
times:
	$(PYTHON) scripts/ci_time.py shrivo_leaves
	$(PYTHON) scripts/ci_time.py shrivo

tables: deps
	$(PYTHON) sizing/gmid.py

datasheet: deps
	$(PYTHON) scripts/results_table.py
