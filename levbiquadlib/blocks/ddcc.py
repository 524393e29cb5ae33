"""DDCC sizing from the gm/Id tables, and its device list.

The DDCC has two PMOS pairs (Y1/Y2 and Y3/X) into a cascoded NMOS mirror,
and a class-A output stage: a cascoded NMOS sink driven from node a against
a cascoded PMOS source. The Z+ branch is a copy of the X branch. The Z-
variant instead feeds a half-size copy of the X sink against a full source
into a cascoded NMOS diode, whose 1:2 mirror sinks bias plus signal at Z
against a matched source there. Node a is loaded by a triode resistor into
a replica of the output branch, so its DC level matches the output sink and
its resistance sets the gain of the first stage, and so the loop's phase
margin with 4 pF on X.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import numpy as np

from ..gmid import Tables
from ..units import QuantityError, count, quantity

PFET = "pfet_01v8_lvt"
NFET = "nfet_01v8_lvt"
PORTS = ("VDD", "VSS", "IBIAS", "Y1", "Y2", "Y3", "X", "Z")
VARIANTS = ("plus", "minus")


@dataclass(frozen=True)
class Budget:
    """What the biquad asks of its DDCCs (supply, swing, load)."""

    vdd: float = 1.4
    vcm: float = 0.7
    c_load: float = 4e-12
    supply: float = 300e-6
    reserve: float = 0.10
    x_peak: float = 25e-6
    class_a_margin: float = 1.2
    bias_share: float = 10e-6

    def __post_init__(self):
        quantity(self.vdd, "V", "vdd", lo=1.0, hi=1.95)
        quantity(self.vcm, "V", "vcm", lo=0.3 * self.vdd, hi=0.7 * self.vdd)
        quantity(self.c_load, "F", "c_load", lo=0.1e-12, hi=100e-12)
        quantity(self.supply, "A", "supply", lo=10e-6, hi=10e-3)
        quantity(self.x_peak, "A", "x_peak", lo=1e-6, hi=1e-3)
        if not 0 <= self.reserve < 0.5:
            raise QuantityError("reserve", f"{self.reserve} is not a share between 0 and 0.5")
        if self.class_a_margin < 1:
            raise QuantityError("class_a_margin", f"{self.class_a_margin} would clip the X stage")


@dataclass(frozen=True)
class Group:
    """Fingers of one device: name, terminals, model, finger W and L, count."""

    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    fingers: int

    def spice(self) -> list[str]:
        return [f"X{self.name}_{index} {self.drain} {self.gate} {self.source} {self.body} "
                f"sky130_fd_pr__{self.model} w={self.w:g} l={self.l:g}" for index in range(self.fingers)]


@dataclass(frozen=True)
class Sizing:
    """Currents, finger geometry and finger counts of one DDCC."""

    ibias: float
    unit: float                  # current of one PMOS family finger
    # PMOS family: one gate (IBIAS), W = wp, L = lp, counts in fingers
    wp: float
    lp: float
    ref: int
    tail: int
    source: int
    replica_p: int
    vnc_feed: int
    # PMOS cascodes (gate vpc)
    wpc: float
    lpc: float
    cascode_p: int
    replica_pc: int
    # input pairs
    win: float
    lin: float
    pair: int
    # NMOS sinks (main) and cascodes (gate vnc)
    wn: float
    ln: float
    sink: int
    load: int
    replica_n: int
    wnc: float
    lnc: float
    # bias generators and the node-a resistor
    vnc_gen: tuple[float, float, int]
    vpc_gen: tuple[float, float, int]
    ra: tuple[float, float]
    notes: dict = field(default_factory=dict, compare=False)

    @property
    def i_out(self) -> float:
        return self.source * self.unit

    @property
    def i_tail(self) -> float:
        return self.tail * self.unit

    def branches(self, variant: str = "plus") -> dict[str, float]:
        """Nominal current of each branch from VDD, as the mirror ratios set it."""
        branches = {
            "IBIAS reference": self.ibias,
            "tail Y1/Y2": self.i_tail,
            "tail Y3/X": self.i_tail,
            "X output": self.i_out,
            "Z+ output" if variant == "plus" else "Z- output": self.i_out,
            "node-a replica": self.replica_p * self.unit,
            "vnc generator": self.vnc_feed * self.unit,
            "vpc generator": self.vnc_feed * self.unit,
        }
        if variant == "minus":
            branches["Z- copy"] = self.i_out
        return branches

    def supply(self, variant: str = "plus") -> float:
        return sum(self.branches(variant).values())

    def groups(self, variant: str = "plus") -> list[Group]:
        if variant not in VARIANTS:
            raise QuantityError("variant", f"'{variant}' is not one of {', '.join(VARIANTS)}")
        p, n = PFET, NFET
        groups = [
            Group("PB", "IBIAS", "IBIAS", "VDD", "VDD", p, self.wp, self.lp, self.ref),
            Group("PTA", "ta", "IBIAS", "VDD", "VDD", p, self.wp, self.lp, self.tail),
            Group("PTB", "tb", "IBIAS", "VDD", "VDD", p, self.wp, self.lp, self.tail),
            Group("PX", "xp", "IBIAS", "VDD", "VDD", p, self.wp, self.lp, self.source),
            Group("PZ", "zp", "IBIAS", "VDD", "VDD", p, self.wp, self.lp, self.source),
            Group("PR", "rp", "IBIAS", "VDD", "VDD", p, self.wp, self.lp, self.replica_p),
            Group("PG", "vnc", "IBIAS", "VDD", "VDD", p, self.wp, self.lp, self.vnc_feed),
            Group("PXC", "X", "vpc", "xp", "VDD", p, self.wpc, self.lpc, self.cascode_p),
            Group("PZC", "Z", "vpc", "zp", "VDD", p, self.wpc, self.lpc, self.cascode_p),
            Group("PRC", "rep", "vpc", "rp", "VDD", p, self.wpc, self.lpc, self.replica_pc),
            Group("PV", "vpc", "vpc", "VDD", "VDD", p, *self.vpc_gen),
            Group("M1", "a", "Y1", "ta", "VDD", p, self.win, self.lin, self.pair),
            Group("M2", "b", "Y2", "ta", "VDD", p, self.win, self.lin, self.pair),
            Group("M3", "a", "Y3", "tb", "VDD", p, self.win, self.lin, self.pair),
            Group("M4", "b", "X", "tb", "VDD", p, self.win, self.lin, self.pair),
            Group("N1", "b1", "b", "VSS", "VSS", n, self.wn, self.ln, self.load),
            Group("N1C", "b", "vnc", "b1", "VSS", n, self.wnc, self.lnc, self.load),
            Group("N2", "a1", "b", "VSS", "VSS", n, self.wn, self.ln, self.load),
            Group("N2C", "a", "vnc", "a1", "VSS", n, self.wnc, self.lnc, self.load),
            Group("NX", "xc", "a", "VSS", "VSS", n, self.wn, self.ln, self.sink),
            Group("NXC", "X", "vnc", "xc", "VSS", n, self.wnc, self.lnc, self.sink),
            Group("NR", "rn", "rep", "VSS", "VSS", n, self.wn, self.ln, self.replica_n),
            Group("NRC", "rep", "vnc", "rn", "VSS", n, self.wnc, self.lnc, self.replica_n),
            Group("RA", "a", "VDD", "rep", "VSS", n, *self.ra, 1),
            Group("NV", "vnc", "vnc", "VSS", "VSS", n, *self.vnc_gen),
            Group("NW", "vpc", "vnc", "VSS", "VSS", n, *self.vnc_gen),
        ]
        if variant == "plus":
            groups += [
                Group("NZ", "zc", "a", "VSS", "VSS", n, self.wn, self.ln, self.sink),
                Group("NZC", "Z", "vnc", "zc", "VSS", n, self.wnc, self.lnc, self.sink),
            ]
        else:
            half = self.sink // 2
            groups += [
                Group("PD", "dp", "IBIAS", "VDD", "VDD", p, self.wp, self.lp, self.source),
                Group("PDC", "d", "vpc", "dp", "VDD", p, self.wpc, self.lpc, self.cascode_p),
                Group("NC", "cc", "a", "VSS", "VSS", n, self.wn, self.ln, half),
                Group("NCC", "d", "vnc", "cc", "VSS", n, self.wnc, self.lnc, half),
                Group("ND", "dd", "d", "VSS", "VSS", n, self.wn, self.ln, half),
                Group("NDC", "d", "vnc", "dd", "VSS", n, self.wnc, self.lnc, half),
                Group("NM", "zm", "d", "VSS", "VSS", n, self.wn, self.ln, 2 * half),
                Group("NMC", "Z", "vnc", "zm", "VSS", n, self.wnc, self.lnc, 2 * half),
            ]
        return groups

    def netlist(self, name: str, variant: str = "plus") -> str:
        lines = [f".subckt {name} {' '.join(PORTS)}"]
        for group in self.groups(variant):
            lines += group.spice()
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"


def _even(value: float, least: int = 2) -> int:
    return max(least, 2 * int(round(value / 2)))


def _triode_ohms(tables: Tables, length: float, width: float, vgs: float) -> float:
    """Channel resistance at small Vds, from a square-law fit of the saturation table."""
    curve = tables.curve(NFET, "tt", width, length)
    strong = curve.vgs >= 0.75
    root = np.sqrt(curve.id_per_w[strong])
    slope, intercept = np.polyfit(curve.vgs[strong], root, 1)
    vth = -intercept / slope
    k = 2 * slope ** 2                     # A/V^2 per um of width, L included
    return 1.0 / (k * width * (vgs - vth))


def size(budget: Budget = Budget(), tables: Tables | None = None, *, gm_id_pair: float = 16.0,
         gm_id_family: float = 12.0, gm_id_sink: float = 15.0, drain_room_n: float = 0.20,
         drain_room_p: float = 0.30, pm_target: float = 70.0) -> Sizing:
    """Pick currents, finger counts and lengths for one DDCC from the budget."""
    tables = tables or Tables()
    notes: dict[str, float] = {}

    # PMOS family: every source a whole number of equal fingers
    wp, lp = 2.0, 1.0
    family = tables.lookup(PFET, wp, lp, gm_id_family)
    unit = family["id_per_w"] * wp
    ref = 2
    ibias = round(ref * unit * 2e6) / 2e6            # to 0.5 uA
    unit = ibias / ref

    # X stage: class A, so the source carries the peak with margin
    i_out = budget.x_peak * budget.class_a_margin
    source = _even(i_out / unit)
    i_out = source * unit

    # what is left for the pairs, with DDCC1 (Z-), DDCC3 and a half-scale DDCC2
    bias = ibias + 2 * unit + 2 * unit + 2 * unit * 2     # ref, two generators, replica
    usable = budget.supply * (1 - budget.reserve)
    # six X-stage branches (3 + 2 + 1), five tails, two and a half bias sets
    tail_current = (usable - 6 * i_out - 2.5 * bias) / 5
    notes["tail_current_budget"] = tail_current

    # NMOS sinks: one density for sink, load and replica so node a sits where the sink needs it
    wn, ln = 0.5, 0.35
    sink_point = tables.lookup(NFET, wn, ln, gm_id_sink)
    per_sink_finger = sink_point["id_per_w"] * wn
    # the replica takes two sink fingers, so the sink count must make its PMOS side whole units
    replica_n = 2
    wanted = i_out / per_sink_finger
    choices = [n for n in range(2, 4 * source, 2)
               if (replica_n * source) % n == 0 and (replica_n * source // n) % 2 == 0]
    sink = min(choices, key=lambda n: (abs(math.log(n / wanted)), n))
    per_sink_finger = i_out / sink
    replica_p = replica_n * source // sink
    tail = 2 * int(tail_current / unit / 2)
    if tail < 4:
        raise QuantityError("supply", f"{usable * 1e6:.0f} uA leaves {tail_current * 1e6:.1f} uA a tail, "
                                      "too little for the pairs")
    # both pairs' halves meet in the load, so it carries one whole tail; the
    # tails sit at a larger Vsd than the reference and run a little hot, so round up
    load = 2 * math.ceil(tail * unit / per_sink_finger / 2)

    # input pairs, weak inversion for headroom at the top of the range
    win, lin = 2.0, 0.35
    pair_point = tables.lookup(PFET, win, lin, gm_id_pair)
    pair = _even(tail * unit / 2 / (pair_point["id_per_w"] * win))

    # cascodes
    wpc, lpc = 2.0, 0.5
    cascode_p = _even(source / 2)
    replica_pc = max(2, _even(replica_p / 2))
    wnc, lnc = 1.0, 0.35

    # vnc: cascode Vgs plus the room the sink needs under it
    cascode_n = tables.curve(NFET, "tt", wnc, lnc)
    vgs_cascode = float(np.interp(per_sink_finger / wnc, cascode_n.id_per_w, cascode_n.vgs))
    vnc = vgs_cascode + drain_room_n
    vnc_gen = _generator(tables, NFET, vnc, 2 * unit, 0.5)

    # vpc: VDD less the cascode Vsg and the room the family source needs
    cascode_p_curve = tables.curve(PFET, "tt", wpc, lpc)
    vsg_cascode = float(np.interp(i_out / cascode_p / wpc, cascode_p_curve.id_per_w, cascode_p_curve.vgs))
    vsg_gen = vsg_cascode + drain_room_p
    vpc_gen = _generator(tables, PFET, vsg_gen, 2 * unit, 1.0)
    notes.update(vnc=vnc, vpc=budget.vdd - vsg_gen)

    # node-a resistance for the phase margin: two poles, X (4 pF) and node a
    gm_pair = pair_point["gm_id"] * tail * unit / 2
    gm_sink = sink_point["gm_id"] * i_out
    cap_a = (sink * 2 + replica_n) * sink_point["cgg_per_w"] * wn * 1.0
    cap_a += 2 * pair * pair_point["cdd_per_w"] * win + 2 * load * sink_point["cdd_per_w"] * wnc
    ratio = math.tan(math.radians(90 - pm_target))           # crossover over node-a pole
    resistance = math.sqrt(ratio * 2 * budget.c_load / (gm_pair * gm_sink * cap_a))
    replica_gm = sink_point["gm_id"] * replica_n * per_sink_finger
    triode = max(resistance - 1 / replica_gm, 2e3)
    vgs_triode = budget.vdd - sink_point["vgs"]
    ra_w = 1.0
    ra_l = _triode_length(tables, triode, ra_w, vgs_triode)
    notes.update(gm_pair=gm_pair, gm_sink=gm_sink, cap_a=cap_a, r_a=resistance,
                 triode=triode, vgs_pair=pair_point["vgs"], vgs_sink=sink_point["vgs"])

    return Sizing(ibias=ibias, unit=unit, wp=wp, lp=lp, ref=ref, tail=tail, source=source,
                  replica_p=replica_p, vnc_feed=2, wpc=wpc, lpc=lpc, cascode_p=cascode_p,
                  replica_pc=replica_pc, win=win, lin=lin, pair=pair, wn=wn, ln=ln, sink=sink,
                  load=load, replica_n=replica_n, wnc=wnc, lnc=lnc, vnc_gen=vnc_gen,
                  vpc_gen=vpc_gen, ra=(ra_w, ra_l), notes=notes)


def _generator(tables: Tables, model: str, vgs: float, current: float, width: float) -> tuple[float, float, int]:
    """One diode finger of `width` whose |Vgs| at `current` is `vgs`; L is interpolated between swept lengths."""
    lengths = sorted({l for d, c, w, l in tables.curves if d == model and c == "tt" and w == width})
    currents = []
    for length in lengths:
        curve = tables.curve(model, "tt", width, length)
        currents.append(float(np.interp(vgs, curve.vgs, curve.id_per_w)) * width)
    for (l1, i1), (l2, i2) in zip(zip(lengths, currents), zip(lengths[1:], currents[1:])):
        if i1 >= current >= i2 > 0:
            slope = math.log(i2 / i1) / math.log(l2 / l1)
            length = l1 * (current / i1) ** (1 / slope)
            return (width, round(length / 0.05) * 0.05, 1)
    raise QuantityError("vgs", f"no {model} diode {width} um wide has {vgs:.3f} V at {current:.3g} A "
                               f"between L = {lengths[0]} and {lengths[-1]} um")


def _triode_length(tables: Tables, ohms: float, width: float, vgs: float) -> float:
    low, high = 0.15, 8.0
    for _ in range(40):
        middle = (low + high) / 2
        length = min((0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0), key=lambda l: abs(l - middle))
        value = _triode_ohms(tables, length, width, vgs) * middle / length
        if value < ohms:
            low = middle
        else:
            high = middle
    return round((low + high) / 2 / 0.05) * 0.05


# layout

def _stacks(name: str, entries, sizing: Sizing):
    from ..prims.stack import StackRow
    return StackRow(NFET, sizing.wn, sizing.ln, entries, cascode="vnc", source="VSS", body="VSS",
                    w_cascode=sizing.wnc, name=name)


def _split(units: int) -> tuple[int, int]:
    return (units + 1) // 2, units // 2


def cell(name: str, variant: str = "plus", sizing: Sizing | None = None):
    """The DDCC as a Block: the schematic, layout and LEF all come from it."""
    from ..prims.mirror import Mirror
    from ..prims.mos import MosRow
    from ..prims.pair import Pair
    from ..prims.stack import CommonGate, Stack
    from .assemble import Block, Region

    if variant not in VARIANTS:
        raise QuantityError("variant", f"'{variant}' is not one of {', '.join(VARIANTS)}")
    s = sizing or size()
    for argument in ("ref", "tail", "source", "replica_p", "vnc_feed", "sink", "load", "replica_n", "cascode_p"):
        if getattr(s, argument) % 2:
            raise QuantityError(argument, f"{getattr(s, argument)} fingers do not make whole two-finger units")
    unit = lambda fingers: fingers // 2
    minus = variant == "minus"

    # PMOS: family, cascodes, pairs, vpc diode
    family = Mirror(PFET, s.wp, s.lp, ":".join(str(unit(n)) for n in (s.ref, s.tail, s.tail, s.replica_p, s.vnc_feed)),
                    diode=True, gate="IBIAS", source="VDD", drains=("IBIAS", "ta", "tb", "rp", "vnc"), body="VDD",
                    name=f"{name}_family")
    halves = _split(unit(s.source))
    drains = ("xp", "dp", "zp") if minus else ("xp", "zp")
    outputs = [Mirror(PFET, s.wp, s.lp, ":".join([str(half)] * len(drains)), diode=False, gate="IBIAS",
                      source="VDD", drains=drains, body="VDD", name=f"{name}_out{index}")
               for index, half in enumerate(halves)]
    branches = [("xp", "X", s.cascode_p), ("zp", "Z", s.cascode_p), ("rp", "rep", s.replica_pc)]
    if minus:
        branches.append(("dp", "d", s.cascode_p))
    cascodes = CommonGate(PFET, s.wpc, s.lpc, "vpc", branches, body="VDD", name=f"{name}_pcas")
    vpc_diode = MosRow(PFET, s.vpc_gen[0], s.vpc_gen[1], ["VDD", "vpc"], ["vpc"], "VDD", name=f"{name}_vpc")
    pair_a = Pair(PFET, s.win, s.lin, s.pair, gate_a="Y1", gate_b="Y2", drain_a="a", drain_b="b", source="ta",
                  body="VDD", name=f"{name}_pair_a")
    pair_b = Pair(PFET, s.win, s.lin, s.pair, gate_a="Y3", gate_b="X", drain_a="a", drain_b="b", source="tb",
                  body="VDD", name=f"{name}_pair_b")
    pmos = [[pair_a, pair_b], [cascodes, vpc_diode], [family]] + [[row] for row in outputs]

    # NMOS: X and Z stacks split over two rows, each row common-centroid
    first, last = _split(unit(s.sink))
    z_out = ("zm", "Z") if minus else ("zc", "Z")
    if minus:
        rows = [
            _stacks(f"{name}_sink", [Stack("a", "xc", "X", first), Stack("a", "cc", "d", unit(s.sink) // 2),
                                     Stack("rep", "rn", "rep", unit(s.replica_n))], s),
            _stacks(f"{name}_sink2", [Stack("a", "xc", "X", last), Stack("d", "dd", "d", unit(s.sink) // 2)], s),
            _stacks(f"{name}_zout", [Stack("d", "zm", "Z", unit(s.sink))], s),
        ]
    else:
        rows = [
            _stacks(f"{name}_sink", [Stack("a", "xc", "X", first), Stack("a", "zc", "Z", last),
                                     Stack("rep", "rn", "rep", unit(s.replica_n))], s),
            _stacks(f"{name}_sink2", [Stack("a", "xc", "X", last), Stack("a", "zc", "Z", first)], s),
        ]
    load = _stacks(f"{name}_load", [Stack("b", "b1", "b", unit(s.load)), Stack("b", "a1", "a", unit(s.load))], s)
    generators = MosRow(NFET, s.vnc_gen[0], s.vnc_gen[1], ["vnc", "VSS", "vpc"], ["vnc", "vnc"], "VSS",
                        name=f"{name}_vnc")
    resistor = MosRow(NFET, s.ra[0], s.ra[1], ["rep", "a"], ["VDD"], "VSS", name=f"{name}_ra")
    nmos = [[row] for row in rows] + [[load, generators, resistor]]
    return Block(name, list(PORTS), [Region("psub", "VSS", nmos), Region("nwell", "VDD", pmos)])
