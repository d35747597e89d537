#------------------------------------------------------------------------------
# Makefile   REGARD build, trim, tests and sign-off
#------------------------------------------------------------------------------
PYTHON  ?= /usr/bin/python3
SIGNOFF ?= signoff

.PHONY: all test unit signoff powerup trim crossings mismatch plots pending rules clean

all: test

# tests of the project's own measurement code
unit:
	$(PYTHON) -m pytest -q tests

# whole sign-off, every configuration in signoff/
signoff:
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

test: unit signoff pending

# binary search of the trim code, once a trimset over every configuration
trim:
	$(PYTHON) trim/search.py --all --signoff $(SIGNOFF)

# outside CI: every pairing trimmed, then its thresholds over temperature and supply
crossings:
	$(PYTHON) trim/crossings.py --signoff $(SIGNOFF) --jobs 6

# outside CI: untrimmed mismatch at tt, fast-ramp hold at ff_hot, trim reach
mismatch:
	$(PYTHON) trim/mismatch.py --signoff $(SIGNOFF) --jobs 6

# datasheet plot, power-up and dips at tt
plots:
	$(PYTHON) doc/plot_powerup.py

# LU.b and wide-metal spacing on the built layout
rules:
	$(PYTHON) layout/rules.py build/layout/regard.gds --cell regard

clean:
	rm -rf build
