# ----------------------------------------------------------------------
#  test_benches.py    committed decks equal their generator's output
# ----------------------------------------------------------------------
import subprocess
import sys

from conftest import ROOT

BENCHES = ROOT / "benches" / "cdac6"


def test_decks_are_the_generator_output(tmp_path):
    subprocess.run([sys.executable, str(BENCHES / "make_decks.py"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.glob("*.sp"))
    assert written == sorted(path.name for path in BENCHES.glob("*.sp"))
    for name in written:
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), name
