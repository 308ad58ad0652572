PYTHON ?= python3
CONFIG := signoff/shrivo.toml
LEAVES := signoff/shrivo_leaves.toml
BENCHES := trim psr loop step startup iq limit limitloop noise offset release enable model
SAMPLES ?= 0
JOBS ?= $(shell nproc)

.PHONY: sim test deps tables datasheet layout merged plot curves ripple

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

# the pass array's 1000 fingers as one device (m and mult), for the regulator's benches
# the sed puts the ports in the schematic's order and drops the dummies, whose pins are all on one
# net: Magic gives one of them the whole vin diffusion's area, which its merged m would multiply
merged: layout
	mkdir -p build/extracted_merged
	cd build/extracted_merged && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc ../../layout/extract_pass.tcl > magic.log
	sed -e 's/^\.subckt shrivo_pass .*/.subckt shrivo_pass vin vg vout rd/' \
	  -e 's/ M=\([0-9]*\)$$/ m=\1 mult=\1/' -e 's/ VSUBS / 0 /' \
	  -e '/^X[0-9]* \([^ ]*\) \1 \1 \1 /d' \
	  build/extracted_merged/shrivo_pass.magic.spice > build/extracted_merged/shrivo_pass.spice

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

tables: deps
	$(PYTHON) sizing/gmid.py

datasheet: deps
	$(PYTHON) scripts/results_table.py
