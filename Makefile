PYTHON ?= python3
CONFIG := signoff/shrivo.toml
CORE := signoff/shrivo_core.toml
BENCHES := trim psr loop step startup iq limit limitloop noise offset release enable model

.PHONY: sim test deps tables datasheet layout plot cases curves ripple

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib, gdstk" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet numpy scipy pytest matplotlib gdstk

sim: deps
	@set -e; for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt; done

layout: deps
	$(PYTHON) layout/core.py build/gds

plot: layout
	$(PYTHON) layout/plot.py build/gds doc/core_layout.png

curves: layout
	$(PYTHON) scripts/curves.py

ripple: layout
	$(PYTHON) model/ripple.py

test: deps layout
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending"; cat signoff/pending
	@rm -f build/signoff.log build/signoff_core.log; mkdir -p build
	signoff run $(CORE) 2>&1 | tee build/signoff_core.log; \
	  last=$$(tail -n 1 build/signoff_core.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0;; *) echo "make test: $$last"; exit 1;; esac
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	  last=$$(tail -n 1 build/signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0;; *) echo "make test: $$last"; exit 1;; esac

tables: deps
	$(PYTHON) sizing/gmid.py

datasheet: deps
	$(PYTHON) scripts/results_table.py

cases:
	set -e; cd tests/cases; for deck in rc_ac rc_tran rc_noise; do ngspice -b $$deck.sp >/dev/null; done
