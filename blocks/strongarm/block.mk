# ----------------------------------------------------------------------
#  block.mk           strongarm cells for the top Makefile
# ----------------------------------------------------------------------
BLOCKS += strongarm

strongarm_CELLS    := sa_input sa_latch_n sa_latch_p sa_reset \
                      pair_min pair_big mirror_min mirror_big
strongarm_SOURCES  := $(wildcard blocks/strongarm/*.py) blocks/strongarm/sizes.toml
strongarm_BENCHES  :=

define strongarm_MATCHING :=
$(PY) -m miltile.matching pair build/gds/sa_input.gds sa_input
$(PY) -m miltile.matching pair build/gds/sa_latch_n.gds sa_latch_n
$(PY) -m miltile.matching pair build/gds/sa_latch_p.gds sa_latch_p
$(PY) -m miltile.matching mirror build/gds/sa_reset.gds sa_reset --ratios 4,4,4,4
$(PY) -m miltile.matching pair build/gds/pair_min.gds pair_min
$(PY) -m miltile.matching pair build/gds/pair_big.gds pair_big
$(PY) -m miltile.matching mirror build/gds/mirror_min.gds mirror_min --ratios 2,2
$(PY) -m miltile.matching mirror build/gds/mirror_big.gds mirror_big --ratios 16,32
endef
