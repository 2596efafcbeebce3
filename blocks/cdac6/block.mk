# ----------------------------------------------------------------------
#  block.mk           cdac6 cells, benches and checks for the Makefile
# ----------------------------------------------------------------------
BLOCKS += cdac6

cdac6_CELLS   := cdac6_array cdac6_slice cdac6_slice_term cdac6_topswitch cdac6
cdac6_SOURCES := $(wildcard blocks/cdac6/*.py) blocks/cdac6/map.csv
cdac6_BENCHES := hold hold_paths settling range range_delay noise

define cdac6_MATCHING :=
$(PY) -m miltile.matching array build/gds/cdac6_array.gds cdac6_array blocks/cdac6/map.csv
$(PY) -m miltile.matching rings build/gds/cdac6_slice.gds cdac6_slice 2
$(PY) -m miltile.matching rings build/gds/cdac6_slice_term.gds cdac6_slice_term 2
$(PY) -m miltile.matching rings build/gds/cdac6_topswitch.gds cdac6_topswitch 3
endef

# ----------------------------------------------------------------------
#  Bench models
# ----------------------------------------------------------------------
# The noise deck loads the step bound of its events by absolute path.
cdac6_OSDI := build/osdi/stepbound.osdi

osdi: $(cdac6_OSDI)

build/benches/cdac6/noise.spice: $(cdac6_OSDI)

build/osdi/%.osdi: benches/cdac6/%.va
	mkdir -p $(@D)
	openvaf $< -o $@

# ----------------------------------------------------------------------
#  Map and view
# ----------------------------------------------------------------------
# make map rewrites the committed common-centroid map from its generator.
.PHONY: map-cdac6
map: map-cdac6

map-cdac6: $(STAMP)
	$(PY) -m blocks.cdac6.layout --map --out build/gds

# The committed picture of the block is made from the built GDS.
views: doc/cdac6_layout.png

doc/cdac6_layout.png: build/gds/cdac6.gds blocks/cdac6/view.py
	klayout -zz -r blocks/cdac6/view.py -rd gds=$< -rd png=$@

# ----------------------------------------------------------------------
#  CACE datasheet
# ----------------------------------------------------------------------
# Outside CI. CACE netlists the schematic and each template itself, and
# the run takes more than an hour on two cores.
cdac6_DATASHEET_BENCHES := range settling hold
cdac6_TEMPLATES := $(cdac6_DATASHEET_BENCHES:%=$(CACEDIR)/templates/tb_%.sch)

.PHONY: datasheet-cdac6
datasheet: datasheet-cdac6

$(cdac6_TEMPLATES): $(CACEDIR)/templates/tb_%.sch: benches/cdac6/tb_%.sch cace/datasheet.py
	mkdir -p $(@D)
	$(PY) cace/datasheet.py template $< $@

$(CACEDIR)/corners.lib: signoff/cdac6.limits.toml cace/datasheet.py
	mkdir -p $(@D)
	$(PY) cace/datasheet.py corners $@

datasheet-cdac6: $(CACESTAMP) $(cdac6_TEMPLATES) $(CACEDIR)/corners.lib
	mkdir -p "$$HOME/.xschem"
	$(PY) cace/datasheet.py run
	$(PY) cace/datasheet.py write doc/cdac6_datasheet.rst
