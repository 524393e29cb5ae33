"""levbiquadlib: typed layout primitives for sky130A and the DDCC biquad."""

from .blocks.biquad import Biquad
from .prims.mim import MimArray
from .prims.mirror import Mirror
from .prims.pair import Pair
from .prims.res import PolyResistor
from .prims.ring import GuardRing, Guarded

__all__ = ["DDCC", "Biquad", "Pair", "Mirror", "MimArray", "PolyResistor", "GuardRing", "Guarded"]


def DDCC(name: str = "ddcc"):
    """The DDCC cell `name` as a block with .spice(), .layout(), .lef() and .write(dir).

    name is a cell name. The cells of the paper's biquad are ddcc (DDCC3),
    ddcc_minus (DDCC1, with Z-) and ddcc_out (DDCC2), those of the
    integrating form ddcc_integrating and ddcc_integrating_minus, and each
    takes its own variant and sizing. Any other name gives a Z+ cell of the
    default sizing. The sizes come from the gm/Id tables for the 1.4 V
    supply and 4 pF on X, and write(dir) puts NAME.spice, NAME.gds and
    NAME.lef into the folder dir.
    """
    from .blocks.ddcc import cell

    return cell(name)
