# ----------------------------------------------------------------------
#  test_noise.py      noise bench on an ideal stand-in
# ----------------------------------------------------------------------
import math
import re

import pytest

from conftest import CASES, bench_deck, limit, run_deck

NOISE_LIMIT = limit("ktc_noise", "noise.sampled_uv")
STANDIN = CASES / "noise_standin.spice"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
# Each behavioural switch of the stand-in adds 1 ohm to its resistor.
SWITCH = 1.0
BASE = {"rtop": 400.0, "rvin": 6e3, "rvin0": 6e3, "cunit": 50e-15, "cpar": 200e-15, "topnoisy": 1}


@pytest.fixture(scope="module")
def bench():
    return bench_deck("noise")


def with_events(deck, events, scale=1.0):
    """DECK with EVENTS counted events and its sources scaled by SCALE."""
    line = re.compile(r"^\.param events=60 noise_scale=1$", re.MULTILINE)
    assert line.search(deck), "the bench has no events and noise_scale parameters"
    return line.sub(f".param events={events} noise_scale={scale:.9g}", deck)


def run(tmp_path, deck, standin=STANDIN, **changes):
    values = {**BASE, **changes}
    parameters = ".option seed=1\n.param vdd=1.8 " + " ".join(f"{name}={value:.9g}" for name, value in values.items())
    return run_deck(tmp_path, deck, parameters, standin)


def capacitance(values):
    return 64 * values["cunit"] + values["cpar"]


@pytest.fixture(scope="module")
def standard(bench, tmp_path_factory):
    return run(tmp_path_factory.mktemp("standard"), bench)


# ----------------------------------------------------------------------
#  Figures on the stand-in, against hand values
# ----------------------------------------------------------------------
def test_sizing_reads_the_standin(standard):
    c_top = capacitance(BASE)
    assert standard["held_events"] == 60
    assert standard["r_top_ohm"] == pytest.approx(BASE["rtop"] + SWITCH, rel=1e-3)
    assert standard["r_vin_kohm"] == pytest.approx((BASE["rvin"] + SWITCH) / 1e3, rel=1e-3)
    assert standard["c_top_pf"] == pytest.approx(c_top * 1e12, rel=1e-3)
    # The resistors have the thermal density 4kTR and the switches none, so
    # the density is that of R against the on-resistance R + 1 ohm.
    assert standard["top_excess"] == pytest.approx(BASE["rtop"] / (BASE["rtop"] + SWITCH), rel=1e-4)
    assert standard["vin_excess"] == pytest.approx(BASE["rvin"] / (BASE["rvin"] + SWITCH), rel=1e-4)
    tau = (BASE["rtop"] + SWITCH + (BASE["rvin"] + SWITCH) / 64) * c_top
    assert standard["tau_top_ns"] == pytest.approx(tau * 1e9, rel=0.02)


def test_sampled_noise_is_ktc_of_the_standin(standard):
    # Every source is thermal, so the held charge has the variance kT C_top
    # whatever the split between the gates. 60 events leave about 9 % of
    # spread on the figure, so the band is three of those.
    ktc = math.sqrt(BOLTZMANN * KELVIN / capacitance(BASE)) * 1e6
    assert standard["ktc_uv"] == pytest.approx(ktc, rel=1e-3)
    assert standard["sampled_uv"] == pytest.approx(ktc, rel=0.27)
    assert abs(standard["pedestal_mv"]) < 0.01
    # The sources stop only after the top switch is open.
    assert standard["gate_release_v"] < 0.01


# The plate of the stand-in is its unit capacitor alone. The bench reads
# it at 1 MHz, where the top switch holds TOP, and the step may fall 1 ps
# short of the hand value.
def test_step_is_a_fifth_of_the_vin_gate_rc(standard):
    expected = math.floor((BASE["rvin"] + SWITCH) * BASE["cunit"] / 5 * 1e12)
    assert standard["c_plate_ff"] == pytest.approx(BASE["cunit"] * 1e15, rel=1e-3)
    assert expected - 1 <= standard["nt_ps"] <= expected


def test_tracking_lasts_three_time_constants(standard):
    assert 3 * standard["tau_top_ns"] <= standard["track_ns"] < 3 * standard["tau_top_ns"] + standard["nt_ps"] / 1e3


def test_step_is_a_fifth_of_the_top_switch_rc(tmp_path, bench):
    # At 1 MHz the slow VIN gates hide 0.4 % of the capacitance of TOP, so
    # the step may fall 1 ps short of the hand value.
    figures = run(tmp_path, with_events(bench, 4), rvin=200e3, rvin0=200e3)
    expected = math.floor((BASE["rtop"] + SWITCH) * capacitance(BASE) / 5 * 1e12)
    assert expected - 1 <= figures["nt_ps"] <= expected


@pytest.mark.parametrize("first, others", [(3e3, 6e3), (6e3, 3e3)])
def test_step_follows_the_fastest_vin_gate(tmp_path, bench, first, others):
    figures = run(tmp_path, with_events(bench, 4), rvin0=first, rvin=others)
    expected = math.floor((min(first, others) + SWITCH) * BASE["cunit"] / 5 * 1e12)
    assert expected - 1 <= figures["nt_ps"] <= expected
    assert figures["r_vin_kohm"] == pytest.approx((max(first, others) + SWITCH) / 1e3, rel=1e-3)
    assert figures["r_vin_min_kohm"] == pytest.approx((min(first, others) + SWITCH) / 1e3, rel=1e-3)


# ----------------------------------------------------------------------
#  Noise files
# ----------------------------------------------------------------------
# filesource reads a line into 512 characters, and a longer line would
# shift the columns of every later sample.
FILES = {"noise_a.txt": 23, "noise_b.txt": 23, "noise_c.txt": 22}


@pytest.fixture(scope="module")
def four(bench, tmp_path_factory):
    folder = tmp_path_factory.mktemp("four")
    figures = run(folder, with_events(bench, 4))
    samples = {name: [[float(value) for value in line.split()]
                      for line in (folder / name).read_text().splitlines()] for name in FILES}
    return figures, samples


def test_noise_files_hold_every_source(four):
    figures, samples = four
    lengths = {len(rows) for rows in samples.values()}
    assert len(lengths) == 1 and lengths.pop() > 6 * 4
    for name, columns in FILES.items():
        assert {len(row) for row in samples[name]} == {columns}
        times = [row[0] for row in samples[name]]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        steps = [round((later - earlier) * 1e12, 3) for earlier, later in zip(times, times[1:])]
        assert max(set(steps), key=steps.count) == pytest.approx(figures["nt_ps"])
        # Rows of zeros reach past both ends of the run, six events and the
        # start at 2 ns.
        assert times[0] < 0
        assert times[-1] > 6 * figures["period_ns"] * 1e-9 + 2e-9


def test_noise_file_lines_fit_filesource(bench, tmp_path):
    run(tmp_path, with_events(bench, 2))
    for name in FILES:
        assert max(len(line) for line in (tmp_path / name).read_text().splitlines()) < 511


def test_samples_have_the_variance_of_the_density(four):
    # A source linear between samples spaced NT has the density S of
    # samples with the variance S/(2 NT). About 500 samples leave 3 % of
    # spread on their standard deviation.
    figures, samples = four
    sigma = figures["top_density_nv"] * 1e-9 / math.sqrt(2 * figures["nt_ps"] * 1e-12)
    drawn = [row[1] for row in samples["noise_a.txt"] if row[1] != 0]
    assert len(drawn) > 400
    spread = math.sqrt(sum(value ** 2 for value in drawn) / len(drawn))
    assert spread == pytest.approx(sigma, rel=0.12)


def test_held_file_has_one_row_an_event(bench, tmp_path):
    # The held values are written against the event number. Against the
    # time of the transient wrdata read past the end of the vector, and
    # the run now and then stopped before it printed its figures.
    figures = run(tmp_path, with_events(bench, 4))
    rows = [[float(value) for value in line.split()]
            for line in (tmp_path / "held.txt").read_text().splitlines()]
    assert [row[0] for row in rows] == [0, 1, 2, 3]
    assert all(abs(row[1] - 0.9) < 0.01 for row in rows)
    assert figures["held_events"] == 4


def test_step_is_held_to_nt_only_while_the_sources_are_on(four):
    # Ten events in all: each window of samples takes at least a point a
    # step NT, and the settling between windows fewer than that.
    figures, _ = four
    windows = 10 * (figures["track_ns"] + 1) * 1e3 / figures["nt_ps"]
    everywhere = 10 * figures["period_ns"] * 1e3 / figures["nt_ps"]
    assert windows <= figures["time_points"] < everywhere


# ----------------------------------------------------------------------
#  The limit
# ----------------------------------------------------------------------
# The stand-in is linear in its sources, so scaling them scales the
# figure. The first run finds the figure of twelve events, and the next
# two put it just past and just inside the limit.
@pytest.fixture(scope="module")
def twelve(bench, tmp_path_factory):
    return run(tmp_path_factory.mktemp("twelve"), with_events(bench, 12))["sampled_uv"]


def test_noise_just_past_the_limit_is_printed_past_it(tmp_path, bench, twelve):
    target = NOISE_LIMIT * 1.01
    figures = run(tmp_path, with_events(bench, 12, target / twelve))
    assert figures["sampled_uv"] == pytest.approx(target, rel=2e-3)
    assert figures["sampled_uv"] > NOISE_LIMIT


def test_noise_just_inside_the_limit_is_printed_inside_it(tmp_path, bench, twelve):
    target = NOISE_LIMIT * 0.99
    figures = run(tmp_path, with_events(bench, 12, target / twelve))
    assert figures["sampled_uv"] == pytest.approx(target, rel=2e-3)
    assert figures["sampled_uv"] < NOISE_LIMIT


def test_noiseless_events_do_not_spread(tmp_path, bench):
    figures = run(tmp_path, with_events(bench, 12, 0))
    assert figures["held_events"] == 12
    assert figures["sampled_uv"] < 0.05


# ----------------------------------------------------------------------
#  Inputs that must give no figure
# ----------------------------------------------------------------------
def test_noiseless_top_switch_leaves_the_vin_gates_share(tmp_path, bench):
    # With the top switch noiseless only the VIN gates are sampled. Their
    # share of the variance is about R_VIN / 64 against R_top, 19 % here.
    figures = run(tmp_path, with_events(bench, 12), topnoisy=0)
    share = (BASE["rvin"] / 64) / (BASE["rtop"] + BASE["rvin"] / 64)
    ktc = math.sqrt(BOLTZMANN * KELVIN / capacitance(BASE)) * 1e6
    assert 0 < figures["sampled_uv"] < 2 * math.sqrt(share) * ktc


def test_block_without_the_gate_net_gives_no_figure(tmp_path, bench):
    standin = tmp_path / "standin.spice"
    standin.write_text(STANDIN.read_text().replace("XTOP_G", "GATE_INNER"))
    figures = run(tmp_path, with_events(bench, 4), standin=standin)
    assert figures["gate_on_v"] == pytest.approx(0, abs=1e-3)
    assert "sampled_uv" not in figures


def test_run_that_stops_early_gives_no_figure(tmp_path, bench):
    # A source that has no value after 150 ns stops the transient there,
    # with a time step too small, after about fifteen events.
    standin = tmp_path / "standin.spice"
    stop = "BEND END VSS V = sqrt(150n - time)\nREND END VSS 1k\n.ends cdac6"
    standin.write_text(STANDIN.read_text().replace(".ends cdac6", stop))
    figures = run(tmp_path, bench, standin=standin)
    assert 0 < figures["held_events"] < 60
    assert "sampled_uv" not in figures


def test_missing_block_gives_no_figure(tmp_path, bench):
    standin = tmp_path / "standin.spice"
    standin.write_text("* no block here\n")
    figures = run(tmp_path, with_events(bench, 4), standin=standin)
    assert "sampled_uv" not in figures
