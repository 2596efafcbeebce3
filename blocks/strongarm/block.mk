# ----------------------------------------------------------------------
#  block.mk           strongarm cells for the top Makefile
# ----------------------------------------------------------------------
BLOCKS += strongarm

strongarm_CELLS    := sa_input sa_latch_n sa_latch_p sa_reset \
                      pair_min pair_big mirror_min mirror_big
strongarm_SOURCES  := $(wildcard blocks/strongarm/*.py) blocks/strongarm/sizes.toml
strongarm_BENCHES  :=
strongarm_MATCHING :=
