# ----------------------------------------------------------------------
#  __init__.py        block generators, one package for each block
# ----------------------------------------------------------------------
# A block's modules are imported by their full name, blocks.<block>.<module>,
# so two blocks may each have a module of one name in one process, and its
# generators run as python -m blocks.<block>.layout from the project's root.
import sys
from pathlib import Path

# The checkout's own library comes first, so a copy of the project (as the
# sign-off's fault runs make) never draws with another tree's installed copy.
ROOT = str(Path(__file__).resolve().parents[1])
if sys.path[:1] != [ROOT]:
    sys.path.insert(0, ROOT)
