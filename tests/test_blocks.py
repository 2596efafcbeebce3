# ----------------------------------------------------------------------
#  test_blocks.py     a second block beside cdac6: imports and make rules
# ----------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

# A block whose modules have the names of cdac6's, with its fragment and
# sign-off configuration.
TWIN = {
    "blocks/twin/__init__.py":  "",
    "blocks/twin/switches.py":  'NAME = "twin"\n',
    "blocks/twin/layout.py":    "from blocks.twin import switches\n",
    "blocks/twin/schematic.py": "",
    "blocks/twin/block.mk":     "BLOCKS += twin\n"
                                "twin_CELLS    := twin_cell\n"
                                "twin_SOURCES  := $(wildcard blocks/twin/*.py)\n"
                                "twin_BENCHES  :=\n"
                                "twin_MATCHING := $(PY) -m miltile.matching rings build/gds/twin_cell.gds twin_cell 1\n",
    "xschem/twin_cell.sch":     "",
    "xschem/xschemrc":          "",
    "signoff/twin.toml":        "",
}


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy of the project's make files, library and blocks, with twin added."""
    root = tmp_path_factory.mktemp("project")
    for name in ("Makefile", "pyproject.toml", "signoff/cdac6.toml"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    for name in ("miltile", "blocks"):
        shutil.copytree(ROOT / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    for name, text in TWIN.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


def make(project, *arguments):
    result = subprocess.run(["make", "--no-print-directory", "-C", str(project), *arguments],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout.splitlines()


# ----------------------------------------------------------------------
#  Modules
# ----------------------------------------------------------------------
def test_block_modules_are_no_top_level_modules():
    from blocks.cdac6 import block, layout, schematic, switches
    assert block.switches is switches and layout.switches is switches and schematic.switches is switches
    for name in ("block", "layout", "schematic", "switches"):
        module = sys.modules.get(name)
        assert module is None or not Path(module.__file__).resolve().is_relative_to(ROOT / "blocks"), name
    assert not [entry for entry in sys.path if entry and Path(entry).resolve().is_relative_to(ROOT / "blocks")]


def test_two_blocks_keep_their_modules_and_the_copy_its_library(project):
    code = ("import blocks.twin.layout, blocks.cdac6.block, blocks.cdac6.switches, miltile\n"
            "assert blocks.twin.layout.switches.NAME == 'twin'\n"
            "assert blocks.cdac6.block.switches is blocks.cdac6.switches\n"
            "print(blocks.__file__, miltile.__file__)\n")
    result = subprocess.run([sys.executable, "-c", code], cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [str(project / "blocks" / "__init__.py"), str(project / "miltile" / "__init__.py")]


# ----------------------------------------------------------------------
#  Make rules from the fragments
# ----------------------------------------------------------------------
def test_make_plans_the_second_blocks_layout_and_matching(project):
    assert ".venv/bin/python -m blocks.twin.layout --out build/gds twin_cell" in make(project, "-n", "gds")
    matching = make(project, "-n", "check-matching")
    assert ".venv/bin/python -m miltile.matching rings build/gds/twin_cell.gds twin_cell 1" in matching
    assert ".venv/bin/python -m miltile.matching rings build/gds/cdac6_slice.gds cdac6_slice 2" in matching


def test_make_gates_the_second_blocks_netlists_on_its_own_sizes(project):
    planned = make(project, "-n", "build/netlist/twin_cell.spice")
    assert ".venv/bin/python -m blocks.twin.schematic --check" in planned
    assert ".venv/bin/python -m blocks.cdac6.schematic --check" not in planned
    sizes = make(project, "-n", "sizes")
    assert ".venv/bin/python -m blocks.cdac6.schematic" in sizes
    assert ".venv/bin/python -m blocks.twin.schematic" in sizes


def test_signoff_runs_every_configuration(project):
    assert make(project, "-s", "signoff-configs") == ["signoff/cdac6.toml signoff/twin.toml"]
