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

LIBRARY := $(wildcard miltile/*.py) blocks/__init__.py
CELLS   := cdac6_array cdac6_slice cdac6_slice_term cdac6_topswitch cdac6
GDS     := $(CELLS:%=build/gds/%.gds)
NETDIR  ?= build/netlist
NETLIST := $(CELLS:%=$(NETDIR)/%.spice)
BENCHES  := hold hold_paths settling range range_delay noise
BENCHDIR ?= build/benches/cdac6
DECKS    := $(BENCHES:%=$(BENCHDIR)/%.spice)

.PHONY: all gds netlist decks map views sizes test signoff datasheet clean
.DELETE_ON_ERROR:

all: gds netlist decks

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

build/gds/%.gds: $(wildcard blocks/cdac6/*.py) blocks/cdac6/map.csv $(LIBRARY) $(STAMP)
	$(PY) -m blocks.cdac6.layout --out build/gds $*

map: $(STAMP)
	$(PY) -m blocks.cdac6.layout --map --out build/gds

# The committed picture of the block is made from the built GDS.
views: doc/cdac6_layout.png

doc/cdac6_layout.png: build/gds/cdac6.gds blocks/cdac6/view.py
	klayout -zz -r blocks/cdac6/view.py -rd gds=$< -rd png=$@

# ----------------------------------------------------------------------
#  Schematic netlists
# ----------------------------------------------------------------------
netlist: $(NETLIST)

# Device sizes live in blocks/cdac6/switches.py. make sizes writes them
# into the schematics, and every netlist fails while one differs.
sizes: $(STAMP)
	$(PY) -m blocks.cdac6.schematic

SIZES_OK := build/netlist/.sizes

$(SIZES_OK): blocks/cdac6/switches.py blocks/cdac6/schematic.py $(wildcard xschem/*.sch) $(STAMP)
	mkdir -p $(dir $@)
	$(PY) -m blocks.cdac6.schematic --check
	touch $@

# xschem exits 0 with "IS MISSING" lines when a symbol is not found.
$(NETDIR)/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym) $(wildcard xschem/*.sch) $(SIZES_OK)
	mkdir -p $(NETDIR) "$$HOME/.xschem"
	rm -f $@
	$(XSCHEM) -n -s -q -x -o $(NETDIR) -N $*.spice $< </dev/null
	@if grep -q "IS MISSING" $@; then grep "IS MISSING" $@; rm -f $@; exit 1; fi

# ----------------------------------------------------------------------
#  Testbench decks
# ----------------------------------------------------------------------
# A testbench is a top level, so it is netlisted without top_is_subckt.
XSCHEM_BENCH := xschem --pipe --rcfile $(XSCHEMRC) \
                --tcl 'set undo_type memory; set bespice_listen_port {}'

decks: $(DECKS)

$(BENCHDIR)/%.spice: benches/cdac6/tb_%.sch xschem/xschemrc $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	mkdir -p $(BENCHDIR) "$$HOME/.xschem"
	rm -f $@
	$(XSCHEM_BENCH) -n -s -q -x -o $(BENCHDIR) -N $*.spice $< </dev/null
	@if grep -q "IS MISSING" $@; then grep "IS MISSING" $@; rm -f $@; exit 1; fi

# ----------------------------------------------------------------------
#  Tests and sign-off
# ----------------------------------------------------------------------
test: $(STAMP)
	$(PY) -m pytest -q

.PHONY: check-matching
check-matching: build/gds/cdac6_array.gds build/gds/cdac6_slice.gds build/gds/cdac6_slice_term.gds \
                build/gds/cdac6_topswitch.gds
	$(PY) -m miltile.matching array build/gds/cdac6_array.gds cdac6_array blocks/cdac6/map.csv
	$(PY) -m miltile.matching rings build/gds/cdac6_slice.gds cdac6_slice 2
	$(PY) -m miltile.matching rings build/gds/cdac6_slice_term.gds cdac6_slice_term 2
	$(PY) -m miltile.matching rings build/gds/cdac6_topswitch.gds cdac6_topswitch 3

# Simulations at a time: the cores this process may use, at most as many
# extracted-block transients (about 3 GB at peak) as fit in 20 GB.
RUN_PEAK_GB  := 3
MEMORY_GB    := 20
SIGNOFF_JOBS ?= $(shell n=$$(nproc); m=$$(( $(MEMORY_GB) / $(RUN_PEAK_GB) )); echo $$(( n < m ? n : m )))

.PHONY: signoff-jobs
signoff-jobs:
	@echo $(SIGNOFF_JOBS)

signoff: all
	signoff run signoff/cdac6.toml -j $(SIGNOFF_JOBS)
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ----------------------------------------------------------------------
#  CACE datasheet
# ----------------------------------------------------------------------
# Outside CI. CACE netlists the schematic and each template itself, and
# the run takes more than an hour on two cores.
DATASHEET_BENCHES := range settling hold
CACEDIR   := build/cace
TEMPLATES := $(DATASHEET_BENCHES:%=$(CACEDIR)/templates/tb_%.sch)
CACESTAMP := $(VENV)/.datasheet

$(CACESTAMP): pyproject.toml $(STAMP)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test,datasheet]'
	touch $@

$(CACEDIR)/templates/tb_%.sch: benches/cdac6/tb_%.sch cace/datasheet.py
	mkdir -p $(@D)
	$(PY) cace/datasheet.py template $< $@

$(CACEDIR)/corners.lib: signoff/cdac6.limits.toml cace/datasheet.py
	mkdir -p $(@D)
	$(PY) cace/datasheet.py corners $@

datasheet: $(CACESTAMP) $(TEMPLATES) $(CACEDIR)/corners.lib
	mkdir -p "$$HOME/.xschem"
	$(PY) cace/datasheet.py run
	$(PY) cace/datasheet.py write doc/cdac6_datasheet.rst

clean:
	rm -rf build
