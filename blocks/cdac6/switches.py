# ----------------------------------------------------------------------
#  switches.py        cdac6 slices and top switch layouts
# ----------------------------------------------------------------------
from miltile import logic, switchcell
from miltile.mos import Strip
from miltile.tech import MiltileError

# ----------------------------------------------------------------------
#  Device sizes (W per finger, L, fingers), as in the schematics
# ----------------------------------------------------------------------
LOGIC        = logic.Sizes(n_w=0.42, p_w=0.84, l=0.15, region=0.9)
NAND3_NGB    = logic.Sizes(n_w=0.84, p_w=0.84, l=0.15, region=0.9)

# The NMOS stack of HOLDB is topped by a device with its gate on VDD. The
# inputs fall in either order after sampling, and a node left floating
# between two off devices is kicked below ground; the cascode keeps such a
# node from standing a full VDD below the output.
HOLD_STACK   = logic.Sizes(n_w=0.42, p_w=0.84, l=0.15, region=0.9, cascode=True)

# DBL falls through two NMOS of 1.35 um in series and rises through a short
# PMOS. A rising D therefore turns the unit's NMOS off only after the
# falling units' NMOS have turned on, while a falling D reaches NG as fast
# as before. The upper device has its gate on VDD, so the gate charge of
# the long D device no longer kicks DBL above VDD when D rises.
D_LATE       = logic.Sizes(n_w=0.42, p_w=0.84, l=0.15, region=0.9, n_l=1.35, cascode=True)
TG_N         = ("nfet_01v8_lvt", 1.0, 0.5,  1)
TG_P         = ("pfet_01v8_lvt", 2.0, 0.75, 1)
REF_P        = ("pfet_01v8",     2.0, 0.25, 2)
REF_N        = ("nfet_01v8",     1.0, 0.15, 1)
REGION       = 0.9

# The VSUB gate is of lvt devices, because regular-Vt ones both stop
# conducting near mid-supply at 1.62 V and -40 C. The PMOS is 3 um long
# to keep its off current at ff and 125 C small against the VIN gate
# while the plate tracks VIN.
SUB_P        = ("pfet_01v8_lvt", 2.0, 3.0,  1)
SUB_N        = ("nfet_01v8_lvt", 2.0, 0.5,  1)

# Regions of MSW and MT on TOP. The channel router lifts every pin straight
# up on met2, so a region's stub must clear the via pads of the gate
# contacts beside it. That holds from 0.59 um, where the contact rules
# alone would allow 0.32 um.
TOP_REGION   = 0.59

# ----------------------------------------------------------------------
#  Top switch devices (W per finger, L, fingers), as in cdac6_topswitch.sch
# ----------------------------------------------------------------------
TOP = {
    "MSW":   ("nfet_01v8",     2.0,  0.25, 2),
    "MI1_P": ("pfet_01v8",     0.84, 0.15, 1),
    "MI1_N": ("nfet_01v8",     0.42, 0.15, 1),
    "MCN":   ("nfet_01v8",     1.0,  0.15, 1),
    "MN4":   ("nfet_01v8",     0.42, 0.5,  1),
    "MT":    ("nfet_01v8",     2.0,  0.25, 1),
    "MR":    ("nfet_01v8_lvt", 2.0,  0.5,  2),
    "MPR":   ("pfet_01v8",     0.42, 1.0,  1),
    "MXR":   ("nfet_01v8",     1.0,  0.15, 1),
    "MF":    ("nfet_01v8",     1.0,  0.15, 1),
    "MXT":   ("nfet_01v8",     1.0,  0.15, 1),
    "ME":    ("nfet_01v8",     1.0,  0.15, 1),
    "MCT":   ("nfet_01v8",     2.0,  1.0,  1),
    "MCB":   ("nfet_01v8",     3.0,  2.0,  4),
    "MP1":   ("pfet_01v8",     1.0,  0.15, 1),
    "MP2":   ("pfet_01v8",     2.0,  0.15, 1),
    "MP4":   ("pfet_01v8",     1.0,  0.15, 1),
    "MP4B":  ("pfet_01v8",     1.0,  0.15, 1),
    "MN5":   ("nfet_01v8_lvt", 1.0,  0.15, 1),
    "MN2":   ("nfet_01v8",     1.0,  0.15, 1),
    "MN3":   ("nfet_01v8",     1.0,  0.15, 1),
}


def switch(size, gate, first, second, region=REGION):
    """A device as a strip, fingers alternating between two nets.

    region None draws every region at the contact rules' least width.
    """
    kind, w, l, fingers = size
    regions = [first if i % 2 == 0 else second for i in range(fingers + 1)]
    return Strip(kind, w, l, [gate] * fingers, regions, region)


def chain(sizes, gates, regions, region=REGION):
    """Devices of one kind and size on one strip; a None region is bare."""
    shapes = {size[:3] for size in sizes}
    if len(shapes) != 1:
        raise MiltileError(f"a chain holds devices of one kind, W and L, got {sorted(shapes)}")
    if sum(size[3] for size in sizes) != len(gates):
        raise MiltileError(f"{len(sizes)} devices of {sum(size[3] for size in sizes)} fingers "
                           f"on a strip of {len(gates)} gates")
    kind, w, l = shapes.pop()
    return Strip(kind, w, l, list(gates), list(regions), region)


def columns(gates):
    """P and N strips of each gate; a gate may carry its own sizes."""
    return [logic.gate(function, inputs, output, *(sizes or [LOGIC])) for function, inputs, output, *sizes in gates]


# ----------------------------------------------------------------------
#  Cells
# ----------------------------------------------------------------------
# The VIN gate closes on SAMPLE alone, and REN keeps the reference device
# on until the gate is closed, so no plate floats as sampling starts. HOLD
# keeps the gate closed after sampling until a reference device is on.
# REN sits at the foot of the PG and NGB stacks, so that its fall as
# sampling starts kicks only the node next to VSS below ground.
SLICE_GATES = [
    ("nand", ["SAMPLE", "TGN"],        "REN"),
    ("nand", ["D"],                    "DBL",  D_LATE),
    ("nand", ["REN", "D", "NGBD"],     "PG"),
    ("nand", ["REN", "DBL", "PG"],     "NGB",  NAND3_NGB),
    ("nand", ["TGN", "PG", "NGBD"],    "HOLDB", HOLD_STACK),
    ("inv",  ["NGB2"],                 "NGBD"),
    ("inv",  ["NGB"],                  "NG"),
    ("inv",  ["TGP"],                  "TGN"),
    ("inv",  ["NG"],                   "NGB1"),
    ("inv",  ["NGB1"],                 "NGB2"),
    ("inv",  ["HOLDB"],                "HOLD"),
    ("nor",  ["SAMPLE", "HOLD"],       "TGP"),
]

TERM_GATES = [
    ("inv", ["SAMPLE"],       "SUBN"),
    ("nor", ["SUBN", "Y"],    "VN"),
    ("inv", ["VN"],           "VP"),
    ("nor", ["SAMPLE", "VN"], "Y"),
    ("inv", ["SUBN"],         "SUBP"),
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
              (switch(SUB_P, "SUBP", "VSUB", "B"), switch(SUB_N, "SUBN", "VSUB", "B"))]
    ports = ["B", "VIN", "VSUB", "SAMPLE"]
    return switchcell.build(canvas, "cdac6_slice_term", pairs, ports, order=ports)


def topswitch_columns():
    # MSW's TOP region is the shared inner one, as narrow as the router
    # allows, to keep the drain junction on the held top plate small. MT
    # also touches TOP, so its strip is drawn at the same region width.
    # This column order needs the fewest channel tracks, which keeps the
    # cell's rings within the height of the slice beside it.
    return [
        (None,
         switch(TOP["MR"], "VX", "VCM", "VX")),
        (switch(TOP["MI1_P"], "SAMPLE_TOP", "VDD", "SB"),
         switch(TOP["MI1_N"], "SAMPLE_TOP", "VSS", "SB")),
        (switch(TOP["MPR"], "SB", "VDD", "VX"),
         chain([TOP["MXR"], TOP["MF"]], ["SB", "SAMPLE_TOP"], ["VSS", "VX", "SAMPLE_TOP"])),
        (chain([TOP["MP4"], TOP["MP4B"]], ["SAMPLE_TOP", "VSS"], ["VDD", None, "H"]),
         None),
        (None,
         switch(TOP["MSW"], "G", "VCM", "TOP", region=TOP_REGION)),
        (switch(TOP["MP2"], "H", "CP", "G"),
         switch(TOP["MN4"], "G", "VCM", "CN"),
         "CP"),
        (switch(TOP["MP1"], "G", "VDD", "CP"),
         switch(TOP["MCB"], "CP", "CN", "CN"),
         "CP"),
        (None,
         switch(TOP["MN5"], "VX", "CN", "H")),
        (None,
         chain([TOP["MCN"], TOP["MN3"], TOP["MN2"]], ["SB", "H", "VDD"], ["VSS", "CN", None, "G"])),
        (None,
         chain([TOP["MXT"], TOP["ME"]], ["H", "G"], ["CN", "VT", "VX"])),
        (None,
         switch(TOP["MCT"], "VT", "VSS", "VSS")),
        (None,
         switch(TOP["MT"], "VT", "CN", "TOP", region=TOP_REGION)),
    ]


def draw_topswitch(canvas):
    ports = ["TOP", "VCM", "SAMPLE_TOP"]
    return switchcell.build(canvas, "cdac6_topswitch", topswitch_columns(), ports, order=ports)
