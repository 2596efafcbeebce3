# ----------------------------------------------------------------------
#  logic.py           static CMOS gates as pairs of strips
# ----------------------------------------------------------------------
from dataclasses import dataclass

from .mos import Strip
from .tech import MiltileError

N_KIND = "nfet_01v8"
P_KIND = "pfet_01v8"


@dataclass(frozen=True)
class Sizes:
    """Widths and lengths of a gate's devices; n_l or p_l overrides l on one side.

    cascode tops the NMOS stack of a NAND with a device whose gate is on VDD.
    """

    n_w: float = 0.42
    p_w: float = 0.84
    l: float = 0.15
    region: float = 0.8
    fingers: int = 1
    n_l: float = None
    p_l: float = None
    cascode: bool = False

    @property
    def n_length(self):
        return self.l if self.n_l is None else self.n_l

    @property
    def p_length(self):
        return self.l if self.p_l is None else self.p_l


def _series(gates, top, bottom):
    """Regions of a series stack from bottom (supply side) to top (output)."""
    return [bottom] + [None] * (len(gates) - 1) + [top]


def _parallel(gates, output, supply):
    return [supply if i % 2 == 0 else output for i in range(len(gates) + 1)]


def gate(function, inputs, output, sizes=Sizes(), vdd="VDD", vss="VSS"):
    """P and N strips of INV, NAND or NOR; the first region of each is a supply."""
    if not inputs:
        raise MiltileError("a gate needs at least one input")
    if sizes.fingers != 1 and function != "inv":
        raise MiltileError("only an inverter is drawn with fingers")
    if sizes.cascode and function != "nand":
        raise MiltileError("only a NAND takes a cascode")
    n_inputs = list(inputs)
    if function == "inv":
        if len(inputs) != 1:
            raise MiltileError("an inverter has one input")
        inputs = n_inputs = list(inputs) * sizes.fingers
        p_regions = _parallel(inputs, output, vdd)
        n_regions = _parallel(inputs, output, vss)
    elif function == "nand":
        n_inputs += [vdd] if sizes.cascode else []
        p_regions = _parallel(inputs, output, vdd)
        n_regions = _series(n_inputs, output, vss)
    elif function == "nor":
        p_regions = _series(inputs, output, vdd)
        n_regions = _parallel(inputs, output, vss)
    else:
        raise MiltileError(f"unknown gate function {function!r}")
    p = Strip(P_KIND, sizes.p_w, sizes.p_length, list(inputs), p_regions, sizes.region)
    n = Strip(N_KIND, sizes.n_w, sizes.n_length, n_inputs, n_regions, sizes.region)
    return p, n
