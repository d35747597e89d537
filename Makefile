#------------------------------------------------------------------------------
# Makefile   REGARD build, trim, tests and sign-off
#------------------------------------------------------------------------------
PYTHON  ?= /usr/bin/python3
SIGNOFF ?= signoff
MAGIC   ?= magic
KPYTHON ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all test unit signoff powerup trim crossings mismatch sweep plots pending layout rules clean

all: test

# tests of the project's own measurement code
unit:
	$(PYTHON) -m pytest -q tests

# whole sign-off, every configuration in signoff/
signoff: layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# main job: power-up and dips at the typical corner
powerup:
	$(SIGNOFF) sim signoff/regard.toml function --corner tt

test: unit rules signoff pending

# binary search of the trim code, once a trimset over every configuration
trim: layout
	$(PYTHON) trim/search.py --all --signoff $(SIGNOFF)

# outside CI: every pairing trimmed, then its thresholds over temperature and supply
crossings: layout
	$(PYTHON) trim/crossings.py --signoff $(SIGNOFF) --jobs 6

# outside CI: untrimmed mismatch at tt, fast-ramp hold at ff_hot, trim reach
mismatch: layout
	$(PYTHON) trim/mismatch.py --signoff $(SIGNOFF) --jobs 6

# outside CI: the ramp sweep on the transistors, the lowest valid VDD at every
# corner on a 100 ms rise, then thresholds and delays at tt from 1 ns to 1 ms
SWEEP_RAMPS := 1e-9,1e-7,1e-5,1e-4,1e-3
sweep: layout
	$(SIGNOFF) sim model/sweep.toml floor --corner tt,ss_cold,ff_hot -j 3 --out build/sweep_floor
	$(SIGNOFF) sim model/sweep.toml ramp --corner tt --at tramp=$(SWEEP_RAMPS) -j 3 --out build/sweep_ramp

# datasheet plots: power-up and dips at tt, and the built layout
plots: layout
	$(PYTHON) doc/plot_powerup.py
	$(PYTHON) doc/plot_layout.py

# macro layout from the kit's device generators, then the resistor layers
# that Magic leaves out
layout: build/layout/regard.gds

build/layout/regard.gds: layout/regard.tcl layout/resistor_layers.py
	@mkdir -p build/layout; rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/regard.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	$(KPYTHON) layout/resistor_layers.py $@

# LU.b and wide-metal spacing on the built layout
rules: layout
	$(PYTHON) layout/rules.py build/layout/regard.gds --cell regard

clean:
	rm -rf build
