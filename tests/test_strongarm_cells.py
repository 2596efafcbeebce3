# ----------------------------------------------------------------------
#  test_strongarm_cells.py   comparator cells against their size table
# ----------------------------------------------------------------------
import re
import shutil
import subprocess
import sys

import pytest

from blocks.strongarm import layout, schematic, sizes
from conftest import ROOT
from miltile import mos
from miltile.tech import MiltileError
from test_pair import ReadBack

TABLE = sizes.load()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    assert layout.main(["--out", str(out)]) == 0
    return out


def read(tech, folder, name):
    return ReadBack(tech, folder / f"{name}.gds", name)


def instance_values(text, name):
    match = next(match for match in schematic.INSTANCE.finditer(text) if match.group(2) == name)
    return dict(re.findall(r"^(\w+)=(.*)$", match.group(3), flags=re.M))


def diffusion_nets(tech, readback):
    return {readback.probe("sd", box.center().x * tech.dbu, box.center().y * tech.dbu)
            for box in (polygon.bbox() for polygon in readback.sd.each())}


def run(module, *arguments):
    return subprocess.run([sys.executable, "-m", f"blocks.strongarm.{module}", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


# ----------------------------------------------------------------------
#  One table, two views
# ----------------------------------------------------------------------
def test_resize_reaches_schematic_and_layout(tmp_path, tech):
    table = tmp_path / "sizes.toml"
    text = (ROOT / "blocks" / "strongarm" / "sizes.toml").read_text()
    resized = re.sub(r"^(sa_latch_n\s*=.*?)w = 1\.0,  l = 0\.15, fingers = 4,",
                     r"\1w = 1.5,  l = 0.15, fingers = 6,", text, flags=re.M)
    assert resized != text
    table.write_text(resized)
    shutil.copy(ROOT / "xschem" / "sa_latch_n.sch", tmp_path)

    assert schematic.main(["--dir", str(tmp_path), "--sizes", str(table), "sa_latch_n"]) == 0
    written = (tmp_path / "sa_latch_n.sch").read_text()
    for name in ("MA", "MB"):
        values = instance_values(written, name)
        assert (values["W"], values["L"], values["nf"]) == ("9", "0.15", "6")

    assert layout.main(["--out", str(tmp_path), "--sizes", str(table), "sa_latch_n"]) == 0
    readback = read(tech, tmp_path, "sa_latch_n")
    pins = readback.pins("met3")
    for device in "AB":
        fingers = [finger for finger in readback.fingers() if finger[3] == pins[f"G{device}"]]
        assert len(fingers) == 6
        assert all((w, l) == pytest.approx((1.5, 0.15)) for _, w, l, _, _ in fingers)


def test_committed_schematics_match_the_table():
    result = run("schematic", "--check")
    assert result.returncode == 0, result.stderr


def test_check_names_the_instance_that_differs(tmp_path):
    path = tmp_path / "sa_input.sch"
    text = (ROOT / "xschem" / "sa_input.sch").read_text()
    path.write_text(text)
    assert run("schematic", "--check", "--dir", tmp_path, "sa_input").returncode == 0

    stale = re.sub(r"(\{name=MB\nW=)16\n", r"\g<1>12\n", text)
    assert stale != text
    path.write_text(stale)
    result = run("schematic", "--check", "--dir", tmp_path, "sa_input")
    assert result.returncode != 0
    assert "sa_input.sch (MB)" in result.stderr
    assert path.read_text() == stale


# ----------------------------------------------------------------------
#  Layout read back against the table
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name", list(TABLE))
def test_gds_reads_back_the_table(tech, drawn, name):
    cell = TABLE[name]
    readback = read(tech, drawn, name)
    pins = readback.pins("met3")
    fingers = readback.fingers()
    for _, w, l, _, _ in fingers:
        assert (w, l) == pytest.approx((cell.parameters["w"], cell.parameters["l"]))

    counts = []
    for device, size in schematic.devices(tech, cell).items():
        if device.startswith("MD"):
            continue
        gate, drain = pins[size.nets["g"]], pins[size.nets["d"]]
        counts.append(sum(finger[3] == gate and drain in finger[4] for finger in fingers))
    assert counts == cell.counts

    kind = mos.KINDS[cell.kind]
    assert readback.region("lvtn").is_empty() != kind["lvt"]
    assert readback.region("nwell").is_empty() == (kind["polarity"] == "n")


@pytest.mark.parametrize("name, sources", [("sa_latch_n", ["SA", "SB"]), ("sa_input", ["S"]),
                                           ("sa_latch_p", ["S"])])
def test_latch_sources_are_apart(tech, drawn, name, sources):
    readback = read(tech, drawn, name)
    pins = readback.pins("met3")
    body = readback.pins("met1")
    assert len({pins[net] for net in sources}) == len(sources)
    expected = {pins[net] for net in ["DA", "DB", *sources]} | set(body.values())
    assert diffusion_nets(tech, readback) == expected

    devices = schematic.devices(tech, TABLE[name])
    assert len({devices["MA"].nets["s"], devices["MB"].nets["s"]}) == len(sources)


# ----------------------------------------------------------------------
#  Broken tables
# ----------------------------------------------------------------------
@pytest.mark.parametrize("change, message", [
    (("w = 2.0,  l = 0.3", "w = \"two\", l = 0.3"), "pair sa_input: w = 'two' is not a number"),
    (("w = 2.0,  l = 0.3,", "w = 2.0,"), "pair sa_input has no value l"),
    (("fingers = 8,", "fingers = 8.5,"), "pair sa_input: fingers = 8.5 is not a whole number"),
    (("ratios = [4, 4, 4, 4]", "ratios = [4, \"4\", 4, 4]"), "ratios = \\[4, '4', 4, 4\\] is not a list"),
    (("sources = \"common\" }", "sources = \"common\", dummy = 1 }"), "unknown value dummy = 1"),
    (("w = 2.0,  l = 0.3", "w = 2.0.0, l = 0.3"), r"sizes.toml: .*\(at line 5"),
])
def test_garbled_table_names_the_value(tmp_path, change, message):
    table = tmp_path / "sizes.toml"
    text = (ROOT / "blocks" / "strongarm" / "sizes.toml").read_text()
    assert change[0] in text
    table.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(MiltileError, match=message):
        sizes.load(table)


def test_table_outside_the_kit_fails_in_both_views(tmp_path):
    table = tmp_path / "sizes.toml"
    text = (ROOT / "blocks" / "strongarm" / "sizes.toml").read_text()
    table.write_text(text.replace("l = 0.35,", "l = 0.3, ", 1))
    shutil.copy(ROOT / "xschem" / "sa_latch_p.sch", tmp_path)
    for module in ("layout", "schematic"):
        result = run(module, "--out" if module == "layout" else "--dir", tmp_path, "--sizes", table, "sa_latch_p")
        assert result.returncode != 0
        assert "sa_latch_p: pfet_01v8_lvt L = 0.3 um is below the kit minimum" in result.stderr
    assert not (tmp_path / "sa_latch_p.gds").exists()
    assert (tmp_path / "sa_latch_p.sch").read_text() == (ROOT / "xschem" / "sa_latch_p.sch").read_text()


def test_missing_table_fails(tmp_path):
    for module in ("layout", "schematic"):
        result = run(module, "--sizes", tmp_path / "sizes.toml")
        assert result.returncode != 0
        assert f"size table missing: {tmp_path / 'sizes.toml'}" in result.stderr
