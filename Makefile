# ------------------------------------------------------------------------------
# Makefile    netlists, controller build and tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

# ==== leaf schematics ====
# The sheets are generated: edit tools/cells/NAME.py, not the .sch.
.PHONY: schematics
schematics:
	for script in tools/cells/*.py; do python3 $$script || exit 1; done

# ==== leaf netlists ====
.PHONY: netlists
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ && ! grep -q 'IS MISSING' $@ || { echo "bad netlist $@"; rm -f $@; exit 1; }

# ==== benches and tests ====
SIGNOFF_CONFIG := signoff/rowan_tally.toml

.PHONY: all levels test test-python signoff pending
all: netlists rtl

# the converter on the eight levels at the typical corner
levels: all
	signoff sim $(SIGNOFF_CONFIG) levels --corner tt

# one level pair under the chosen simulator options and the reference options
CHECKS := benches/checks.toml
.PHONY: options-check
options-check: all
	signoff sim $(CHECKS) options_check --corner tt --out build/signoff/options_tt
	signoff sim $(CHECKS) options_check --corner ss_cold --out build/signoff/options_ss_cold

test-python:
	python3 -m unittest discover -s tests -p 'test_*.py'

pending:
	@echo "==== signoff/pending ===="
	@cat signoff/pending

signoff: all
	signoff run $(SIGNOFF_CONFIG)

test: all test-python test-rtl pending signoff

.PHONY: clean
clean:
	rm -rf build

# ==== controller ====
RTL := rtl/controller.sv rtl/controller_cosim.sv

.PHONY: rtl test-rtl
rtl: build/rtl/controller_cosim.vvp

# d_cosim loads this with simulation="ivlng"
build/rtl/controller_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s controller_cosim -o $@ $(RTL)

build/rtl/test_word_map.vvp: rtl/controller.sv tests/test_word_map.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s test_word_map -o $@ $^

test-rtl: build/rtl/test_word_map.vvp
	vvp -n $<
