#------------------------------------------------------------------------------
# Makefile   REGARD build, trim, tests and sign-off
#------------------------------------------------------------------------------
PYTHON  ?= /usr/bin/python3
SIGNOFF ?= signoff
MAGIC   ?= magic
KPYTHON ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all test unit signoff powerup trim crossings mismatch plots pending layout rules \
        model-test model-params sweep glitch clean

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

# The unit tests and the model's testbench each run one process at a time, so
# they run side by side, each target's output kept together.
test:
	$(MAKE) -j2 -Otarget unit model-test
	$(MAKE) rules signoff pending

# the model's testbench in Icarus, with each corner's parameter file, at codes
# -8, 0 and +7 and -40, 27 and 125 C
MODEL_PARAMS := $(wildcard model/params/*.txt)
model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/tb_regard.vvp model/regard_model.sv model/tb_regard.sv
	@test -n "$(MODEL_PARAMS)" || { echo "model-test: no parameter files in model/params"; exit 1; }
	@status=0; for params in $(MODEL_PARAMS); do for code in -8 0 7; do for temp in -40 27 125; do \
	  out=$$(vvp -n build/model/tb_regard.vvp +regard_params=$$params +code=$$code +temp=$$temp 2>&1) || status=1; \
	  echo "$$params: $$(echo "$$out" | grep -E '^tb_regard|FATAL' | head -3)"; \
	  echo "$$out" | grep -q "tb_regard: PASS" || status=1; \
	done; done; done; exit $$status

# outside CI: the parameter files of model-test, from the model bench (block runs
# on the extracted layout) at each locked corner and 3.3 V; MODEL_FLAGS=--schematic
# takes them from the schematic while the layout lacks a block
MODEL_FLAGS ?=
model-params: layout
	@mkdir -p build/model
	@for corner in tt ss_cold ff_hot; do \
	  echo "== model bench at $$corner"; \
	  $(SIGNOFF) sim signoff/regard.toml model --corner $$corner --at vdd=3.3 -j 1 $(MODEL_FLAGS) \
	    --out build/model/$$corner > build/model/$$corner.log 2>&1 || { tail -5 build/model/$$corner.log; exit 1; }; \
	  cp build/model/$$corner/spec/model/*/regard_params.txt model/params/$$corner.txt || exit 1; \
	done

# binary search of the trim code, once a trimset over every configuration
trim: layout
	$(PYTHON) trim/search.py --all --signoff $(SIGNOFF)

# outside CI: every pairing trimmed, then its thresholds over temperature and supply
crossings: layout
	$(PYTHON) trim/crossings.py --signoff $(SIGNOFF) --jobs 6

# outside CI: untrimmed mismatch at tt, fast-ramp hold at ff_hot, trim reach, and
# the brown-out pulse at ss_hot_bcs and ff_cold_wcs; MISMATCH_FLAGS="--schematic
# --samples 5" makes a trial on the schematic, reported in build/mismatch.md
MISMATCH_FLAGS ?=
mismatch: layout
	$(PYTHON) trim/mismatch.py --signoff $(SIGNOFF) --jobs 6 $(MISMATCH_FLAGS)

# outside CI: the model's ramp sweep from 1 ns to 100 ms at every corner, beside
# transistor runs (floor, codes, and ramps at tt); writes model/sweep.md and
# doc/thresholds_vs_ramp.png
sweep: layout
	$(PYTHON) model/sweep.py --signoff $(SIGNOFF) --jobs 3

# outside CI: the shortest dip of VDD that trips, against its depth, at every
# corner on the transistors and the model; writes model/glitch.md and
# doc/glitch.png. GLITCH_NETLIST=schematic runs the schematic in place of the
# extraction.
GLITCH_NETLIST ?= extracted
glitch: $(if $(filter schematic,$(GLITCH_NETLIST)),,layout)
	$(PYTHON) model/glitch.py --signoff $(SIGNOFF) --jobs 2 --netlist $(GLITCH_NETLIST)

# datasheet plots: power-up and dips at tt, and the built layout
plots: layout
	$(PYTHON) doc/plot_powerup.py
	$(PYTHON) doc/plot_layout.py

# macro layout from the kit's device generators, then the resistor layers
# that Magic leaves out; the same Magic run writes the LEF abstract
# build/layout/regard.lef
layout: build/layout/regard.gds

build/layout/regard.gds: layout/regard.tcl layout/resistor_layers.py
	@mkdir -p build/layout; rm -f $@ build/layout/regard.lef
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/regard.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	$(KPYTHON) layout/resistor_layers.py $@

# LU.b and wide-metal spacing on the built layout
rules: layout
	$(PYTHON) layout/rules.py build/layout/regard.gds --cell regard

clean:
	rm -rf build
