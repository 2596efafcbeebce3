# ----------------------------------------------------------------------
#  test_hold.py       hold bench on an ideal stand-in block
# ----------------------------------------------------------------------
import pytest

from conftest import CASES, bench_deck, limit, run_deck

TOP_C = 4e-12
DROOP_LIMIT = limit("hold_droop", "hold.droop_uv")


@pytest.fixture(scope="module")
def bench():
    return bench_deck("hold")


def run(tmp_path, deck, drifts_uv, standin=CASES / "hold_standin.spice"):
    """Runs the bench with leakage currents that give DRIFTS_UV (high, mid, low level)."""
    currents = [-drift * 1e-6 * TOP_C / 1e-6 for drift in drifts_uv]
    parameters = ".param vdd=1.62 leak_high={:.6e} leak_mid={:.6e} leak_low={:.6e}".format(*currents)
    return run_deck(tmp_path, deck, parameters, standin)


def test_drift_just_past_the_limit_fails(tmp_path, bench):
    figures = run(tmp_path, bench, [DROOP_LIMIT * 1.01, 5.0, -5.0])
    assert figures["droop_uv"] == pytest.approx(DROOP_LIMIT * 1.01, rel=2e-3)
    assert figures["droop_uv"] > DROOP_LIMIT


def test_drift_just_inside_the_limit_passes(tmp_path, bench):
    figures = run(tmp_path, bench, [5.0, -DROOP_LIMIT * 0.99, 5.0])
    assert figures["droop_uv"] == pytest.approx(DROOP_LIMIT * 0.99, rel=2e-3)
    assert figures["droop_uv"] < DROOP_LIMIT


@pytest.mark.parametrize("drifts", [(10.0, 20.0, -40.0), (-40.0, 20.0, 10.0), (20.0, -40.0, 10.0)])
def test_largest_magnitude_in_any_order(tmp_path, bench, drifts):
    figures = run(tmp_path, bench, list(drifts))
    assert figures["droop_uv"] == pytest.approx(40.0, rel=2e-3)
    for name, drift in zip(("drift_vin0_uv", "drift_mid_uv", "drift_vdd_uv"), drifts):
        assert figures[name] == pytest.approx(drift, rel=2e-3)


def test_second_method_agrees(tmp_path, bench):
    figures = run(tmp_path, bench, [30.0, -20.0, 10.0])
    assert figures["c_top_pf"] == pytest.approx(TOP_C * 1e12, rel=1e-3)
    for level, drift in (("vin0", 30.0), ("mid", -20.0), ("vdd", 10.0)):
        leak = figures[f"leak_{level}_pa"] * 1e-12
        assert leak * 1e-6 / TOP_C * 1e6 == pytest.approx(-drift, rel=1e-2)


def test_second_method_left_out_below_zero(tmp_path, bench):
    cold = bench.replace(".control", ".temp -40\n.control", 1)
    figures = run(tmp_path, cold, [30.0, -20.0, 10.0])
    assert figures["droop_uv"] == pytest.approx(30.0, rel=2e-3)
    assert not any(name.startswith("leak_") or name == "c_top_pf" for name in figures)


def test_levels_follow_the_input(tmp_path, bench):
    figures = run(tmp_path, bench, [1.0, 1.0, 1.0])
    assert figures["top_vin0_v"] > 1.5 and 0.7 < figures["top_mid_v"] < 0.9 and figures["top_vdd_v"] < 0.1


def test_run_that_ends_early_prints_no_figure(tmp_path, bench):
    short = bench.replace("tran 0.1n 3900n", "tran 0.1n 3500n")
    assert short != bench
    figures = run(tmp_path, short, [10.0, 10.0, 10.0])
    assert figures.get("droop_uv") is None


def test_missing_block_prints_no_figure(tmp_path, bench):
    (tmp_path / "empty.spice").write_text("* no block\n")
    figures = run(tmp_path, bench, [10.0, 10.0, 10.0], standin=tmp_path / "empty.spice")
    assert figures.get("droop_uv") is None
