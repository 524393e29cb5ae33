"""sky130A layers, devices and the design rules our generators draw to."""

from __future__ import annotations

from dataclasses import dataclass

from .units import QuantityError

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "hvi": (75, 20),
    "lvid": (81, 60),
    "urpm": (79, 20),
    "polyres": (66, 13),
    "areaid_sc": (81, 4),
    "prbndry": (235, 4),
}

# label (text) and pin purposes of the routing layers
LABEL_PURPOSE = 5
PIN_PURPOSE = 16


def label_layer(metal: str) -> tuple[int, int]:
    return LAYERS[metal][0], LABEL_PURPOSE


def pin_layer(metal: str) -> tuple[int, int]:
    return LAYERS[metal][0], PIN_PURPOSE


GRID = 0.005  # x.1b, manufacturing grid in um

# Rule values in um, named after the SkyWater periphery rules

# diff and tap
DIFF_WIDTH = 0.15             # difftap.1
DIFF_SPACE = 0.27             # difftap.3
TAP_WIDTH = 0.29              # difftap.4, the butting tap length, taken for every tap strip
NWELL_WIDTH = 0.84            # nwell.1
NWELL_SPACE = 1.27            # nwell.2a
NWELL_ENCL_PDIFF = 0.18       # difftap.8
NWELL_ENCL_NTAP = 0.18        # difftap.10
NWELL_SPACE_NDIFF = 0.34      # difftap.9
NWELL_SPACE_PTAP = 0.13       # difftap.11

# poly
POLY_WIDTH = 0.15             # poly.1a
POLY_SPACE = 0.21             # poly.2
POLY_SPACE_DIFF = 0.075       # poly.4
POLY_SPACE_TAP = 0.055        # poly.5
DIFF_EXT_GATE = 0.25          # poly.7
POLY_EXT_GATE = 0.13          # poly.8

# licon
LICON = 0.17                  # licon.1
LICON_SPACE = 0.17            # licon.2
LICON_DIFF_ENCL = 0.04        # licon.5a
LICON_DIFF_ENCL_ONE = 0.06    # licon.5c
LICON_TAP_ENCL_ONE = 0.12     # licon.7
LICON_POLY_ENCL = 0.05        # licon.8
LICON_POLY_ENCL_ONE = 0.08    # licon.8a
LICON_POLY_SPACE_PDIFF = 0.235  # licon.9 with psd.5a
LICON_GATE_SPACE = 0.055      # licon.11
LICON_POLY_SPACE_DIFF = 0.19  # licon.14
NPC_ENCL_LICON = 0.10         # licon.15
NPC_SPACE_DIFF_LICON = 0.09   # licon.4
NPC_WIDTH = 0.27              # npc.1
NPC_SPACE = 0.27              # npc.2

# implants and threshold adjust
SDM_WIDTH = 0.38              # nsd.1, psd.1
SDM_SPACE = 0.38              # nsd.2, psd.2
SDM_ENCL_DIFF = 0.125         # nsd.5a, psd.5a
SDM_ENCL_TAP = 0.125          # nsd.5b, psd.5b
LVTN_WIDTH = 0.38             # lvtn.1a
LVTN_SPACE = 0.38             # lvtn.2
LVTN_ENCL_GATE = 0.18         # lvtn.4b

# li1 and mcon
LI_WIDTH = 0.17               # li.1
LI_SPACE = 0.17               # li.3
LI_ENCL_LICON_ONE = 0.08      # li.5
LI_AREA = 0.0561              # li.6
MCON = 0.17                   # ct.1
MCON_SPACE = 0.19             # ct.2
LI_ENCL_MCON = 0.0            # ct.4

# met1 and via
MET1_WIDTH = 0.14             # met1.1
MET1_SPACE = 0.14             # met1.2
MET1_AREA = 0.083             # met1.6
MET1_ENCL_MCON = 0.03         # met1.4
MET1_ENCL_MCON_ONE = 0.06     # met1.5
VIA = 0.15                    # via.1a
VIA_SPACE = 0.17              # via.2
MET1_ENCL_VIA = 0.055         # via.4a
MET1_ENCL_VIA_ONE = 0.085     # via.5a

# met2 and via2
MET2_WIDTH = 0.14             # met2.1
MET2_SPACE = 0.14             # met2.2
MET2_AREA = 0.0676            # met2.6
MET2_ENCL_VIA = 0.055         # met2.4
MET2_ENCL_VIA_ONE = 0.085     # met2.5
VIA2 = 0.20                   # via2.1a
VIA2_SPACE = 0.20             # via2.2
MET2_ENCL_VIA2 = 0.04         # via2.4
MET2_ENCL_VIA2_ONE = 0.085    # via2.4a

# met3
MET3_WIDTH = 0.30             # met3.1
MET3_SPACE = 0.30             # met3.2
MET3_AREA = 0.24              # met3.6
MET3_ENCL_VIA2 = 0.065        # met3.4

# thick oxide (hvi), for the native device
HVI_WIDTH = 0.60              # hvi.1
HVI_SPACE = 0.70              # hvi.2a
HVI_SPACE_NWELL = 0.70        # hvi.5, to an nwell outside hvi
HVI_ENCL_DIFFTAP = 0.18       # hvdifftap.22
HVI_SPACE_DIFFTAP = 0.18      # hvdifftap.23
HVDIFF_WIDTH = 0.29           # hvdifftap.14
HVDIFF_SPACE = 0.30           # hvdifftap.15a
HVNDIFF_SPACE_PDIFF = 0.37    # hvdifftap.15b
HVTAP_BUTT = 0.70             # hvdifftap.16
HVNWELL_ENCL_PDIFF = 0.33     # hvdifftap.17
HVNWELL_SPACE_NDIFF = 0.43    # hvdifftap.18
HVNWELL_ENCL_NTAP = 0.33      # hvdifftap.19
HVNWELL_SPACE_PTAP = 0.43     # hvdifftap.20
HVNDIFF_SPACE_NWELL = 0.43    # hvdifftap.24
HVNDIFF_SPACE_ACROSS_PTAP = 1.07  # hvdifftap.25
HVPOLY_LENGTH = 0.50          # hvpoly.13, gate length inside hvi
LVTN_SPACE_GATE = 0.18        # lvtn.3a
LVTN_SPACE_PSD = 0.235        # lvtn.3b
LVTN_SPACE_HVTP = 0.38        # lvtn.9
LVTN_AREA = 0.265             # lvtn.13

# Magic's full rules on thick-oxide devices. Magic also rebuilds HVNTM
# around every native diffusion and checks its width and spacing.
LVDIFF_SPACE_HVDIFF = 0.36    # difftap.22 + difftap.23
HVDIFF_SPACE_LVNWELL = 0.825  # hvi.5 + nsd.5a
LVTN_FET_SPACE = 0.36         # lvtn.3a, gate to a gate of another threshold
LVTN_FET_SPACE_SD = 0.415     # lvtn.3b, the same along source and drain
HVNTM_WIDTH = 0.70            # hvntm.1
HVNTM_SPACE = 0.70            # hvntm.2
HVNTM_ENCL_DIFF = 0.185       # hvntm.3
LVID_ENCL_GATE = 0.10         # LVID that Magic writes around a native gate

# Our own pitches, derived from the rules above
TRACK_WIDTH = 0.30            # met2 track that takes a via from below and a via2 from above
TRACK_PITCH = 0.44            # TRACK_WIDTH + MET2_SPACE
COLUMN_WIDTH = 0.26           # met1 column wide enough for a via (VIA + 2 * MET1_ENCL_VIA)
COLUMN_PITCH = 0.40           # COLUMN_WIDTH + MET1_SPACE


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str             # "n" or "p"
    implant: str              # layer over the diffusion
    well: str | None          # layer drawn around the diffusion, if any
    vt: str | None            # threshold layer over the gates, if any
    w_min: float              # um, smallest binned width of the model
    l_min: float              # um
    l_max: float = 20.0       # um, the longest bin ends at 20.2
    w_max: float = 100.0      # um a finger; the bins go further, our rows do not
    markers: tuple[str, ...] = ()  # layers over the whole device, poly heads included

    @property
    def thick(self) -> bool:
        return "hvi" in self.markers


DEVICES = {
    d.name: d
    for d in (
        Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", "nsdm", None, None, 0.42, 0.15),
        Device("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n", "nsdm", None, "lvtn", 0.42, 0.15),
        Device("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", "psdm", "nwell", None, 0.42, 0.15),
        Device("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", "psdm", "nwell", "lvtn", 0.42, 0.35),
        # Magic reads a native gate under hvi and lvtn as the 5 V native unless lvid covers it too.
        Device("nfet_03v3_nvt", "sky130_fd_pr__nfet_03v3_nvt", "n", "nsdm", None, "lvtn", 0.42, 0.5, 0.9,
               markers=("hvi", "lvid")),
    )
}


def device(name, argument: str = "device") -> Device:
    """The device of that name, with or without the sky130_fd_pr__ prefix."""
    if not isinstance(name, str) or not name.strip():
        raise QuantityError(argument, f"missing or not a device name: {name!r}")
    key = name.strip().removeprefix("sky130_fd_pr__")
    if key not in DEVICES:
        raise QuantityError(argument, f"unknown device '{name}' (one of {', '.join(DEVICES)})")
    return DEVICES[key]


# poly resistor
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # sky130_fd_pr__res_xhigh_po_0p35 and the other kit widths
RES_L_MIN = 0.50              # the kit generator's least length
RES_SPACE = 0.48              # poly.9, resistor poly to any other poly or diffusion
RES_LICON = 0.19              # licon.1b
RES_LICON_LENGTH = 2.0        # licon.1c
RES_LICON_SPACE = 0.52        # licon.2b asks 0.35; Magic's generator keeps 0.52 for its contact count
RES_POLY_ENCL_LICON = 0.08    # licon.8a, the head past its slots on every side
URPM_WIDTH = 1.27             # urpm.1a
URPM_SPACE = 0.84             # urpm.2
URPM_ENCL_RES = 0.20          # rpm.3
URPM_SPACE_NSDM = 0.20        # rpm.6
URPM_SPACE_POLY = 0.20        # rpm.7
PSDM_ENCL_RES = 0.11          # rpm.4
NPC_ENCL_RES = 0.095          # rpm.5
RES_SPACE_NDIFF = 0.525       # rpm.3 + rpm.6 + nsd.5a, as Magic checks it

# MiM capacitor, capm between a met3 bottom plate and met4
LAYERS["capm"] = (89, 44)
MIM_SIDE_MIN = 2.0            # the kit generator's least w and l
MIM_SIDE_MAX = 30.0           # the kit generator's greatest w and l
CAPM_WIDTH = 1.0              # capm.1
CAPM_SPACE = 0.84             # capm.2a
MET3_ENCL_CAPM = 0.14         # capm.3
CAPM_ENCL_VIA3 = 0.14         # capm.4
CAPM_SPACE_VIA3 = 0.14        # capm.5
CAPM_SPACE_VIA2 = 0.14        # capm.8
CAPM_SPACE_MET3 = 1.34        # capm.2b + capm.3, capm to met3 of another plate as Magic checks it
VIA3 = 0.20                   # via3.1
VIA3_SPACE = 0.20             # via3.2
MET3_ENCL_VIA3 = 0.06         # via3.4
MET3_ENCL_VIA3_ONE = 0.09     # via3.5
MET3_WIDE_SPACE = 0.40        # met3.3c and met3.3d, to met3 wider than 3 um
MET4_WIDTH = 0.30             # met4.1
MET4_SPACE = 0.30             # met4.2
MET4_ENCL_VIA3 = 0.065        # met4.3
MET4_WIDE_SPACE = 0.40        # met4.5a and met4.5b, to met4 wider than 3 um
