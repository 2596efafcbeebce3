# ----------------------------------------------------------------------
#  switches.py        cdac6 slices and top switch layouts
# ----------------------------------------------------------------------
from miltile import logic, switchcell
from miltile.mos import Strip

# ----------------------------------------------------------------------
#  Device sizes (W per finger, L, fingers), as in the schematics
# ----------------------------------------------------------------------
LOGIC        = logic.Sizes(n_w=0.42, p_w=0.84, l=0.15, region=0.9)
NOR3_NG      = logic.Sizes(n_w=0.42, p_w=1.68, l=0.15, region=0.9)
TG_N         = ("nfet_01v8_lvt", 1.0, 0.5,  1)
TG_P         = ("pfet_01v8_lvt", 2.0, 0.75, 1)
REF_P        = ("pfet_01v8",     2.0, 0.18, 1)
REF_N        = ("nfet_01v8",     1.0, 0.15, 1)
TOP_N        = ("nfet_01v8_lvt", 2.0, 0.5,  16)
DRIVER       = logic.Sizes(n_w=1.0,  p_w=2.0,  l=0.15, region=0.9, fingers=2)
REGION       = 0.9


def switch(size, gate, first, second):
    """A device as a strip, fingers alternating between two nets."""
    kind, w, l, fingers = size
    regions = [first if i % 2 == 0 else second for i in range(fingers + 1)]
    return Strip(kind, w, l, [gate] * fingers, regions, REGION)


def columns(gates):
    """P and N strips of each gate; a gate may carry its own sizes."""
    return [logic.gate(function, inputs, output, *(sizes or [LOGIC])) for function, inputs, output, *sizes in gates]


# ----------------------------------------------------------------------
#  Cells
# ----------------------------------------------------------------------
SLICE_GATES = [
    ("nor",  ["SAMPLE", "TGN"],        "EN"),
    ("inv",  ["EN"],                   "ENB"),
    ("nand", ["D", "EN", "NGBD"],      "PG"),
    ("nor",  ["D", "ENB", "PGB"],      "NG", NOR3_NG),
    ("inv",  ["PG"],                   "PGB"),
    ("inv",  ["NG"],                   "NGB1"),
    ("inv",  ["NGB1"],                 "NGB2"),
    ("inv",  ["NGB2"],                 "NGBD"),
    ("nand", ["SAMPLE", "PG", "NGBD"], "TGP"),
    ("inv",  ["TGP"],                  "TGN"),
]

TERM_GATES = [
    ("inv", ["SAMPLE"],      "SB"),
    ("nor", ["SB", "SUBN"],  "VN"),
    ("inv", ["VN"],          "VP"),
    ("nor", ["SAMPLE", "VN"], "SUBN"),
    ("inv", ["SUBN"],        "SUBP"),
]

TOP_GATES = [
    ("inv", ["SAMPLE_TOP"], "GB", LOGIC),
    ("inv", ["GB"],         "G",  DRIVER),
]


def draw_slice(canvas):
    pairs = columns(SLICE_GATES)
    pairs += [(switch(TG_P, "TGP", "VIN", "B"), switch(TG_N, "TGN", "VIN", "B")),
              (switch(REF_P, "PG", "VREFP", "B"), switch(REF_N, "NG", "VREFN", "B"))]
    ports = ["B", "VIN", "VREFP", "VREFN", "D", "SAMPLE"]
    return switchcell.build(canvas, "cdac6_slice", pairs, ports, order=ports)


def draw_slice_term(canvas):
    pairs = columns(TERM_GATES)
    pairs += [(switch(TG_P, "VP", "VIN", "B"), switch(TG_N, "VN", "VIN", "B")),
              (switch(TG_P, "SUBP", "VSUB", "B"), switch(TG_N, "SUBN", "VSUB", "B"))]
    ports = ["B", "VIN", "VSUB", "SAMPLE"]
    return switchcell.build(canvas, "cdac6_slice_term", pairs, ports, order=ports)


def draw_topswitch(canvas):
    pairs = columns(TOP_GATES) + [(None, switch(TOP_N, "G", "VCM", "TOP"))]
    ports = ["TOP", "VCM", "SAMPLE_TOP"]
    return switchcell.build(canvas, "cdac6_topswitch", pairs, ports, order=ports)
