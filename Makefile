# ----------------------------------------------------------------------
#  Makefile           build, test and sign-off of miltile
# ----------------------------------------------------------------------
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed

# The kit's rc opens a listening port, so batch runs clear it.
XSCHEMRC ?= xschem/xschemrc
XSCHEM := xschem --pipe --rcfile $(XSCHEMRC) \
          --tcl 'set top_is_subckt 1; set undo_type memory; set bespice_listen_port {}'

# A testbench is a top level, so it is netlisted without top_is_subckt.
XSCHEM_BENCH := xschem --pipe --rcfile $(XSCHEMRC) \
                --tcl 'set undo_type memory; set bespice_listen_port {}'
XSCHEM_INPUTS := xschem/xschemrc $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)

LIBRARY   := $(wildcard miltile/*.py) blocks/__init__.py
NETDIR    ?= build/netlist
CACEDIR   := build/cace
CACESTAMP := $(VENV)/.datasheet

.PHONY: all gds netlist decks osdi map views sizes test signoff datasheet clean
.DELETE_ON_ERROR:

all: gds netlist decks osdi

# ----------------------------------------------------------------------
#  Blocks
# ----------------------------------------------------------------------
# Each block keeps its cells, generator and checks in its fragment
# blocks/<block>/block.mk, which sets
#   BLOCKS += <block>
#   <block>_CELLS     cells: build/gds/<cell>.gds from python -m
#                     blocks.<block>.layout, build/netlist/<cell>.spice
#                     from xschem/<cell>.sch
#   <block>_SOURCES   the block's files that its layouts depend on
#   <block>_BENCHES   testbenches: benches/<block>/tb_<name>.sch netlisted
#                     into build/benches/<block>/<name>.spice; may be empty
#   <block>_MATCHING  the commands of make check-matching, one a line
#                     (define <block>_MATCHING := ... endef for several)
# and may add rules of its own, and prerequisites to map, views and
# datasheet. Its sign-off configuration is signoff/<block>.toml.
BLOCKS :=
include $(sort $(wildcard blocks/*/block.mk))

# A block with a schematic.py keeps its device sizes in its Python: make
# sizes writes them into its schematics, and python -m
# blocks.<block>.schematic --check fails every netlist of the block while
# one differs.
SIZED := $(foreach block,$(BLOCKS),$(if $(wildcard blocks/$(block)/schematic.py),$(block)))

define BLOCK_RULES
$(1)_SOURCES ?= $$(wildcard blocks/$(1)/*.py)
$(1)_DECKS   := $$($(1)_BENCHES:%=build/benches/$(1)/%.spice)

$$($(1)_CELLS:%=build/gds/%.gds): build/gds/%.gds: $$($(1)_SOURCES) $$(LIBRARY) $$(STAMP)
	$$(PY) -m blocks.$(1).layout --out build/gds $$*

ifneq ($$(filter $(1),$$(SIZED)),)
build/netlist/.sizes-$(1): $$($(1)_SOURCES) $$(wildcard xschem/*.sch) $$(STAMP)
	mkdir -p $$(@D)
	$$(PY) -m blocks.$(1).schematic --check
	touch $$@

$$($(1)_CELLS:%=$$(NETDIR)/%.spice): build/netlist/.sizes-$(1)
endif

$$($(1)_DECKS): build/benches/$(1)/%.spice: benches/$(1)/tb_%.sch $$(XSCHEM_INPUTS)
	mkdir -p $$(@D) "$$$$HOME/.xschem"
	rm -f $$@
	$$(XSCHEM_BENCH) -n -s -q -x -o $$(@D) -N $$*.spice $$< </dev/null
	@if grep -q "IS MISSING" $$@; then grep "IS MISSING" $$@; rm -f $$@; exit 1; fi

.PHONY: check-matching-$(1)
check-matching-$(1): $$(filter build/gds/%.gds,$$($(1)_MATCHING))
	$$($(1)_MATCHING)
endef

$(foreach block,$(BLOCKS),$(eval $(call BLOCK_RULES,$(block))))

CELLS   := $(foreach block,$(BLOCKS),$($(block)_CELLS))
GDS     := $(CELLS:%=build/gds/%.gds)
NETLIST := $(CELLS:%=$(NETDIR)/%.spice)
DECKS   := $(foreach block,$(BLOCKS),$($(block)_DECKS))

# One recipe line for each word of a list.
define newline


endef

# ----------------------------------------------------------------------
#  Python environment
# ----------------------------------------------------------------------
# The venv sees the system packages, so the machine's klayout and numpy
# serve where they are new enough and pip fetches only what is missing.
$(STAMP): pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ----------------------------------------------------------------------
#  Layouts
# ----------------------------------------------------------------------
gds: $(GDS)

# The blocks' fragments add their targets to map, views and osdi.
map views osdi:

# ----------------------------------------------------------------------
#  Schematic netlists
# ----------------------------------------------------------------------
netlist: $(NETLIST)

sizes: $(STAMP)
	$(foreach block,$(SIZED),$(PY) -m blocks.$(block).schematic$(newline))

# xschem exits 0 with "IS MISSING" lines when a symbol is not found.
$(NETDIR)/%.spice: xschem/%.sch $(XSCHEM_INPUTS)
	mkdir -p $(NETDIR) "$$HOME/.xschem"
	rm -f $@
	$(XSCHEM) -n -s -q -x -o $(NETDIR) -N $*.spice $< </dev/null
	@if grep -q "IS MISSING" $@; then grep "IS MISSING" $@; rm -f $@; exit 1; fi

# ----------------------------------------------------------------------
#  Testbench decks
# ----------------------------------------------------------------------
decks: $(DECKS)

# ----------------------------------------------------------------------
#  Tests and sign-off
# ----------------------------------------------------------------------
test: $(STAMP)
	$(PY) -m pytest -q

.PHONY: check-matching
check-matching: $(BLOCKS:%=check-matching-%)

# Simulations at a time: the cores this process may use, at most as many
# extracted-block transients (about 4 GB at peak) as fit in 20 GB.
RUN_PEAK_GB  := 4
MEMORY_GB    := 20
SIGNOFF_JOBS ?= $(shell n=$$(nproc); m=$$(( $(MEMORY_GB) / $(RUN_PEAK_GB) )); echo $$(( n < m ? n : m )))

# The configurations of the blocks that have one; .ci/run reads the list.
SIGNOFF_CONFIGS := $(wildcard $(BLOCKS:%=signoff/%.toml))

.PHONY: signoff-jobs signoff-configs
signoff-jobs:
	@echo $(SIGNOFF_JOBS)

signoff-configs:
	@echo $(SIGNOFF_CONFIGS)

signoff: all
	$(foreach config,$(SIGNOFF_CONFIGS),signoff run $(config) -j $(SIGNOFF_JOBS)$(newline))
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ----------------------------------------------------------------------
#  CACE datasheet
# ----------------------------------------------------------------------
# Outside CI. The blocks' fragments add their datasheets to datasheet.
$(CACESTAMP): pyproject.toml $(STAMP)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test,datasheet]'
	touch $@

datasheet:

clean:
	rm -rf build
