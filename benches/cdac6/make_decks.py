#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  make_decks.py      writes the cdac6 switch sizing decks
# ----------------------------------------------------------------------
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
SYMBOL = HERE.parents[1] / "xschem" / "cdac6.sym"
UNITS = 63
TERMINATING = 63
WORST = 0.56


def bit_of(unit):
    return (unit + 1).bit_length() - 1


# ----------------------------------------------------------------------
#  Netlist pieces
# ----------------------------------------------------------------------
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


def block():
    plates = " ".join(f"B{unit}" for unit in range(TERMINATING, -1, -1))
    lines = [f"Xarray TOP 0 {plates} cdac6_array"]
    for unit in range(UNITS):
        lines.append(f"Xslice{unit} B{unit} VIN VREFP VREFN D{bit_of(unit)} SAMPLE VDD 0 cdac6_slice")
    lines.append(f"Xterm B{TERMINATING} VIN VSUB SAMPLE VDD 0 cdac6_slice_term")
    lines.append("Xtop TOP VCM SAMPLE_TOP VDD 0 cdac6_topswitch")
    return lines


def pwl(name, node, points):
    text = " ".join(f"{time} {value}" for time, value in points)
    return f"{name} {node} 0 PWL({text})"


def edges(start, changes, edge=0.1):
    """PWL points of a logic signal: START level, then (ns, level) changes."""
    points = [(0, start)]
    level = start
    for time, new in changes:
        points += [(f"{time}n", level), (f"{time + edge:g}n", new)]
        level = new
    return points


OUT = HERE


def write(name, lines):
    (OUT / name).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
#  Measurements in the control language
# ----------------------------------------------------------------------
# Crossings are found on the vectors and interpolated, not with meas. An
# event that does not happen inside its window leaves the result vector
# undefined, every expression that uses it then fails, and the figure it
# feeds is not printed, so the run fails. Each helper first clears its
# result and scratch vectors, so that a failed let never leaves a stale
# value behind. A result must not take the name of a node, because the
# node voltage is a vector of that name and would be cleared with it.
def last_above(result, signal, level, start, stop):
    """Instant inside the window at which SIGNAL last fell below LEVEL."""
    return [f"unlet {result} signal above last",
            f"let signal = {signal}",
            f"let above = (signal gt ({level})) * (time ge {start}) * (time le {stop})",
            "if vecmax(above) gt 0.5",
            "  let last = vecmax(index * above)",
            "  if last lt length(time) - 1",
            f"    if time[last + 1] le {stop}",
            f"      let {result} = time[last] + (time[last + 1] - time[last]) * (signal[last] - ({level}))"
            " / (signal[last] - signal[last + 1])",
            "    end",
            "  end",
            "end"]


def first_cross(result, signal, level, edge, start, stop):
    """First crossing of LEVEL in the direction EDGE inside the window.
    The signal must be on the near side of LEVEL at some instant of the
    window before it, so that a crossing before START is never taken."""
    compare = "ge" if edge == "rise" else "le"
    return [f"unlet {result} signal beyond inside near later first",
            f"let signal = {signal}",
            f"let beyond = signal {compare} ({level})",
            f"let inside = (time ge {start}) * (time le {stop})",
            "let near = vecmin(index + length(time) * (1 - (1 - beyond) * inside))",
            "let later = beyond * inside * (index gt near)",
            "if vecmax(later) gt 0.5",
            "  let first = vecmin(index + length(time) * (1 - later))",
            f"  let {result} = time[first - 1] + (time[first] - time[first - 1])"
            f" * (({level}) - signal[first - 1]) / (signal[first] - signal[first - 1])",
            "end"]


def value_at(result, signal, at):
    """SIGNAL at the first time point at or after AT."""
    return [f"unlet {result} signal position",
            f"let signal = {signal}",
            f"let position = vecmin(index + length(time) * (time lt {at}))",
            "if position lt length(time)",
            f"  let {result} = signal[position]",
            "end"]


def settle(result, nodes, final, start, stop):
    """Time after START until every node stays within tol of FINAL. A node
    that never leaves the band, or is still outside it at STOP, leaves
    the result undefined."""
    lines = [f"let {result} = 0", f"foreach node {' '.join(nodes)}"]
    lines += ["  " + line for line in last_above("entered", f"abs(v($node) - {final})", "tol", start, stop)]
    lines += ["  " + line for line in larger(result, result, f"entered - {start}")]
    return lines + ["end"]


def tail(result, node, final, start, stop, high="1m", low="0.1m"):
    """Time constant from the last fall of |v - final| from HIGH to LOW."""
    error = f"abs(v({node}) - {final})"
    return (last_above("tail_high", error, high, start, stop)
            + last_above("tail_low", error, low, start, stop)
            + [f"unlet {result}", f"let {result} = (tail_low - tail_high) / ln({high} / {low})"])


# Both work on whole vectors too. An undefined input leaves the result
# undefined, also where the result is one of the inputs.
def larger(result, first, second):
    return ["unlet picked", f"let picked = ({first}) * (({first}) ge ({second}))"
            f" + ({second}) * (({first}) lt ({second}))", f"unlet {result}", f"let {result} = picked"]


def smaller(result, first, second):
    return ["unlet picked", f"let picked = ({first}) * (({first}) le ({second}))"
            f" + ({second}) * (({first}) gt ({second}))", f"unlet {result}", f"let {result} = picked"]


def held(result, signals, start, stop, hold):
    """Largest level that any of SIGNALS keeps for HOLD or longer inside
    the window. The vectors are put on the uniform grid of the transient's
    step first, in a plot of their own, and the result is copied back
    into the plot of the transient. A level must hold over HOLD less one
    grid step, so every level kept for HOLD counts, and so may one kept
    for one step less."""
    lines = [f"unlet {result}", "set measured = $curplot", f"linearize {' '.join(signals)}",
             "set uniform = $curplot", "let held_count = length(time)",
             f"let held_shift = floor(({hold}) / (time[1] - time[0]) + 0.5) - 1",
             f"let held_inside = (time ge {start}) * (time le {stop})",
             "let held_inside = held_inside[0, held_count - 1 - held_shift]",
             f"let {result} = -1e30", f"foreach signal {' '.join(signals)}",
             "  unlet held_series held_kept held_later held_level",
             "  let held_series = $signal",
             "  let held_kept = held_series[0, held_count - 1 - held_shift]",
             "  let held_offset = 1",
             "  while held_offset le held_shift",
             "    let held_later = held_series[held_offset, held_count - 1 - held_shift + held_offset]",
             "    let held_kept = held_kept * (held_kept le held_later) + held_later * (held_kept gt held_later)",
             "    let held_offset = held_offset + 1",
             "  end",
             "  let held_level = vecmax(held_kept * held_inside - 1e30 * (1 - held_inside))"]
    lines += ["  " + line for line in larger(result, result, "held_level")]
    return lines + ["end", "setplot $measured", f"let {result} = {{$uniform}}.{result}"]


def report(figure, expression, scale="1"):
    """Prints FIGURE as "name = number". When the expression fails the
    vector stays undefined and print writes nothing to the output."""
    return [f"unlet {figure}", f"let {figure} = ({expression}) * {scale}", f"print {figure}"]


def start_control(stop, step, largest):
    return [".control", "set num_threads=1", f"tran {step} {stop}n 0 {largest}", "",
            "let supply = vdd_c", "let tol = supply / 32768", "let index = vector(length(time))", ""]


# ----------------------------------------------------------------------
#  switch_track: input steps while sampling, whole block
# ----------------------------------------------------------------------
def track():
    rise, fall, level, small, stop = 400, 800, 1200, 1600, 2000
    plates = [f"B{unit}" for unit in range(TERMINATING + 1)]
    lines = banner("cdac6 switches: tracking with the whole array", "switch_track.sp",
                   "input steps during sampling")
    lines += [".option reltol=1e-5", f".param worst={WORST}", ".csparam vdd_c={vdd}", ""]
    lines += ["* Supplies and references"] + supplies() + [""]
    lines += ["* Mid-code, then sampling to the end",
              "VD5 D5 0 {vdd}"] + [f"VD{bit} D{bit} 0 0" for bit in range(5)]
    lines += [pwl("VSAMPLE_TOP", "SAMPLE_TOP", edges(0, [(5, "{vdd}")])),
              pwl("VSAMPLE", "SAMPLE", edges(0, [(10, "{vdd}")])), ""]
    lines += ["* Full-scale steps with 1 ns edges, then a 10 mV step at the input",
              "* level where the VIN gates conduct least at ss_cold",
              pwl("VIN", "VIN", edges(0, [(rise, "{vdd}"), (fall, 0), (level, "{worst*vdd}"),
                                          (small, "{worst*vdd+10m}")], edge=1)), ""]
    lines += ["* Block"] + block() + [""]
    lines += start_control(stop, "0.1n", "0.5n")
    windows = {"rise": (f"{rise}n", f"{fall - 1}n"), "fall": (f"{fall}n", f"{level - 1}n"),
               "small": (f"{small}n", f"{stop - 1}n")}
    lines += ["* Full-scale steps"]
    lines += settle("top_rise", ["TOP"], "supply / 2", *windows["rise"])
    lines += settle("plates_rise", plates, "supply", *windows["rise"])
    lines += settle("top_fall", ["TOP"], "supply / 2", *windows["fall"])
    lines += settle("plates_fall", plates, "0", *windows["fall"])
    lines += larger("track_rise", "top_rise", "plates_rise")
    lines += larger("track_fall", "top_fall", "plates_fall")
    lines += larger("track", "track_rise", "track_fall")
    lines += ["", "* Time constants of the top plate"]
    lines += tail("tau_rise", "TOP", "supply / 2", *windows["rise"])
    lines += tail("tau_fall", "TOP", "supply / 2", *windows["fall"])
    lines += tail("tau_small", "TOP", "supply / 2", *windows["small"], "0.5m", "0.05m")
    lines += ["", "* Top-plate excursions",
              f"let inside = (time ge {rise}n) * (time le {level}n)",
              "let top_peak = vecmax(v(top) * inside)",
              "let top_dip = vecmin(v(top) * inside + 10 * (1 - inside))", ""]
    lines += ["* Figures"]
    for figure, expression in (("track_ns", "track"), ("track_rise_ns", "track_rise"),
                               ("track_fall_ns", "track_fall"), ("top_rise_ns", "top_rise"),
                               ("top_fall_ns", "top_fall"), ("plates_rise_ns", "plates_rise"),
                               ("plates_fall_ns", "plates_fall"), ("tau_top_ns", "tau_small"),
                               ("tau_top_rise_ns", "tau_rise"), ("tau_top_fall_ns", "tau_fall")):
        lines += report(figure, expression, "1e9")
    lines += report("top_peak_v", "top_peak") + report("top_dip_v", "top_dip")
    lines += [".endc", ".end"]
    write("switch_track.sp", lines)


# ----------------------------------------------------------------------
#  switch_order: switch sequence in sampling and conversion, whole block
# ----------------------------------------------------------------------
def order():
    falling, rising = "xslice31", "xslice15"
    sample, release, first, second, stop = 25, 125, 200, 300, 400
    windows = {"sample": (f"{sample}n", f"{release - 10}n"), "release": (f"{release}n", f"{first - 1}n"),
               "down": (f"{first}n", f"{second - 1}n"), "up": (f"{second}n", f"{stop - 1}n")}
    lines = banner("cdac6 switches: switch sequence with the whole array", "switch_order.sp",
                   "break-before-make and step order")
    lines += [".option reltol=1e-5", ".param input=0.5", ".csparam vdd_c={vdd}", ""]
    lines += ["* Supplies and references, the input as a share of VDD"] + supplies()
    lines += ["VIN   VIN   0  {input*vdd}", ""]
    lines += ["* Mid-code, one sampling event, then two SAR steps that move",
              "* bit 5 and bit 4 in opposite directions",
              pwl("VD5", "D5", edges("{vdd}", [(first, 0), (second, "{vdd}")])),
              pwl("VD4", "D4", edges(0, [(first, "{vdd}"), (second, 0)]))]
    lines += [f"VD{bit} D{bit} 0 0" for bit in range(4)]
    lines += [pwl("VSAMPLE_TOP", "SAMPLE_TOP", edges(0, [(sample - 5, "{vdd}"), (release - 5, 0)])),
              pwl("VSAMPLE", "SAMPLE", edges(0, [(sample, "{vdd}"), (release, 0)])), ""]
    lines += ["* Block"] + block() + [""]

    # Each switch of the two watched slices and of the terminating slice:
    # name, polarity, gate, plate, source net, instance, model.
    switches = []
    for unit, plate in ((falling, "B31"), (rising, "B15")):
        switches += [(f"{unit}_refp", "p", f"{unit}.pg", plate, "VREFP", f"{unit}.xmrefp", "pfet_01v8"),
                     (f"{unit}_refn", "n", f"{unit}.ng", plate, "VREFN", f"{unit}.xmrefn", "nfet_01v8"),
                     (f"{unit}_vinp", "p", f"{unit}.tgp", plate, "VIN", f"{unit}.xmvinp", "pfet_01v8_lvt"),
                     (f"{unit}_vinn", "n", f"{unit}.tgn", plate, "VIN", f"{unit}.xmvinn", "nfet_01v8_lvt")]
    switches += [("term_vinp", "p", "xterm.vp", "B63", "VIN", "xterm.xmvinp", "pfet_01v8_lvt"),
                 ("term_vinn", "n", "xterm.vn", "B63", "VIN", "xterm.xmvinn", "nfet_01v8_lvt"),
                 ("term_subp", "p", "xterm.subp", "B63", "VSUB", "xterm.xmsubp", "pfet_01v8_lvt"),
                 ("term_subn", "n", "xterm.subn", "B63", "VSUB", "xterm.xmsubn", "nfet_01v8_lvt")]

    lines += [".control", "set num_threads=1", "", "* Thresholds at the operating point", "op"]
    for name, _, _, _, _, instance, model in switches:
        lines.append(f"let vt_{name} = abs(@m.{instance}.msky130_fd_pr__{model}[vth])")
    lines += ["", f"tran 0.01n {stop}n 0 0.2n", "",
              "let supply = vdd_c", "let half = supply / 2", "let tol = supply / 32768",
              "let index = vector(length(time))", ""]

    # A switch conducts while its gate is beyond threshold from the
    # lower (n) or higher (p) of its two terminals, so the overlap check
    # holds for whatever level the plate has at that instant.
    lines += ["* Gate drive beyond threshold"]
    for name, polarity, gate, plate, source, _, _ in switches:
        a, b = f"v({plate})", f"v({source})"
        if polarity == "n":
            lines.append(f"let drive_{name} = v({gate}) - ({a} + {b} - abs({a} - {b})) / 2 - op1.vt_{name}")
        else:
            lines.append(f"let drive_{name} = ({a} + {b} + abs({a} - {b})) / 2 - v({gate}) - op1.vt_{name}")
    lines += [""]

    def on(result, name, window):
        return first_cross(result, f"drive_{name}", "0", "rise", *windows[window])

    def off(result, name, window):
        return last_above(result, f"drive_{name}", "0", *windows[window])

    # A transmission gate conducts while either of its devices does, which
    # also holds where one device never turns on at the levels of a step.
    lines += ["* Transmission gates: the larger drive of the two devices"]
    for unit, gate in ((falling, "vin"), (rising, "vin"), ("term", "vin"), ("term", "sub")):
        lines += larger(f"drive_{unit}_{gate}", f"drive_{unit}_{gate}p", f"drive_{unit}_{gate}n")
    lines += [""]

    lines += ["* Conduction: last instant of each switch turning off, first of each turning on"]
    lines += off("s_refp_off_vt", f"{falling}_refp", "sample") + off("s_refn_off_vt", f"{rising}_refn", "sample")
    lines += on("s_gate1_on_vt", f"{falling}_vin", "sample") + on("s_gate0_on_vt", f"{rising}_vin", "sample")
    lines += off("s_sub_off_vt", "term_sub", "sample") + on("s_vin_on_vt", "term_vin", "sample")
    lines += off("r_gate1_off_vt", f"{falling}_vin", "release")
    lines += off("r_gate0_off_vt", f"{rising}_vin", "release")
    lines += on("r_refp_on_vt", f"{falling}_refp", "release") + on("r_refn_on_vt", f"{rising}_refn", "release")
    lines += off("r_vin_off_vt", "term_vin", "release") + on("r_sub_on_vt", "term_sub", "release")
    for step, down_unit, up_unit in (("a", falling, rising), ("b", rising, falling)):
        window = "down" if step == "a" else "up"
        lines += off(f"{step}_fall_refp_off_vt", f"{down_unit}_refp", window)
        lines += on(f"{step}_fall_refn_on_vt", f"{down_unit}_refn", window)
        lines += off(f"{step}_rise_refn_off_vt", f"{up_unit}_refn", window)
        lines += on(f"{step}_rise_refp_on_vt", f"{up_unit}_refp", window)

    def at_half(result, node, edge, window):
        return first_cross(f"{result}_mid", f"v({node})", "half", edge, *windows[window])

    lines += ["", "* Logic: gate voltages at half swing"]
    lines += at_half("s_refp_off", f"{falling}.pg", "rise", "sample")
    lines += at_half("s_refn_off", f"{rising}.ng", "fall", "sample")
    lines += at_half("s_gate1_on", f"{falling}.tgp", "fall", "sample")
    lines += at_half("s_gate0_on", f"{rising}.tgp", "fall", "sample")
    lines += at_half("s_sub_off", "xterm.subp", "rise", "sample")
    lines += at_half("s_vin_on", "xterm.vn", "rise", "sample")
    lines += at_half("r_gate1_off", f"{falling}.tgn", "fall", "release")
    lines += at_half("r_gate0_off", f"{rising}.tgn", "fall", "release")
    lines += at_half("r_refp_on", f"{falling}.pg", "fall", "release")
    lines += at_half("r_refn_on", f"{rising}.ng", "rise", "release")
    lines += at_half("r_vin_off", "xterm.vp", "rise", "release")
    lines += at_half("r_sub_on", "xterm.subn", "rise", "release")
    for step, down_unit, up_unit in (("a", falling, rising), ("b", rising, falling)):
        window = "down" if step == "a" else "up"
        lines += at_half(f"{step}_fall_refp_off", f"{down_unit}.pg", "rise", window)
        lines += at_half(f"{step}_fall_refn_on", f"{down_unit}.ng", "rise", window)
        lines += at_half(f"{step}_rise_refn_off", f"{up_unit}.ng", "fall", window)
        lines += at_half(f"{step}_rise_refp_on", f"{up_unit}.pg", "fall", window)

    lines += ["", "* Top-switch gate, pedestal and conversion steps"]
    lines += first_cross("top_gate_on", "v(xtop.g)", "half", "rise", f"{sample - 5}n", windows["sample"][1])
    lines += first_cross("top_gate_off", "v(xtop.g)", "half", "fall", f"{release - 5}n", windows["release"][1])
    lines += first_cross("top_gate_high", "v(xtop.g)", "0.9 * supply", "fall", f"{release - 5}n",
                         windows["release"][1])
    lines += first_cross("top_gate_low", "v(xtop.g)", "0.1 * supply", "fall", f"{release - 5}n",
                         windows["release"][1])
    lines += value_at("top_held", "v(top)", f"{release - 6}n") + value_at("top_open", "v(top)", f"{release - 1}n")
    lines += value_at("top_down", "v(top)", windows["down"][1]) + value_at("top_up", "v(top)", windows["up"][1])
    lines += tail("tau_refn", "B31", "0", *windows["down"])
    lines += tail("tau_refp", "B15", "supply", *windows["down"])
    lines += tail("tau_step", "TOP", "top_down", *windows["down"])
    lines += settle("step_down", ["TOP"], "top_down", *windows["down"])
    lines += settle("step_up", ["TOP"], "top_up", *windows["up"])
    lines += larger("step", "step_down", "step_up")
    lines += [f"let inside = (time ge {first}n) * (time le {windows['up'][1]})",
              "let top_low = vecmin(v(top) * inside + 10 * (1 - inside))",
              "let top_high = vecmax(v(top) * inside - 10 * (1 - inside))",
              "let plate_low = vecmin(v(B15) * inside + 10 * (1 - inside))",
              "let plate_low_2 = vecmin(v(B31) * inside + 10 * (1 - inside))"]
    lines += smaller("plate_low", "plate_low", "plate_low_2")
    lines += value_at("top_before", "v(top)", f"{first - 1}n")
    lines += [f"let inside = (time ge {first}n) * (time le {windows['down'][1]})",
              "let rise_low = vecmin(v(B15) * inside + 10 * (1 - inside))",
              "let held_low = vecmin(v(B0) * inside + 10 * (1 - inside))"]
    lines += [""]

    # Terminal differences of the VREFP switch and the VIN PMOS in the
    # falling, rising and held units (B0 stays on VREFN throughout).
    lines += ["* Terminal differences over the 32-down, 16-up step"]
    stressed = {"refp": [], "vinp": []}
    for unit, plate in ((falling, "B31"), (rising, "B15"), ("xslice0", "B0")):
        for device, gate, source in (("refp", f"{unit}.pg", "VREFP"), ("vinp", f"{unit}.tgp", "VIN")):
            for pair, first_node, second_node in (("gs", gate, source), ("gd", gate, plate), ("ds", plate, source)):
                name = f"stress_{unit}_{device}_{pair}"
                lines.append(f"let {name} = abs(v({first_node}) - v({second_node}))")
                stressed[device].append(name)
    lines += [""]

    # Each margin is the later event less the earlier one of the intended
    # order, so every margin is positive when the order holds. A slice is
    # make-before-break at both ends of sampling, and the margin is the
    # overlap of the reference device and the VIN gate. The terminating
    # slice opens its VSUB gate first as sampling starts.
    margins = [("sample_refp", "s_refp_off", "s_gate1_on"), ("sample_refn", "s_refn_off", "s_gate0_on"),
               ("sample_term", "s_vin_on", "s_sub_off"),
               ("release_refp", "r_gate1_off", "r_refp_on"), ("release_refn", "r_gate0_off", "r_refn_on"),
               ("release_term", "r_vin_off", "r_sub_on"),
               ("down_break", "a_fall_refn_on", "a_fall_refp_off"),
               ("up_break", "a_rise_refp_on", "a_rise_refn_off"),
               ("down_first", "a_rise_refp_on", "a_fall_refn_on"),
               ("rise_hold", "a_rise_refn_off", "a_fall_refn_on"),
               ("down_break_2", "b_fall_refn_on", "b_fall_refp_off"),
               ("up_break_2", "b_rise_refp_on", "b_rise_refn_off"),
               ("down_first_2", "b_rise_refp_on", "b_fall_refn_on"),
               ("rise_hold_2", "b_rise_refn_off", "b_fall_refn_on")]
    lines += ["* Figures"]
    for suffix, tag in (("", "mid"), ("_vt", "vt")):
        for position, (name, later, earlier) in enumerate(margins):
            lines += ["unlet margin", f"let margin = {later}_{tag} - {earlier}_{tag}"]
            lines += report(f"{name}{suffix}_ps", "margin", "1e12")
            lines += ["unlet least", "let least = margin"] if position == 0 else smaller("least", "least", "margin")
        lines += report(f"least{suffix}_margin_ps", "least", "1e12")
    lines += report("down_delay_ns", f"a_fall_refn_on_mid - {first}n", "1e9")
    lines += report("up_delay_ns", f"a_rise_refp_on_mid - {first}n", "1e9")
    lines += report("top_gate_on_ns", f"top_gate_on - {sample - 5}n", "1e9")
    lines += report("top_gate_off_ns", f"top_gate_off - {release - 5}n", "1e9")
    lines += report("top_gate_fall_ns", "top_gate_low - top_gate_high", "1e9")
    lines += report("pedestal_mv", "top_open - top_held", "1e3")
    lines += report("tau_refn_ns", "tau_refn", "1e9") + report("tau_refp_ns", "tau_refp", "1e9")
    lines += report("tau_step_ns", "tau_step", "1e9") + report("step_settle_ns", "step", "1e9")
    lines += report("top_low_v", "top_low") + report("top_high_v", "top_high") + report("plate_low_v", "plate_low")
    lines += report("code_return_uv", "top_up - top_before", "1e6")
    lines += report("rise_plate_low_v", "rise_low") + report("held_plate_low_v", "held_low")
    for device, names in stressed.items():
        lines += ["unlet peak", "let peak = 0"]
        for name in names:
            lines += larger("peak", "peak", f"vecmax({name} * inside)")
        lines += report(f"{device}_stress_v", "peak")
    lines += ["", "* Terminal differences held for 100 ps"]
    for device, names in stressed.items():
        lines += held(f"{device}_kept", names, f"{first}n", windows["down"][1], "100p")
        lines += report(f"{device}_stress_held_v", f"{device}_kept")
    lines += [".endc", ".end"]
    write("switch_order.sp", lines)


# ----------------------------------------------------------------------
#  switch_unit: one plate through each of its switches
# ----------------------------------------------------------------------
def unit():
    sample, step, release, low, up, down, high, stop = 5, 100, 200, 250, 300, 400, 450, 500
    grounded = " ".join("0" for _ in range(TERMINATING - 1))
    lines = banner("cdac6 switches: one plate with the top plate held", "switch_unit.sp",
                   "plate time constants of each switch")
    lines += [".option reltol=1e-5", f".param worst={WORST}", ".csparam vdd_c={vdd}",
              ".csparam level_c={worst*vdd+10m}", ""]
    lines += ["* Supplies and references"] + supplies() + [""]
    lines += ["* The top plate is held at VCM, so each plate sees its own unit",
              f"Xarray VCM 0 B63 {grounded} B0 cdac6_array",
              "Xslice0 B0 VIN VREFP VREFN D SAMPLE VDD 0 cdac6_slice",
              "Xterm B63 VIN VSUB SAMPLE VDD 0 cdac6_slice_term", ""]
    lines += ["* 10 mV input step while sampling, then VREFN, VREFP and VREFN. The",
              "* input is moved to the far rail before each reference is read, so",
              "* that the open VIN gate leaks its most into the plate.",
              pwl("VIN", "VIN", edges("{worst*vdd}", [(step, "{worst*vdd+10m}"), (low, 0), (high, "{vdd}")],
                                      edge=1)),
              pwl("VSAMPLE", "SAMPLE", edges(0, [(sample, "{vdd}"), (release, 0)])),
              pwl("VD", "D", edges(0, [(up, "{vdd}"), (down, 0)])), ""]
    lines += start_control(stop, "0.01n", "0.2n") + ["let level = level_c", ""]
    windows = {"step": (f"{step}n", f"{release - 1}n"), "release": (f"{release}n", f"{low - 1}n"),
               "up": (f"{up}n", f"{down - 1}n"), "down": (f"{down}n", f"{high - 1}n")}
    lines += ["* Time constants"]
    lines += tail("tau_vin", "B0", "level", *windows["step"], "0.5m", "0.05m")
    lines += tail("tau_vin_term", "B63", "level", *windows["step"], "0.5m", "0.05m")
    lines += tail("tau_sub", "B63", "0", *windows["release"])
    lines += tail("tau_refp", "B0", "supply", *windows["up"])
    lines += tail("tau_refn", "B0", "0", *windows["down"])
    lines += ["", "* Settling"]
    lines += settle("settle_vin", ["B0", "B63"], "level", *windows["step"])
    lines += settle("settle_refp", ["B0"], "supply", *windows["up"])
    lines += settle("settle_refn", ["B0"], "0", *windows["down"])
    lines += ["", "* Plate errors left by the leakage of the open gates"]
    lines += value_at("plate_refp", "v(B0)", f"{down - 1}n") + value_at("plate_refn", "v(B0)", f"{stop - 1}n")
    lines += value_at("plate_sub", "v(B63)", f"{stop - 1}n")
    lines += ["", "* Figures"]
    for figure, expression in (("tau_vin_ns", "tau_vin"), ("tau_vin_term_ns", "tau_vin_term"),
                               ("tau_sub_ns", "tau_sub"), ("tau_refp_ns", "tau_refp"),
                               ("tau_refn_ns", "tau_refn"), ("settle_vin_ns", "settle_vin"),
                               ("settle_refp_ns", "settle_refp"), ("settle_refn_ns", "settle_refn")):
        lines += report(figure, expression, "1e9")
    lines += report("error_refp_uv", "plate_refp - supply", "1e6")
    lines += report("error_refn_uv", "plate_refn", "1e6")
    lines += report("error_sub_uv", "plate_sub", "1e6")
    lines += [".endc", ".end"]
    write("switch_unit.sp", lines)


# ----------------------------------------------------------------------
#  switch_ron: on-resistances, hand value of the top switch
# ----------------------------------------------------------------------
def ron():
    grounded = " ".join("0" for _ in range(TERMINATING + 1))
    device = "@m.xtops.xmsw.msky130_fd_pr__nfet_01v8"
    lines = banner("cdac6 switches: on-resistance", "switch_ron.sp", "on-resistance of every switch")
    lines += [".option reltol=1e-6", f".param worst={WORST}", ".csparam vdd_c={vdd}", ""]
    lines += ["* Supplies and references"] + supplies()
    lines += ["VIN   VIN   0  {worst*vdd}", "VMID  VMID  0  {vdd/2}", ""]
    lines += ["* Top switch at VCM, 1 mV either side, and a copy in saturation. The",
              "* gate is bootstrapped, so the switches are closed in a transient.",
              pwl("VSAMPLE_TOP", "SAMPLE_TOP", edges(0, [(5, "{vdd}")])),
              "XtopA TOPA VCM SAMPLE_TOP VDD 0 cdac6_topswitch", "VTOPA TOPA VCM 1m",
              "XtopB TOPB VCM SAMPLE_TOP VDD 0 cdac6_topswitch", "VTOPB TOPB VCM -1m",
              "XtopS TOPS VCM SAMPLE_TOP VDD 0 cdac6_topswitch", "VTOPS TOPS 0 {vdd}", ""]
    lines += ["* VIN gates of both slices, VSUB gate, reference switches",
              "Xvin BVIN VIN VREFP VREFN 0 VDD VDD 0 cdac6_slice", "VBVIN BVIN VIN 1m",
              "Xterm BTERM VIN VSUB VDD VDD 0 cdac6_slice_term", "VBTERM BTERM VIN 1m",
              "Xsub BSUB VMID VIN 0 VDD 0 cdac6_slice_term", "VBSUB BSUB VIN 1m",
              "Xrefp BREFP VMID VREFP VREFN VDD 0 VDD 0 cdac6_slice", "VBREFP BREFP VREFP -1m",
              "Xrefn BREFN VMID VREFP VREFN 0 0 VDD 0 cdac6_slice", "VBREFN BREFN VREFN 1m", ""]
    lines += ["* Array capacitance at this corner",
              f"Xarray TOPC 0 {grounded} cdac6_array", "VTOPC TOPC 0 0 ac 1", ""]
    lines += [".control", "set num_threads=1", "let supply = vdd_c", ""]
    lines += ["* Top switch at the end of a 100 ns transient, two-point and square",
              "* law. With the square law the saturation gm of the copy is beta",
              "* times the overdrive, so its inverse is the on-resistance at zero",
              "* drain voltage.",
              "tran 0.01n 100n 0 0.2n",
              "let last = length(time) - 1",
              "let r_top = 2m / (i(vtopb)[last] - i(vtopa)[last])",
              "let gate = v(xtops.g)[last]",
              f"let vth = {device}[vth]",
              f"let id = {device}[id]",
              f"let gm = {device}[gm]",
              "let r_hand = 1 / gm",
              "let r_hand_id = (gate - supply / 2 - vth) / (2 * id)", "",
              "* Slice switches at the operating point",
              "op",
              "let r_refp = 1m / abs(i(vbrefp))",
              "let r_refn = 1m / abs(i(vbrefn))",
              "let r_vin_worst = 1m / abs(i(vbvin))", ""]
    lines += ["* Gates across the input range",
              "dc VIN 0 $&supply 2m",
              "let r_vin = 1m / abs(i(vbvin))",
              "let r_term = 1m / abs(i(vbterm))",
              "let r_sub = 1m / abs(i(vbsub))",
              "let r_vin_max = vecmax(r_vin)",
              "let at_vin_max = vecmax(v(vin) * (r_vin ge r_vin_max))",
              "let r_term_max = vecmax(r_term)",
              "let r_sub_max = vecmax(r_sub)",
              "let at_sub_max = vecmax(v(vin) * (r_sub ge r_sub_max))", ""]
    lines += ["* Array and single-pole estimates",
              "ac lin 1 1meg 1meg",
              "let c_array = abs(imag(i(vtopc))) / (2 * pi * 1meg)",
              "let tau_hand = (tran1.r_top + op1.r_vin_worst / 64) * c_array",
              "let tau_plate_hand = dc1.r_vin_max * c_array / 64", ""]
    lines += ["* Figures"]
    for figure, expression, scale in (("r_top_ohm", "tran1.r_top", "1"), ("r_top_hand_ohm", "tran1.r_hand", "1"),
                                      ("hand_ratio", "tran1.r_hand / tran1.r_top", "1"),
                                      ("r_top_hand_id_ohm", "tran1.r_hand_id", "1"),
                                      ("top_gate_v", "tran1.gate", "1"),
                                      ("top_vth_v", "tran1.vth", "1"), ("top_id_sat_ua", "tran1.id", "1e6"),
                                      ("r_vin_worst_ohm", "op1.r_vin_worst", "1"),
                                      ("r_vin_max_ohm", "dc1.r_vin_max", "1"),
                                      ("r_vin_max_at_v", "dc1.at_vin_max", "1"),
                                      ("r_term_max_ohm", "dc1.r_term_max", "1"),
                                      ("r_sub_max_ohm", "dc1.r_sub_max", "1"),
                                      ("r_sub_max_at_v", "dc1.at_sub_max", "1"),
                                      ("r_refp_ohm", "op1.r_refp", "1"), ("r_refn_ohm", "op1.r_refn", "1"),
                                      ("c_array_pf", "c_array", "1e12"),
                                      ("tau_top_hand_ns", "tau_hand", "1e9"),
                                      ("tau_plate_hand_ns", "tau_plate_hand", "1e9")):
        lines += report(figure, expression, scale)
    lines += [".endc", ".end"]
    write("switch_ron.sp", lines)


# ----------------------------------------------------------------------
#  switch_leak: top-plate leakage in hold, whole block
# ----------------------------------------------------------------------
def leak():
    lines = banner("cdac6 switches: top-plate leakage in hold", "switch_leak.sp",
                   "hold leakage of the top plate")
    lines += [".option reltol=1e-6 abstol=1e-16", ".csparam vdd_c={vdd}", ""]
    lines += ["* Supplies and references"] + supplies() + ["VIN   VIN   0  {vdd/2}", ""]
    lines += ["* Hold at mid-code with the top plate forced, so the source",
              "* current is the leakage that would discharge it",
              "VTOP TOP 0 {vdd/2} ac 1",
              "VSAMPLE_TOP SAMPLE_TOP 0 0", "VSAMPLE SAMPLE 0 0",
              "VD5 D5 0 {vdd}"] + [f"VD{bit} D{bit} 0 0" for bit in range(5)] + [""]
    lines += ["* Block"] + block() + [""]
    grounded = " ".join("0" for _ in range(TERMINATING + 1))
    lines += ["* Second method: a released top switch on its own array copy, whose",
              "* top plate droops freely from VCM",
              f"Xfloat FLOAT 0 {grounded} cdac6_array",
              "Xrelease FLOAT VCM SAMPLE_COPY VDD 0 cdac6_topswitch",
              pwl("VSAMPLE_COPY", "SAMPLE_COPY", edges("{vdd}", [(10, 0)])), ""]
    lines += [".control", "set num_threads=1", "let supply = vdd_c", "let hold_time = 1u", ""]
    lines += ["* Top-plate capacitance",
              "ac lin 1 1meg 1meg",
              "let c_top = abs(imag(i(vtop))) / (2 * pi * 1meg)", ""]
    lines += ["* Leakage at VCM - VDD/4, VCM and VCM + VDD/4",
              "let low = supply / 4",
              "let high = 3 * supply / 4",
              "let step = supply / 4",
              "dc VTOP $&low $&high $&step",
              "let leak = -i(vtop)",
              "let droop = leak * hold_time / ac1.c_top", ""]
    lines += ["* Free droop over 1 us. The release edge does not converge with the",
              "* current tolerance of the operating points, so it is relaxed here.",
              "option abstol=1e-12",
              "tran 1n 1200n 0 2n",
              "let index = vector(length(time))"]
    lines += value_at("free_start", "v(float)", "100n") + value_at("free_end", "v(float)", "1100n")
    lines += ["", "* Figures"]
    lines += report("c_top_pf", "ac1.c_top", "1e12")
    lines += report("droop_free_uv", "free_start - free_end", "1e6")
    lines += report("droop_free_hand_uv", "dc1.leak[1] * hold_time / ac1.c_top", "1e6")
    for index, name in enumerate(("low", "mid", "high")):
        lines += report(f"leak_{name}_pa", f"dc1.leak[{index}]", "1e12")
        lines += report(f"droop_{name}_uv", f"dc1.droop[{index}]", "1e6")
    lines += [".endc", ".end"]
    write("switch_leak.sp", lines)


# ----------------------------------------------------------------------
#  parasitic: top-plate parasitic share, extracted block
# ----------------------------------------------------------------------
def symbol_ports(path):
    """Pin names of an xschem symbol in pin order, buses expanded."""
    ports = []
    for line in path.read_text().splitlines():
        pin = re.match(r"B 5 .*\{name=([^\s}]+)", line)
        if not pin:
            continue
        bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", pin[1])
        if bus:
            first, last = int(bus[2]), int(bus[3])
            step = -1 if first > last else 1
            ports += [f"{bus[1]}[{index}]" for index in range(first, last + step, step)]
        else:
            ports.append(pin[1])
    if not ports:
        raise SystemExit(f"{path}: no pins")
    return ports


def instance(name, cell, ports, connect):
    """Instance line that binds every port of CELL by name."""
    nodes = []
    for port in ports:
        node = connect(port)
        if node is None:
            raise SystemExit(f"{cell}: port {port} is not connected")
        nodes.append(node)
    return f"{name} {' '.join(nodes)} {cell}"


def parasitic():
    step, settled, stop = 5, 12, 13
    named = {"TOP": "TOP", "VIN": "VIN", "VCM": "VCM", "VREFP": "VREFP", "VREFN": "VREFN", "VSUB": "VREFP",
             "SAMPLE_TOP": "SAMPLE_TOP", "SAMPLE": "SAMPLE", "VDD": "VDD", "VSS": "0"}

    def connect(port):
        return "VDD" if re.fullmatch(r"D\[\d+\]", port) else named.get(port)

    lines = banner("cdac6 top plate: parasitic share of the array", "parasitic.sp",
                   "plate step over TOP step")
    lines += [".option reltol=1e-6", ".csparam vdd_c={vdd}", ""]
    lines += ["* Supplies and references. VSUB is tied to VREFP, so the terminating",
              "* unit moves with the others.",
              "VDD   VDD   0  {vdd}",
              pwl("VREFP", "VREFP", edges("{vdd}", [(step, "{vdd+10m}")], edge=1)),
              "VREFN VREFN 0  0",
              "VCM   VCM   0  {vdd/2}",
              "VIN   VIN   0  {vdd/2}", ""]
    lines += ["* Hold with every D high, so each plate follows VREFP. The top switch",
              "* is open and TOP floats from VCM.",
              "VSAMPLE_TOP SAMPLE_TOP 0 0",
              "VSAMPLE     SAMPLE     0 0",
              ".ic v(TOP)={vdd/2}", ""]
    lines += ["* Block, ports in the order of xschem/cdac6.sym",
              instance("Xdut", "cdac6", symbol_ports(SYMBOL), connect), ""]
    lines += start_control(stop, "0.01n", "0.2n")
    lines += value_at("top_before", "v(top)", f"{step - 1}n") + value_at("top_after", "v(top)", f"{settled}n")
    lines += value_at("plate_before", "v(vrefp)", f"{step - 1}n") + value_at("plate_after", "v(vrefp)", f"{settled}n")
    lines += ["", "* A top plate that moves by less than 1 % of the plates is not",
              "* coupled to them, and its ratio would be noise.",
              "unlet top_step plate_step", "let plate_step = plate_after - plate_before",
              "if top_after - top_before gt plate_step / 100",
              "  let top_step = top_after - top_before",
              "end"]
    lines += ["", "* Figures"]
    lines += report("top_step_mv", "top_step", "1e3")
    lines += report("top_ratio_pct", "plate_step / top_step - 1", "100")
    lines += [".endc", ".end"]
    write("parasitic.sp", lines)


if __name__ == "__main__":
    import sys

    if len(sys.argv) > 1:
        OUT = Path(sys.argv[1])
    track()
    order()
    unit()
    ron()
    leak()
    parasitic()
