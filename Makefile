# dahtia: build and sign-off.
#
#   make            the Python packages (requirements.txt) into .venv, and netlist every
#                   leaf schematic cells/NAME.sch into build/NAME.spice; draw the core's layout
#                   (make layout: layout/core.tcl in Magic writes build/layout/core.gds)
#   make layout-png docs/img/core_layout.png from that GDS (layout/core_png.py, KLayout)
#   make test       the project's own tests (pytest)
#   make signoff    signoff run on each configuration in signoff/ (the included
#                   *.limits.toml files are not configurations of their own)
#   make crossings  the benches at the crossings outside the locked corners, on the drawn core's
#                   extraction (tools/crossings.py): docs/crossings.md
#   make mismatch300  the mismatch bench with 300 samples at the top setting and at both range bottoms,
#                   at ss_cold and ff_hot (outside CI, minutes): docs/mismatch300.md (tools/mismatch300.py)
#   make datasheet  the datasheet's own signoff sim runs (psrr, tzbias, range) under build/datasheet/, then
#                   docs/datasheet.md and docs/img/ from them and the last whole signoff run (tools/datasheet.py)
#   make model-defaults  the model bench at tt, then its fitted parameters written into model/dahtia.va
#                   as the file's defaults (model/fit.py defaults)
#   make clean      remove build/
#
# The leaf netlists are what signoff simulates (signoff/dahtia.toml lists them under
# [library] schematic), so build them before `signoff sim` or `signoff run`.

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

XSCHEM   ?= xschem
SIGNOFF  ?= signoff
# Every script, test and tool runs on the project's virtual environment (.venv, made by
# `make` from requirements.txt, gitignored): Debian's python3 refuses a pip install of its
# own (externally managed). It is named by its relative path only, so a copy of the project
# (signoff plants each fault in one and runs `make` there) uses the copy's own.
SYSPYTHON ?= python3
VENV     := .venv
PYTHON   := $(VENV)/bin/python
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

.PHONY: all test signoff crossings mismatch300 datasheet model-defaults clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(VENV)/ready $(NETLISTS)

# Debian keeps venv's pip (ensurepip) in python3-venv, and patch (the planted faults, their
# test) is not in a base system: as root, apt-get brings the ones missing. The venv is made
# again when its python does not run (a copy from another machine), and pip only installs
# what is missing (no network once everything is there).
$(VENV)/ready: requirements.txt
	@need=""; \
	 $(SYSPYTHON) -c 'import ensurepip, venv' 2>/dev/null || need="$$need python3-venv"; \
	 command -v patch >/dev/null 2>&1 || need="$$need patch"; \
	 if [ -n "$$need" ]; then \
	   if [ "$$(id -u)" = 0 ] && command -v apt-get >/dev/null 2>&1; then \
	     echo "apt-get install$$need"; \
	     apt-get update -q </dev/null >/dev/null && \
	     DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends$$need </dev/null || exit 1; \
	   else echo "missing:$$need (Debian packages): install them and run make again" >&2; exit 1; fi; \
	 fi
	@$(PYTHON) -c '' 2>/dev/null || { rm -rf $(VENV) && echo "$(SYSPYTHON) -m venv $(VENV)" && $(SYSPYTHON) -m venv $(VENV); }
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-input -r requirements.txt </dev/null
	@touch $@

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

test: $(VENV)/ready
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

# The drawn core's extraction first, as signoff's rows simulate it; --out keeps its logs apart (the default,
# build/signoff/dahtia, is emptied first and holds the last whole run).
crossings: all
	$(SIGNOFF) extract signoff/dahtia.toml --to build/crossings/extracted --out build/crossings/extract </dev/null
	$(PYTHON) tools/crossings.py --doc docs/crossings.md

# A record, not a gate: signoff sim exits 1 when a row misses (the page records that too), so only a
# worse exit stops the target; the summary fails when a run folder or a value is missing. Two runs a
# corner: the top setting (the row mismatch_tz) and both range bottoms (mismatch_tz_bottom).
MISMATCH300_CORNERS ?= ss_cold ff_hot
MISMATCH300_SAMPLES ?= 300
MISMATCH300_DIR     ?= build/mismatch300
MISMATCH300_PAGE    ?= docs/mismatch300.md
MISMATCH300_FLAGS   ?=
MISMATCH300_SIM     := $(SIGNOFF) sim signoff/dahtia.toml mismatch --samples $(MISMATCH300_SAMPLES)
mismatch300: all
	@for c in $(MISMATCH300_CORNERS); do \
	  echo "== $(MISMATCH300_SIM) --corner $$c --at hs=1 --at vctrl=1.0"; \
	  $(MISMATCH300_SIM) --corner $$c --at hs=1 --at vctrl=1.0 \
	    $(MISMATCH300_FLAGS) --out $(MISMATCH300_DIR)/$$c </dev/null; \
	  rc=$$?; [ $$rc -le 1 ] || exit $$rc; \
	  echo "== $(MISMATCH300_SIM) --corner $$c --at hs=0,1 --at vctrl=0.1"; \
	  $(MISMATCH300_SIM) --corner $$c --at hs=0,1 --at vctrl=0.1 \
	    $(MISMATCH300_FLAGS) --out $(MISMATCH300_DIR)/$${c}_bottom </dev/null; \
	  rc=$$?; [ $$rc -le 1 ] || exit $$rc; \
	done
	$(PYTHON) tools/mismatch300.py --samples $(MISMATCH300_SAMPLES) --out $(MISMATCH300_PAGE) \
	  $(foreach c,$(MISMATCH300_CORNERS),$(c)=$(MISMATCH300_DIR)/$(c) $(c)=$(MISMATCH300_DIR)/$(c)_bottom)

# The datasheet's own runs (benches that no row runs; tools/datasheet.py names them, as SIM_COMMANDS), then
# the page from them and the last whole run, build/signoff/dahtia. A sim that fails stops the target.
datasheet: all
	$(SIGNOFF) sim signoff/dahtia.toml psrr tzbias -j 2 --corner tt,ss_cold,ff_hot --at hs=0,1 --at vctrl=0.1,1.0 --out build/datasheet/settings </dev/null
	$(SIGNOFF) sim signoff/dahtia.toml range -j 2 --corner tt,ss_cold,ff_hot --out build/datasheet/range </dev/null
	$(SIGNOFF) sim signoff/dahtia.toml range -j 2 --corner ss_cold,ff_hot --at vdd=1.62 --at temp=85 --out build/datasheet/range_hot </dev/null
	@# a record: rows thd and thd_bottom miss at 300 mVpp, so exit 1 (a missed row) is not a stop
	$(SIGNOFF) sim signoff/dahtia.toml thd -j 2 --corner tt,ss_cold,ff_hot --at hs=0,1 --at vctrl=0.1 --at vpp=0.3 --out build/datasheet/thd_bottom300 </dev/null; \
	  rc=$$?; [ $$rc -le 1 ] || exit $$rc
	$(PYTHON) tools/datasheet.py

# The model's defaults: the model bench at tt (exit 1, a missed row such as model_defaults before the
# write, is not a stop), then the fit it wrote, params.txt, into the source.
MODEL_DEFAULTS_DIR ?= build/model_defaults
model-defaults: all
	$(SIGNOFF) sim signoff/dahtia.toml model --corner tt --out $(MODEL_DEFAULTS_DIR) </dev/null; \
	  rc=$$?; [ $$rc -le 1 ] || exit $$rc
	$(PYTHON) model/fit.py defaults $(MODEL_DEFAULTS_DIR)/spec/model/tt/params.txt model/dahtia.va

# The drawn core: one Magic script (the kit's device generators, painted wiring) writes the GDS that
# signoff/core.toml and signoff/dahtia.toml read, so `make` draws it too. Magic exits 0 even when its
# script stops on an error: the GDS is removed first and must be there afterwards.
MAGIC    ?= magic
KLAYOUT  ?= klayout
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
.PHONY: layout layout-png
all: build/layout/core.gds
layout: build/layout/core.gds
build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/core.log 2>&1 \
	  || { tail -20 build/layout/core.log >&2; exit 1; }
	@test -s $@ || { tail -20 build/layout/core.log >&2; echo "magic wrote no $@" >&2; exit 1; }
layout-png: build/layout/core.gds
	$(KLAYOUT) -zz -r layout/core_png.py -rd gds=$< \
	  -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp -rd png=docs/img/core_layout.png
