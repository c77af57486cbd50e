# dahtia: build and sign-off.
#
#   make            netlist every leaf schematic cells/NAME.sch into build/NAME.spice
#   make test       the project's own tests (pytest)
#   make signoff    signoff run on each configuration in signoff/ (the included
#                   *.limits.toml files are not configurations of their own)
#   make crossings  the benches at the crossings outside the locked corners (tools/crossings.py)
#   make datasheet  docs/datasheet.md and docs/img/ from the last whole signoff run (tools/datasheet.py)
#   make clean      remove build/
#
# The leaf netlists are what signoff simulates (signoff/dahtia.toml lists them under
# [library] schematic), so build them before `signoff sim` or `signoff run`.

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

XSCHEM   ?= xschem
PYTHON   ?= python3
SIGNOFF  ?= signoff
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

# top_is_subckt: the netlist is a real .subckt (without it xschem comments out the
#   .subckt and .ends lines, and a plain ngspice run can't instantiate the cell).
# undo_type memory: xschem runs that start in the same second don't collide on files.
# The pin order of the .subckt is the order of the ipin/opin/iopin instances in the
# .sch file, or, where cells/NAME.sym exists, the order of that symbol's pins.
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS    := $(sort $(wildcard cells/*.sch))
NETLISTS := $(patsubst cells/%.sch,build/%.spice,$(CELLS))
CONFIGS  := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

.PHONY: all test signoff crossings datasheet clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(NETLISTS)

# A netlist is complete when it holds the cell's own .subckt with its ports, no
# symbol was missing (xschem then writes "IS MISSING" and still exits 0), and every
# MOSFET carries its junction areas (ngspice takes ad, as, pd, ps as zero otherwise).
define check_netlist
awk -v cell='$(1)' ' \
  function flush() { \
    if (dev ~ /^[xX]/ && dev ~ /sky130_fd_pr__[np]fet/ && \
        !(dev ~ / ad=/ && dev ~ / as=/ && dev ~ / pd=/ && dev ~ / ps=/)) { \
      print FILENAME ": a MOSFET without ad, as, pd, ps: " dev; bad = 1 } } \
  /^\+/ { dev = dev " " substr($$0, 2); next } \
  { flush(); dev = $$0 } \
  /IS MISSING/ { print FILENAME ": " $$0; bad = 1 } \
  tolower($$1) == ".subckt" && $$2 == cell && NF > 2 { head = 1 } \
  END { flush(); if (!head) { print FILENAME ": no .subckt " cell " with ports"; bad = 1 }; exit bad }' $(2)
endef

build/%.spice: cells/%.sch $$(wildcard cells/$$*.sym) | build
	@test -f '$(XSCHEMRC)' || { echo "no xschemrc at $(XSCHEMRC): set PDK_ROOT" >&2; exit 1; }
	@mkdir -p "$$HOME/.xschem"
	@rm -f $@
	$(XSCHEM) $(XSCHEM_FLAGS) -o build -N $*.spice $< </dev/null
	@test -s $@ || { echo "xschem wrote no $@" >&2; exit 1; }
	@$(call check_netlist,$*,$@) >&2

build:
	mkdir -p build

test:
	$(PYTHON) -m pytest -q tests

# Every configuration is run, then the target fails if any did not end in PASS or OPEN.
signoff: all
	@test -n '$(CONFIGS)' || { echo "no configuration in signoff/" >&2; exit 1; }
	@bad=0; for c in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$c"; \
	  $(SIGNOFF) run $$c </dev/null || bad=1; \
	done; exit $$bad

clean:
	rm -rf build

crossings: all
	$(PYTHON) tools/crossings.py

datasheet: all
	$(SIGNOFF) sim signoff/dahtia.toml range
	$(PYTHON) tools/datasheet.py
