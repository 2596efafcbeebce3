# ----------------------------------------------------------------------
#  test_settling.py   settling bench on an ideal stand-in block
# ----------------------------------------------------------------------
import math

import pytest

from conftest import bench_deck, limit, run_deck

VDD = 1.62
UNIT = 50e-15
UNITS = 64


def standin(rise_ohm, fall_ohm, plate_ohm, plate_ground=0, top_ground=0, term_ohm=None):
    """Plates follow VIN or their reference through PLATE_OHM, and the
    terminating plate follows VSUB in hold through TERM_OHM; TOP goes to
    VCM through RISE_OHM while VIN is high and FALL_OHM while it is low.
    Without PLATE_GROUND the plates and TOP move as one in a conversion
    step, because the array is their only capacitance."""
    ports = " ".join(f"D[{unit}]" for unit in range(62, -1, -1))
    lines = [f".subckt cdac6 TOP VIN VCM VREFP VREFN VSUB SAMPLE_TOP SAMPLE {ports} VDD VSS",
             "SHIGH TOP NHIGH SAMPLE_TOP VSS closed", "SLOW TOP NLOW SAMPLE_TOP VSS closed",
             "SVHIGH NHIGH RH VIN VSS closed", "SVLOW NLOW RL VIN VSS opened",
             f"RHIGH RH VCM {rise_ohm}", f"RLOW RL VCM {fall_ohm}"]
    for unit in range(UNITS):
        if unit < 63:
            held, ohms = f"(v(D[{unit}]) > 0.9 ? v(VREFP) : v(VREFN))", plate_ohm
        else:
            held, ohms = "v(VSUB)", plate_ohm if term_ohm is None else term_ohm
        lines += [f"BT{unit} T{unit} VSS V = 'v(SAMPLE) > 0.9 ? v(VIN) : {held}'",
                  f"RP{unit} T{unit} b[{unit}] {ohms}", f"CU{unit} b[{unit}] TOP {UNIT}"]
        if plate_ground:
            lines.append(f"CG{unit} b[{unit}] VSS {plate_ground}")
    if top_ground:
        lines.append(f"CTOP TOP VSS {top_ground}")
    lines += [".model closed sw vt = 0.9 vh = 0.01 ron = 1m roff = 1e15",
              ".model opened sw vt = 0.9 vh = -0.01 ron = 1e15 roff = 1m", ".ends"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def bench():
    return bench_deck("settling")


def run(tmp_path, deck, block):
    (tmp_path / "block.spice").write_text(block)
    return run_deck(tmp_path, deck, f".param vdd={VDD}", tmp_path / "block.spice")


def track_ns(top_ohm, plate_ohm):
    """Full-scale input step on the series RC of TOP: its error falls from VDD."""
    tau = (top_ohm + plate_ohm / UNITS) * UNITS * UNIT
    return tau * math.log(32768) * 1e9


def test_tracking_against_the_series_rc(tmp_path, bench):
    figures = run(tmp_path, bench, standin(400, 400, 6400))
    assert figures["track_rise_ns"] == pytest.approx(track_ns(400, 6400), rel=0.02)
    assert figures["tau_top_ns"] == pytest.approx((400 + 100) * UNITS * UNIT * 1e9, rel=0.02)


def test_tracking_just_past_the_limit_fails(tmp_path, bench):
    ohms = limit("tracking") * 1.02 / track_ns(1, 0)
    figures = run(tmp_path, bench, standin(ohms, ohms, 0.01))
    assert figures["track_ns"] > limit("tracking")
    ohms = limit("tracking") * 0.98 / track_ns(1, 0)
    figures = run(tmp_path, bench, standin(ohms, ohms, 0.01))
    assert figures["track_ns"] < limit("tracking")


@pytest.mark.parametrize("rise, fall", [(1500, 4500), (4500, 1500)])
def test_worse_direction_in_either_order(tmp_path, bench, rise, fall):
    figures = run(tmp_path, bench, standin(rise, fall, 640))
    assert figures["track_rise_ns"] == pytest.approx(track_ns(rise, 640), rel=0.03)
    assert figures["track_fall_ns"] == pytest.approx(track_ns(fall, 640), rel=0.03)
    assert figures["track_ns"] == pytest.approx(max(figures["track_rise_ns"], figures["track_fall_ns"]))


MAIN_STEPS = ["step_mid_down_ns", "step_mid_up_ns", "step_all_down_ns", "step_all_up_ns"]
SUB_STEPS = ["step_sub_half_ns", "step_sub_up_ns", "step_sub_down_ns", "step_sub_mid_ns", "step_sub_last_ns"]


def sub_step_ns(term_ohm, fraction):
    """A VSUB step of FRACTION of VDD through TERM_OHM. The plate sees its
    5 fF and its unit in series with the other 63, the plates of which
    are driven, and TOP moves by a 64th of the step."""
    tau = term_ohm * (5e-15 + UNIT * 63 / 64)
    return tau * math.log(fraction / 64 * 32768) * 1e9


def test_conversion_steps_settle(tmp_path, bench):
    figures = run(tmp_path, bench, standin(400, 400, 2000, plate_ground=5e-15))
    steps = [figures[name] for name in MAIN_STEPS + SUB_STEPS]
    assert figures["time_ns"] == pytest.approx(max(steps))
    assert 0 < figures["time_ns"] < limit("settling")


@pytest.mark.parametrize("plate_ohm, term_ohm, worst", [(2000, 200e3, SUB_STEPS), (100e3, 2000, MAIN_STEPS)])
def test_worse_of_main_and_sub_steps_in_either_order(tmp_path, bench, plate_ohm, term_ohm, worst):
    figures = run(tmp_path, bench, standin(400, 400, plate_ohm, plate_ground=5e-15, term_ohm=term_ohm))
    assert figures["time_ns"] == pytest.approx(max(figures[name] for name in worst))
    assert figures["time_ns"] > 1.1 * max(figures[name] for name in MAIN_STEPS + SUB_STEPS if name not in worst)


def test_sub_step_against_the_series_rc(tmp_path, bench):
    figures = run(tmp_path, bench, standin(400, 400, 2000, plate_ground=5e-15, term_ohm=200e3))
    assert figures["step_sub_up_ns"] == pytest.approx(sub_step_ns(200e3, 0.25), rel=0.03)
    assert figures["step_sub_half_ns"] == pytest.approx(sub_step_ns(200e3, 0.5), rel=0.03)


def test_sub_step_just_past_the_limit_fails(tmp_path, bench):
    ohms = 200e3 * limit("settling") * 1.02 / sub_step_ns(200e3, 0.5)
    figures = run(tmp_path, bench, standin(400, 400, 2000, plate_ground=5e-15, term_ohm=ohms))
    assert figures["time_ns"] > limit("settling")
    ohms = 200e3 * limit("settling") * 0.98 / sub_step_ns(200e3, 0.5)
    figures = run(tmp_path, bench, standin(400, 400, 2000, plate_ground=5e-15, term_ohm=ohms))
    assert figures["time_ns"] < limit("settling")


def test_step_that_does_not_settle_in_its_window_prints_no_figure(tmp_path, bench):
    figures = run(tmp_path, bench, standin(400, 400, 4e6, plate_ground=5e-15, top_ground=3.2e-12))
    assert "time_ns" not in figures


def test_run_that_ends_early_prints_no_figure(tmp_path, bench):
    short = bench.replace("tran 0.05n 2000n", "tran 0.05n 1950n")
    assert short != bench
    figures = run(tmp_path, short, standin(400, 400, 2000))
    assert "time_ns" not in figures and "track_ns" in figures


def test_missing_block_prints_no_figure(tmp_path, bench):
    assert run(tmp_path, bench, "* no block\n") == {}
