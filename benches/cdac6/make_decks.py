#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  make_decks.py      writes the cdac6 switch sizing decks
# ----------------------------------------------------------------------
"""Run from the project root: python3 benches/cdac6/make_decks.py"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
UNITS = 63
TERMINATING = 63


def bit_of(unit):
    return (unit + 1).bit_length() - 1


def banner(title, name, text):
    rule = "* " + "-" * 70
    return [f"* {title}", rule, f"*  {name:<20}{text}", rule,
            "* Written by benches/cdac6/make_decks.py, which is the file to edit.", ""]


def supplies():
    return ["VDD   VDD   0  {vdd}",
            "VREFP VREFP 0  {vdd}",
            "VREFN VREFN 0  0",
            "VSUB  VSUB  0  0",
            "VCM   VCM   0  {vdd/2}"]


def block(top="TOP"):
    plates = " ".join(f"B{unit}" for unit in range(TERMINATING, -1, -1))
    lines = [f"Xarray {top} 0 {plates} cdac6_array"]
    for unit in range(UNITS):
        lines.append(f"Xslice{unit} B{unit} VIN VREFP VREFN D{bit_of(unit)} SAMPLE VDD 0 cdac6_slice")
    lines.append(f"Xterm B{TERMINATING} VIN VSUB SAMPLE VDD 0 cdac6_slice_term")
    return lines


def pwl(name, node, points):
    text = " ".join(f"{t} {v}" for t, v in points)
    return f"{name} {node} 0 PWL({text})"


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
#  Last excursion beyond a band, as ngspice control lines
# ----------------------------------------------------------------------
def settle_lines(result, nodes, final, start, stop):
    """Sets RESULT to the time after START at which the last of NODES
    entered and stayed inside FINAL +/- tol. A node still outside at STOP
    gives the whole window, so the figure fails rather than reads short."""
    return [f"let {result} = 0",
            f"foreach node {' '.join(nodes)}",
            f"  let error = abs(v($node) - {final})",
            f"  meas tran outside find error at={stop}",
            "  if outside > tol",
            f"    let entered = {stop}",
            "  else",
            f"    meas tran entered when error=$&tol fall=last from={start} to={stop}",
            "  end",
            f"  if entered - {start} > {result}",
            f"    let {result} = entered - {start}",
            "  end",
            "end"]


def tail_lines(result, node, final, start, stop, high="1m", low="0.1m"):
    """Time constant from the last fall of |v - final| from HIGH to LOW."""
    return [f"let error = abs(v({node}) - {final})",
            f"meas tran tail_high when error={high} fall=last from={start} to={stop}",
            f"meas tran tail_low when error={low} fall=last from={start} to={stop}",
            f"let {result} = (tail_low - tail_high) / ln({high} / {low})"]


def larger(result, first, second):
    return [f"let {result} = {first}", f"if {second} > {result}", f"  let {result} = {second}", "end"]


def echo(figure, expression, scale="1"):
    return [f"let value = ({expression}) * {scale}", f'echo "{figure} = $&value"']


# ----------------------------------------------------------------------
#  switch_track: full-scale and small input steps during sampling
# ----------------------------------------------------------------------
def track():
    rise, fall, level, small, stop = 400, 800, 1200, 1600, 2000
    nodes = ["TOP"] + [f"B{unit}" for unit in range(TERMINATING + 1)]
    plates = nodes[1:]
    lines = banner("cdac6 switches: tracking with the whole array", "switch_track.sp",
                   "input steps during sampling")
    lines += [".option reltol=1e-5", ".param worst=0.55", ".csparam vdd_c={vdd}", ""]
    lines += ["* Supplies and references"] + supplies() + [""]
    lines += ["* Mid-code, then sampling throughout",
              "VD5 D5 0 {vdd}"] + [f"VD{bit} D{bit} 0 0" for bit in range(5)]
    lines += [pwl("VSAMPLE_TOP", "SAMPLE_TOP", [(0, 0), ("5n", 0), ("5.1n", "{vdd}")]),
              pwl("VSAMPLE", "SAMPLE", [(0, 0), ("10n", 0), ("10.1n", "{vdd}")]), ""]
    lines += ["* Full-scale steps with 1 ns edges, then a 10 mV step near the",
              "* input level where the VIN gates conduct least",
              pwl("VIN", "VIN", [(0, 0), (f"{rise}n", 0), (f"{rise + 1}n", "{vdd}"),
                                 (f"{fall}n", "{vdd}"), (f"{fall + 1}n", 0),
                                 (f"{level}n", 0), (f"{level + 1}n", "{worst*vdd}"),
                                 (f"{small}n", "{worst*vdd}"),
                                 (f"{small + 1}n", "{worst*vdd+10m}")]), ""]
    lines += ["* Block"] + block() + ["Xtop TOP VCM SAMPLE_TOP VDD 0 cdac6_topswitch", ""]
    lines += [".control", "set num_threads=1", f"tran 0.1n {stop}n 0 0.5n", "",
              "let vdd = vdd_c", "let tol = vdd / 32768", ""]
    lines += ["* Rising step"]
    lines += settle_lines("top_rise", ["TOP"], "vdd/2", f"{rise}n", f"{fall}n")
    lines += settle_lines("plates_rise", plates, "vdd", f"{rise}n", f"{fall}n")
    lines += ["", "* Falling step"]
    lines += settle_lines("top_fall", ["TOP"], "vdd/2", f"{fall}n", f"{level}n")
    lines += settle_lines("plates_fall", plates, "0", f"{fall}n", f"{level}n")
    lines += ["", "* Time constants of the top plate"]
    lines += tail_lines("tau_rise", "TOP", "vdd/2", f"{rise}n", f"{fall}n")
    lines += tail_lines("tau_fall", "TOP", "vdd/2", f"{fall}n", f"{level}n")
    lines += tail_lines("tau_small", "TOP", "vdd/2", f"{small}n", f"{stop}n", "0.5m", "0.05m")
    lines += ["meas tran top_max max v(top) from={rise}n to={fall}n".format(rise=rise, fall=fall),
              "meas tran top_min min v(top) from={fall}n to={level}n".format(fall=fall, level=level), ""]
    lines += ["* Figures"]
    lines += larger("track_rise", "top_rise", "plates_rise")
    lines += larger("track_fall", "top_fall", "plates_fall")
    lines += larger("track", "track_rise", "track_fall")
    lines += echo("switch_track.track_ns", "track", "1e9")
    lines += echo("switch_track.track_rise_ns", "track_rise", "1e9")
    lines += echo("switch_track.track_fall_ns", "track_fall", "1e9")
    lines += echo("switch_track.top_rise_ns", "top_rise", "1e9")
    lines += echo("switch_track.top_fall_ns", "top_fall", "1e9")
    lines += echo("switch_track.plates_rise_ns", "plates_rise", "1e9")
    lines += echo("switch_track.plates_fall_ns", "plates_fall", "1e9")
    lines += echo("switch_track.tau_top_rise_ns", "tau_rise", "1e9")
    lines += echo("switch_track.tau_top_fall_ns", "tau_fall", "1e9")
    lines += echo("switch_track.tau_top_ns", "tau_small", "1e9")
    lines += echo("switch_track.top_peak_v", "top_max")
    lines += echo("switch_track.top_dip_v", "top_min")
    lines += [".endc", ".end"]
    write("switch_track.sp", lines)


if __name__ == "__main__":
    track()
