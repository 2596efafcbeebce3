# ----------------------------------------------------------------------
#  test_stepbound.py  step bound of the noise bench's events
# ----------------------------------------------------------------------
import subprocess

import numpy as np
import pytest

from conftest import ROOT

OSDI = ROOT / "build" / "osdi" / "stepbound.osdi"
FINE = 10e-12
COARSE = 1e-9


@pytest.fixture(scope="module")
def model():
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "osdi"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return OSDI


def steps(tmp_path, model, bound):
    """Start times and lengths of the accepted steps of a slow RC ramp."""
    deck = tmp_path / "bound.sp"
    deck.write_text(f"""* step bound on a slow ramp
.control
pre_osdi {model}
.endc
v1 a 0 pwl(0 0 20n 1)
r1 a b 1k
c1 b 0 1p
.model bound_m stepbound
nbound 0 bound_m {bound}
.control
tran 0.1n 20n 0 {COARSE}
wrdata {tmp_path / 'time.txt'} v(b)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert (tmp_path / "time.txt").exists(), result.stdout + result.stderr
    time = np.loadtxt(tmp_path / "time.txt")[:, 0]
    return time[:-1], np.diff(time)


def test_steps_inside_the_windows_are_fine(tmp_path, model):
    # Windows of 2 ns from 3 ns on, every 5 ns
    start, length = steps(tmp_path, model, f"fine={FINE} coarse={COARSE} start=3n period=5n open=0 close=2n")
    phase = (start - 3e-9) % 5e-9
    inside = (start >= 3e-9) & (phase < 2e-9 - 1e-15)
    assert inside.sum() > 300
    assert length[inside].max() <= FINE * (1 + 1e-4)


def test_steps_between_the_windows_reach_the_coarse_bound(tmp_path, model):
    start, length = steps(tmp_path, model, f"fine={FINE} coarse={COARSE} start=3n period=5n open=0 close=2n")
    phase = (start - 3e-9) % 5e-9
    outside = (start >= 3e-9) & (phase >= 2e-9)
    assert length[outside].max() == pytest.approx(COARSE, rel=1e-4)
    assert length.max() <= COARSE * (1 + 1e-4)


def test_point_just_past_the_close_takes_a_coarse_step(tmp_path, model):
    # A window of 1 ps a period lets at most one fine step through in each
    # of the four periods; a step from just past it is coarse again
    start, length = steps(tmp_path, model, f"fine={FINE} coarse={COARSE} start=3n period=5n open=0 close=1p")
    late = start >= 3e-9
    assert (length[late] <= FINE * (1 + 1e-4)).sum() <= 4
    assert length[late].max() == pytest.approx(COARSE, rel=1e-4)


def test_defaults_bound_nothing(tmp_path, model):
    start, length = steps(tmp_path, model, "")
    assert length.max() == pytest.approx(COARSE, rel=1e-4)


def test_missing_model_stops_the_run(tmp_path):
    with pytest.raises(AssertionError):
        steps(tmp_path, tmp_path / "nothing.osdi", "")
