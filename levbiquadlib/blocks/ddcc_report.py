"""The DDCC sizing report: the hand estimates from the gm/Id tables beside ngspice on the schematic."""

from __future__ import annotations

import cmath
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import spice
from ..gmid import Tables
from ..units import QuantityError
from .ddcc import (NATIVE, NFET, PFET, R4, R_INTEGRATING, STRIP, X_STRAY, X_VOUT, X_WIRING, Budget, Sizing, cells,
                   integrating_cells)

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "sizing"
CORNERS = ("tt", "ss", "ff")
F0 = {"tt": 4.0e6, "ss": 5.4e6, "ff": 3.1e6}
# gmbs/gm of the native input device at its operating point (source about 0.67 V above
# its body, 0.375 uA a finger), read from the kit's operating point at tt: 0.146
NATIVE_ETA = 0.15
# junction capacitance of a diffusion, rough figures for the kit's n+ and p+ in their bodies
CJ_AREA = 1.0e-15             # F/um2
CJ_SIDE = 0.3e-15             # F/um


def _swept(tables: Tables, model: str, w: float, l: float):
    """The swept curve nearest in W and L to a device the tables do not hold."""
    keys = [(cw, cl) for d, c, cw, cl in tables.curves if d == model and c == "tt"]
    cw, cl = min(keys, key=lambda key: (abs(math.log(key[1] / l)), abs(math.log(key[0] / w))))
    return tables.curve(model, "tt", cw, cl)


def _falls_to(magnitude, level: float, low: float = 1e3, high: float = 1e10) -> float:
    """Frequency where a falling magnitude reaches level, by bisection on a log scale."""
    for _ in range(100):
        middle = math.sqrt(low * high)
        if magnitude(middle) > level:
            low = middle
        else:
            high = middle
    return low


def _drains(w: float, fingers: int) -> float:
    """Junction capacitance of the drains of `fingers` fingers w wide, a contact strip shared by two."""
    return fingers / 2 * (w * STRIP * CJ_AREA + 2 * (w + STRIP) * CJ_SIDE)


def _first_stage(sizing: Sizing, tables: Tables) -> dict[str, float]:
    """The input stage into node a: its transconductance and the poles of the fold nodes and node b."""
    notes = sizing.notes
    # Node a as the report takes it, finer than the sizing's own figure: the sources of
    # the native pair move with the signal, so the body raises the degeneration by
    # (1 + eta); and the fold source's own conductance takes part of each drain current
    # from the cascode.
    i_cascode = sizing.i_fold - 2 * sizing.i_tail
    fold_cascode = tables.curve(PFET, "tt", sizing.wpc, sizing.lpc).at_density(
        i_cascode / sizing.fold_cascode / sizing.wpc)
    fold_source = _swept(tables, PFET, sizing.wf, sizing.lf).at_density(sizing.i_fold / sizing.fold / sizing.wf)
    gm_cascode = fold_cascode["gm_id"] * i_cascode
    native = tables.curve(NATIVE, "tt", sizing.win, sizing.lin).at_density(sizing.i_tail / sizing.pair / sizing.win)
    gds_fold = fold_source["gds_id"] * sizing.i_fold + 2 * native["gds_id"] * sizing.i_tail
    share = gm_cascode / (gm_cascode + gds_fold)
    g_side = share / (sizing.r_degen * (1 + NATIVE_ETA) + 2 / notes["gm_native"])
    # the load mirror carries half the signal, through the pole of its diode node b
    load = tables.curve(NFET, "tt", sizing.wl, sizing.ll).at_density(i_cascode / sizing.load / sizing.wl)
    gm_load = 1 / (1 / (load["gm_id"] * i_cascode) + sizing.r_load)
    pole_b = gm_load / (2 * sizing.load * load["cgg_per_w"] * sizing.wl)

    # each fold node: the cascode's gm against the drains of the natives and the fold source
    # and the cascode's gate
    c_fold = _drains(sizing.win, 2 * sizing.pair) + _drains(sizing.wf, sizing.fold)
    c_fold += 2 / 3 * sizing.fold_cascode * fold_cascode["cgg_per_w"] * sizing.wpc
    # node a's own resistance: the fold cascode lifts the fold node's conductance by its
    # gain, and the load's cascode lifts the load and its resistor
    load_cascode = tables.curve(NFET, "tt", sizing.wl, sizing.ll).at_density(i_cascode / sizing.load / sizing.wl)
    r_up = fold_cascode["gm_id"] / fold_cascode["gds_id"] / gds_fold
    r_down = load_cascode["gm_id"] / load_cascode["gds_id"] * (1 / (load["gds_id"] * i_cascode) + sizing.r_load)
    return {"share": share, "g_side": g_side, "gm_a": 2 * g_side, "pole_b": pole_b,
            "pole_f": gm_cascode / c_fold, "r_out": r_up * r_down / (r_up + r_down)}


def hand(sizing: Sizing, budget: Budget, tables: Tables) -> dict[str, float]:
    """The loop (X with the load, node a with R_A, its capacitor and its own capacitance), the pair's
    gm ratio and r_z from gds."""
    notes = sizing.notes
    gm_sink, cap_a, r_a, c_node_a = notes["gm_sink"], notes["cap_a"], notes["r_node_a"], notes["c_node_a"]
    stage = _first_stage(sizing, tables)
    share, g_side, gm_a = stage["share"], stage["g_side"], stage["gm_a"]
    pole_b, pole_f = stage["pole_b"], stage["pole_f"]
    crossover = gm_a * r_a * gm_sink / budget.c_load
    pole_a = 1 / (r_a * cap_a)
    zero = 1 / (r_a * c_node_a)

    def loop(f):
        s = 2j * math.pi * f
        return (crossover / s * (1 + zero / s) / (1 + s / pole_a) / (1 + s / pole_f)
                * (1 + 1 / (1 + s / pole_b)) / 2)

    def closed(f):
        return loop(f) / (1 + loop(f))

    unity = _falls_to(lambda f: abs(loop(f)), 1)
    margin = 180 + math.degrees(cmath.phase(loop(unity)))
    bandwidth = _falls_to(lambda f: abs(closed(f)), 1 / math.sqrt(2))

    # beta into 10 kOhm: the DC loop gain with X loaded by 10 kOhm alone
    gain_10k = gm_a * (r_a + sizing.r_b) * gm_sink * 10e3
    beta_10k = gain_10k / (1 + gain_10k)

    return {
        "crossover_hz": unity,
        "pole_a_hz": pole_a / (2 * math.pi),
        "zero_a_hz": zero / (2 * math.pi),
        "pole_b_hz": pole_b / (2 * math.pi),
        "pole_fold_hz": pole_f / (2 * math.pi),
        "phase_margin_deg": margin,
        "bw_hz": bandwidth,
        "beta_phase_tt_deg": math.degrees(cmath.phase(closed(4e6))),
        "beta_phase_ss_deg": math.degrees(cmath.phase(closed(5.4e6))),
        "beta_10k": beta_10k,
        "pair_gm_us": g_side * 1e6,
        "node_a_gain": gm_a * (r_a + sizing.r_b),
        "fold_share": share,
        "rz_mid_ohm": _rz(sizing, tables),
    }


def _rz(sizing: Sizing, tables: Tables) -> float:
    """r_z at mid-rail: each cascoded side is gm/gds of the cascode times ro of the device under it."""
    i_z = sizing.z_source * sizing.unit
    per_n = i_z / sizing.z_sink
    main_n = tables.curve(NFET, "tt", sizing.wn, sizing.ln).at_density(per_n / sizing.wn)
    cas_n = tables.curve(NFET, "tt", sizing.wnc, sizing.lnc).at_density(per_n / sizing.wnc)
    main_p = _swept(tables, PFET, sizing.wp, sizing.lp).at_density(sizing.unit / sizing.wp)
    per_pc = i_z / sizing.cascode_p
    cas_p = tables.curve(PFET, "tt", sizing.wpc, sizing.lpc).at_density(per_pc / sizing.wpc)
    ro_n = 1 / (main_n["gds_id"] * i_z)
    ro_p = 1 / (main_p["gds_id"] * i_z)
    side_n = cas_n["gm_id"] / cas_n["gds_id"] * ro_n
    side_p = cas_p["gm_id"] / cas_p["gds_id"] * ro_p
    return side_n * side_p / (side_n + side_p)


def _opened(netlist: str) -> str:
    """The plus cell with the X gate of the feedback pair brought out as XF."""
    lines = []
    for line in netlist.splitlines():
        fields = line.split()
        if line.startswith(".subckt"):
            line += " XF"
        elif fields and fields[0].startswith("XM4_") and fields[2] == "X":
            fields[2] = "XF"
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(found: dict[str, tuple[str, Sizing]], corner: str, folder: Path,
             swing: bool = True) -> dict[str, dict[str, float]]:
    """Schematic-level runs of the sizing benches for the biquad's cells, and the swing benches for ddcc_minus."""
    folder.mkdir(parents=True, exist_ok=True)
    plus = folder / "ddcc.spice"
    minus = folder / "ddcc_minus.spice"
    opened = folder / "ddcc_open.spice"
    out = folder / "ddcc_out.spice"
    out_opened = folder / "ddcc_out_open.spice"
    sizing = found["ddcc"][1]
    out_sizing = found["ddcc_out"][1]
    plus.write_text(sizing.netlist("ddcc", "plus"))
    minus.write_text(found["ddcc_minus"][1].netlist("ddcc_minus", "minus"))
    opened.write_text(_opened(sizing.netlist("ddcc_open", "plus")))
    out.write_text(out_sizing.netlist("ddcc_out", "plus"))
    out_opened.write_text(_opened(out_sizing.netlist("ddcc_out_open", "plus")))

    def bench(name, where=BENCHES):
        return (where / f"{name}.sp").read_text()

    def run(deck, netlists, values=None):
        return spice.run(deck, [str(n) for n in netlists], corner, values, workdir=str(folder))

    results: dict[str, dict[str, float]] = {}
    for label, netlist, cell in (("ddcc", plus, "ddcc"), ("ddcc_minus", minus, "ddcc_minus")):
        values = {"cell": cell, "ibias": sizing.ibias}
        figures = run(bench("follower"), [netlist], dict(values, load=CAPACITIVE))
        figures.update(run(bench("rz"), [netlist], dict(values, load=GROUNDED)))
        margins = run(bench("margins"), [netlist], dict(values, tail_model=sizing.tail_model, load=GROUNDED))
        if margins.get("rails_ok") != 1:
            raise spice.SimulationError(f"{cell} at {corner}: the margins run left the supply (rails_ok {margins.get('rails_ok')})")
        figures.update(margins)
        results[label] = figures
    loop = {"cell": "ddcc_open", "ibias": sizing.ibias}
    results["ddcc"].update(run(bench("loop"), [opened], dict(loop, load="Cl x cm 4p")))
    # DDCC2 into R4 and its stray capacitance, closed and opened
    values = {"cell": "ddcc_out", "ibias": out_sizing.ibias}
    figures = run(bench("follower"), [out], dict(values, load=RESISTIVE))
    opened_out = run(bench("loop"), [out_opened], dict(values, cell="ddcc_out_open", load=RESISTIVE_OPEN))
    figures.update({f"open_{key}": value for key, value in opened_out.items()})
    results["ddcc_out"] = figures
    pair = run(bench("ddcc_pair", ROOT / "benches"), [minus])
    if pair.get("rails_ok") != 1:
        raise spice.SimulationError(f"ddcc_minus at {corner}: the pair run left the supply")
    results["ddcc_minus"].update(pair)
    if swing:
        results["ddcc_minus"].update(run(bench("ddcc_swing", ROOT / "benches"), [minus]))
    return results


CAPACITIVE = "Cl x xl 4p"
GROUNDED = "Cl x cm 4p"
RESISTIVE = f"Rl x xl {R4:g}\nCx x cm {X_STRAY:g}"
RESISTIVE_OPEN = f"Rl x cm {R4:g}\nCx x cm {X_STRAY:g}"


def _phases(corner: str, label: str, figures: dict) -> tuple[float, float]:
    """Beta and alpha phase at the corner's f0; the Z- cell's alpha is measured against -1."""
    f0 = "ss" if corner == "ss" else "tt"
    alpha = figures[f"alpha_phase_{f0}_deg"]
    if label == "ddcc_minus":
        alpha = alpha - 180 if alpha > 0 else alpha + 180
    return figures[f"beta_phase_{f0}_deg"], alpha


def _devices(found: dict[str, tuple[str, Sizing]], write) -> None:
    """The device list and the branch currents of each cell."""
    write("Devices (fingers of W x L in um):")
    for name, (variant, own) in found.items():
        write(f"  {name}:")
        for group in own.groups(variant):
            write(f"    {group.name:4s} {group.model:14s} d={group.drain:5s} g={group.gate:5s} s={group.source:4s} "
                  f"{group.fingers:3d} x {group.w:g} x {group.l:g}")
        write("    resistors (sky130_fd_pr__res_xhigh_po, straight strips):")
        for resistor in own.resistors():
            drawn = resistor.primitive(name)
            write(f"      {resistor.name:4s} {resistor.a:4s} to {resistor.b:4s} {resistor.ohms / 1e3:7.1f} kOhm, "
                  f"w {resistor.w:g} um, {drawn.units} strips of {drawn.l:g} um")
    write("")
    write("Branch currents as the mirror ratios set them (uA):")
    for name, (variant, own) in found.items():
        branches = own.branches(variant)
        write(f"  {name}: " + ", ".join(f"{branch} {value * 1e6:.2f}" for branch, value in branches.items()) +
              f"; sum {own.supply(variant) * 1e6:.1f}")


def _check(corners) -> None:
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        raise QuantityError("corners", f"{','.join(unknown) or 'none'} is not a list of corners from {', '.join(CORNERS)}")


def _swing(rows, cell: str, write) -> None:
    """The input stage's figures across the allpass swing at each corner."""
    write(f"The input stage across the allpass swing ({cell}, +-225 mV between the gates of each pair):")
    for corner, results in rows:
        figures = results[cell]
        write(f"  {corner}: gm kept {figures['gm_kept_450']:.2f} / {figures['gm_kept_700']:.2f} / "
              f"{figures['gm_kept_950']:.2f} at 0.45 / 0.7 / 0.95 V; least Vds - Vdsat of the tails "
              f"{figures['tail_margin_450_mv']:.0f} mV at 0.45 V, of the native devices "
              f"{figures['native_margin_950_mv']:.0f} mV at 0.95 V")


def report(corners=CORNERS, budget: Budget = Budget()) -> str:
    _check(corners)
    tables = Tables()
    found = cells(budget, tables)
    sizing = found["ddcc"][1]
    estimate = hand(sizing, budget, tables)
    notes = sizing.notes
    out = []
    write = out.append

    write("DDCC sizing report")
    write("generated by python -m levbiquadlib ddcc-report; do not edit")
    write("")
    write(f"Budget: {budget.vdd} V supply, {budget.vcm} V mid-rail, {budget.c_load * 1e12:g} pF on X, "
          f"{budget.x_peak * 1e6:g} uA peak out of X, {budget.swing * 1e3:g} mV between the gates of a pair, "
          f"{budget.supply * 1e6:g} uA for the biquad with {budget.reserve * 100:g} % kept for ff and Monte Carlo.")
    write("")
    _devices(found, write)
    total = sum(own.supply(variant) for variant, own in found.values())
    write(f"  the three cells {total * 1e6:.1f} uA against {budget.supply * (1 - budget.reserve) * 1e6:.0f} uA "
          f"after the reserve")
    write(f"  tail {sizing.i_tail * 1e6:.2f} uA a device, fold {sizing.i_fold * 1e6:.2f} uA a side "
          f"(cascode {(sizing.i_fold - 2 * sizing.i_tail) * 1e6:.2f} uA)")
    write("")
    write("Hand estimate from the tables (tt):")
    write(f"  native gm {notes['gm_native'] * 1e6:.0f} uS a device, pair {estimate['pair_gm_us']:.1f} uS with "
          f"{sizing.r_degen / 1e3:g} kOhm between the sources (body factor {1 + NATIVE_ETA:g} on it, fold cascode "
          f"keeping {estimate['fold_share']:.2f} of each drain current), node a gain {estimate['node_a_gain']:.2f}, "
          f"sink gm {notes['gm_sink'] * 1e6:.0f} uS, node a {notes['cap_a'] * 1e15:.0f} fF, "
          f"{notes['r_node_a'] / 1e3:.1f} kOhm to its {notes['c_node_a'] * 1e12:.2f} pF capacitor and "
          f"{sizing.r_b / 1e3:.0f} kOhm on to node b")
    write(f"  crossover {estimate['crossover_hz'] / 1e6:.1f} MHz, node-a zero {estimate['zero_a_hz'] / 1e6:.2f} MHz, "
          f"poles of node a {estimate['pole_a_hz'] / 1e6:.0f} MHz, the fold nodes {estimate['pole_fold_hz'] / 1e6:.0f} MHz "
          f"and node b {estimate['pole_b_hz'] / 1e6:.0f} MHz (half the signal)")
    write(f"  phase margin {estimate['phase_margin_deg']:.1f} deg, Y to X bandwidth {estimate['bw_hz'] / 1e6:.1f} MHz, "
          f"beta phase {estimate['beta_phase_tt_deg']:.2f} deg at 4 MHz, beta into 10 kOhm {estimate['beta_10k']:.3f}, "
          f"r_z {estimate['rz_mid_ohm'] / 1e3:.0f} kOhm")
    write(f"  load lifted by {sizing.r_load / 1e3:g} kOhm: node b at the sink's gate level "
          f"({notes['vgs_sink']:.3f} V against {notes['vgs_load']:.3f} V of the load)")
    write("")

    rows = []
    with tempfile.TemporaryDirectory() as folder:
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            runs = [pool.submit(simulate, found, corner, Path(folder) / corner, corner == "ss") for corner in corners]
            for corner, job in zip(corners, runs):
                print(f"ddcc-report: simulating {corner}", file=sys.stderr)
                rows.append((corner, job.result()))

    write("ngspice on the schematic at the specification's corners (ss with low, ff with high resistors and")
    write("capacitors), every Y at 0.7 V, Z held at 0.7 V and 4 pF on X unless noted:")
    header = (f"  {'corner':6s} {'cell':11s} {'Idd uA':>7s} {'PM deg':>7s} {'fc MHz':>7s} {'BW MHz':>7s} "
              f"{'beta@f0':>8s} {'alpha@f0':>8s} {'rz kOhm':>8s} {'rz 0.45/0.95':>13s} {'Xoff mV':>8s}")
    write(header)
    for corner, results in rows:
        for label in ("ddcc", "ddcc_minus"):
            figures = results[label]
            beta, alpha = _phases(corner, label, figures)
            pm = figures.get("phase_margin_deg")
            fc = figures.get("crossover_hz")
            write(f"  {corner:6s} {label:11s} {figures['idd_ua']:7.1f} "
                  f"{(f'{pm:7.1f}' if pm is not None else '      -')} "
                  f"{(f'{fc / 1e6:7.1f}' if fc is not None else '      -')} "
                  f"{figures['bw_hz'] / 1e6:7.1f} "
                  f"{beta:8.2f} {alpha:8.2f} {figures['rz_mid_ohm'] / 1e3:8.0f} "
                  f"{figures['rz_low_ohm'] / 1e3:6.0f}/{figures['rz_high_ohm'] / 1e3:<6.0f} {figures['x_offset_mv']:8.2f}")
    write("  beta@f0 and alpha@f0 are phases in degrees at the corner's f0 (4.0 MHz at tt and ff, 5.4 MHz at ss).")
    write("")

    _swing(rows, "ddcc_minus", write)
    for corner, results in rows:
        figures = results["ddcc_minus"]
        if "thd_db" in figures:
            write(f"  {corner} full-swing allpass transient, THD at X: {figures['thd_half_db']:.1f} / "
                  f"{figures['thd_f0_db']:.1f} / {figures['thd_double_db']:.1f} dB at 0.5 / 1 / 2 times 5.4 MHz "
                  f"(fundamental {figures['x_half_mv']:.0f} / {figures['x_f0_mv']:.0f} / {figures['x_double_mv']:.0f} mV)")
    write("")

    write(f"DDCC2 (ddcc_out) into R4 = {R4 / 1e3:g} kOhm and {X_STRAY * 1e15:g} fF on X:")
    for corner, results in rows:
        figures = results["ddcc_out"]
        f0 = "ss" if corner == "ss" else "tt"
        write(f"  {corner}: Idd {figures['idd_ua']:.1f} uA, loop {figures['open_loop_dc_db']:.1f} dB at 10 kHz, "
              f"crossover {figures['open_crossover_hz'] / 1e6:.1f} MHz, phase margin "
              f"{figures['open_phase_margin_deg']:.1f} deg, beta {figures['beta_10khz']:.4f} at 10 kHz and "
              f"{figures[f'beta_{f0}']:.4f} at f0 ({figures[f'beta_phase_{f0}_deg']:.1f} deg), X offset "
              f"{figures['x_offset_mv']:.2f} mV")
    write("")

    write("The three DDCCs as they sit in the biquad (simulated Idd, uA):")
    for corner, results in rows:
        idd = {label: results[label]["idd_ua"] for label in ("ddcc_minus", "ddcc", "ddcc_out")}
        total = sum(idd.values())
        write(f"  {corner}: DDCC1 (Z-) {idd['ddcc_minus']:.1f} + DDCC3 {idd['ddcc']:.1f} + DDCC2 "
              f"{idd['ddcc_out']:.1f} = {total:.1f} against {budget.supply * 1e6:.0f}")
    write("  Each figure includes its own 1.5 uA IBIAS reference.")
    write("")

    write("Phase budget of the notch (row 5), from the DDCC lags alone:")
    for corner, results in rows:
        beta, alpha_plus = _phases(corner, "ddcc", results["ddcc"])
        beta_minus, alpha_minus = _phases(corner, "ddcc_minus", results["ddcc_minus"])
        total = abs(beta) + abs(beta_minus) + abs(alpha_plus) + abs(alpha_minus)
        write(f"  {corner}: lag alone (alpha1, alpha3, beta12, beta31) {total:.1f} deg at f0, notch about "
              f"{-20 * math.log10(math.radians(total)):.1f} dB at Q = 1 against the 25 dB of row 5 (3 deg)")
    return "\n".join(out) + "\n"


# The integrating form: each place's load on X, and the Z bar
PLACES = (("DDCC1", "ddcc_integrating_minus", X_WIRING), ("DDCC2", "ddcc_integrating", X_WIRING),
          ("DDCC3", "ddcc_integrating", X_WIRING + X_VOUT))
# xhigh_po at its high corner over typical, 2300 against 2000 ohm a square in the kit
RES_HIGH = 1.15
RZ_BAR = 80 * R_INTEGRATING * RES_HIGH


def x_capacitance(sizing: Sizing, tables: Tables) -> float:
    """The cell's own capacitance at X: the drain junctions of the two X cascodes and the feedback
    gate, of which a third is left, because the native's source follows it."""
    native = tables.curve(NATIVE, "tt", sizing.win, sizing.lin).at_density(sizing.i_tail / sizing.pair / sizing.win)
    return (_drains(sizing.wnc, sizing.sink) + _drains(sizing.wpc, sizing.cascode_p)
            + sizing.pair * native["cgg_per_w"] * sizing.win / 3)


def gm_kept(sizing: Sizing, tables: Tables, swing: float = 0.225) -> float:
    """The split-tail pair's transconductance at `swing` between its gates over that at rest, from the
    native's tt curve: each device carries its tail plus or minus the resistor's current, and the
    gates differ by the two Vgs and that current times the resistor. The tails are taken as
    saturated."""
    curve = tables.curve(NATIVE, "tt", sizing.win, sizing.lin)
    width = sizing.pair * sizing.win
    tail = sizing.i_tail

    def vgs(current):
        return float(np.interp(current / width, curve.id_per_w, curve.vgs))

    def drive(current):
        return vgs(tail + current) - vgs(tail - current) + current * sizing.r_degen * (1 + NATIVE_ETA)

    def current_at(vd):
        low, high = 0.0, tail * (1 - 1e-6)
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if drive(middle) < vd else (low, middle)
        return low

    step = 1e-3
    rest = current_at(step) / step
    here = (current_at(swing + step / 2) - current_at(swing - step / 2)) / step
    return here / rest


def hand_resistive(sizing: Sizing, tables: Tables, c_x: float, r_load: float = R_INTEGRATING) -> dict[str, float]:
    """The loop into r_load and c_x plus the cell's own X capacitance: node a integrates on its
    capacitor, with R_A's zero, r_b to node b and its own resistance, the fold and node b poles as
    for the capacitive load, and X's pole."""
    notes = sizing.notes
    stage = _first_stage(sizing, tables)
    gm_a, gm_sink = stage["gm_a"], notes["gm_sink"]
    c_own, c_a, r_a = notes["cap_a"], notes["c_node_a"], sizing.r_a
    c_total = c_x + x_capacitance(sizing, tables)

    def loop(f):
        s = 2j * math.pi * f
        branch = 1 / (r_a + 1 / (s * c_a + 1 / sizing.r_b))
        node_a = 1 / (s * c_own + 1 / stage["r_out"] + branch)
        x = r_load / (1 + s * r_load * c_total)
        return (gm_a * node_a * gm_sink * x / (1 + s / stage["pole_f"])
                * (1 + 1 / (1 + s / stage["pole_b"])) / 2)

    def closed(f):
        return loop(f) / (1 + loop(f))

    unity = _falls_to(lambda f: abs(loop(f)), 1)
    dc = abs(loop(1.0))
    return {
        "crossover_hz": unity,
        "phase_margin_deg": 180 + math.degrees(cmath.phase(loop(unity))),
        "loop_dc_db": 20 * math.log10(dc),
        "beta_dc": dc / (1 + dc),
        "beta_phase_tt_deg": math.degrees(cmath.phase(closed(4e6))),
        "beta_phase_ss_deg": math.degrees(cmath.phase(closed(5.4e6))),
        "x_pole_hz": 1 / (2 * math.pi * r_load * c_total),
        # the Z copy carries X's capacitive current too, which the load resistor does not
        "alpha_phase_tt_deg": math.degrees(math.atan(2 * math.pi * 4e6 * r_load * c_total)),
        "x_own_ff": x_capacitance(sizing, tables) * 1e15,
        "rz_mid_ohm": _rz(sizing, tables),
        "gm_kept": gm_kept(sizing, tables, sizing.notes.get("swing", 0.225)),
    }


def resistive(c_x: float, grounded: bool = False) -> str:
    """X into 10 kOhm, through the 0 V source Vl unless grounded, and c_x to mid-rail."""
    through = "cm" if grounded else "xl"
    return f"Rl x {through} {R_INTEGRATING:g}\nCx x cm {c_x:g}"


def simulate_integrating(found: dict[str, tuple[str, Sizing]], corner: str, folder: Path) -> dict[str, dict]:
    """Schematic-level runs for the integrating form's cells: each place's follower and opened loop, r_z,
    the headroom margins and the input pairs across the allpass swing."""
    folder.mkdir(parents=True, exist_ok=True)
    netlists = {}
    for name, (variant, sizing) in found.items():
        netlists[name] = folder / f"{name}.spice"
        netlists[name].write_text(sizing.netlist(name, variant))
        netlists[f"{name}_open"] = folder / f"{name}_open.spice"
        netlists[f"{name}_open"].write_text(_opened(sizing.netlist(f"{name}_open", variant)))

    def bench(name, where=BENCHES):
        return (where / f"{name}.sp").read_text()

    def run(deck, netlist, values=None):
        return spice.run(deck, [str(netlist)], corner, values, workdir=str(folder))

    results: dict[str, dict] = {}
    for place, cell, c_x in PLACES:
        sizing = found[cell][1]
        values = {"cell": cell, "ibias": sizing.ibias}
        figures = run(bench("follower"), netlists[cell], dict(values, load=resistive(c_x)))
        opened = run(bench("loop"), netlists[f"{cell}_open"], dict(values, cell=f"{cell}_open",
                                                                    load=resistive(c_x, grounded=True)))
        figures.update({f"open_{key}": value for key, value in opened.items()})
        results[place] = figures
    for cell, (variant, sizing) in found.items():
        values = {"cell": cell, "ibias": sizing.ibias}
        figures = run(bench("rz"), netlists[cell], dict(values, load=resistive(X_WIRING, grounded=True)))
        margins = run(bench("margins"), netlists[cell], dict(values, tail_model=sizing.tail_model,
                                                             load=resistive(X_WIRING, grounded=True)))
        if margins.get("rails_ok") != 1:
            raise spice.SimulationError(f"{cell} at {corner}: the margins run left the supply")
        figures.update(margins)
        results[cell] = figures
    pair = run(bench("ddcc_pair", ROOT / "benches" / "integrating"), netlists["ddcc_integrating_minus"])
    if pair.get("rails_ok") != 1:
        raise spice.SimulationError(f"ddcc_integrating_minus at {corner}: the pair run left the supply")
    results["ddcc_integrating_minus"].update(pair)
    return results


def _alpha(corner: str, place: str, figures: dict) -> float:
    f0 = "ss" if corner == "ss" else "tt"
    alpha = figures[f"alpha_phase_{f0}_deg"]
    if place == "DDCC1":
        alpha = alpha - 180 if alpha > 0 else alpha + 180
    return alpha


def report_integrating(corners=CORNERS, budget: Budget = Budget()) -> str:
    _check(corners)
    tables = Tables()
    found = integrating_cells(budget, tables)
    sizing = found["ddcc_integrating"][1]
    out = []
    write = out.append

    write("Integrating DDCC sizing report")
    write("generated by python -m levbiquadlib ddcc-report --form integrating; do not edit")
    write("")
    write(f"Budget: {budget.vdd} V supply, {budget.vcm} V mid-rail, X into {R_INTEGRATING / 1e3:g} kOhm with "
          f"{X_WIRING * 1e15:g} fF of wiring (DDCC1 and DDCC2) and {X_VOUT * 1e15:g} fF more at VOUT (DDCC3), "
          f"{sizing.i_out * 1e6:g} uA in the X and Z stages, {budget.swing * 1e3:g} mV between the gates of a pair, "
          f"r_z of at least 80 R at the high resistor corner ({RZ_BAR / 1e3:.0f} kOhm).")
    write("")
    _devices(found, write)
    total = sizing.supply("minus") + 2 * sizing.supply("plus")
    write(f"  DDCC1 (Z-) and two Z+ cells {total * 1e6:.1f} uA against {budget.supply * 1e6:.0f} uA "
          f"({(budget.supply - total) * 1e6:.1f} uA to spare)")
    write("")

    estimates = {place: hand_resistive(sizing, tables, c_x) for place, _, c_x in PLACES}
    first = estimates["DDCC1"]
    write("Hand estimate from the tables (tt):")
    write(f"  node a {sizing.notes['c_node_a'] * 1e15:.0f} fF through {sizing.r_a / 1e3:g} kOhm, "
          f"{sizing.r_b / 1e6:.2f} MOhm on to node b; X's own capacitance {first['x_own_ff']:.0f} fF; "
          f"r_z {first['rz_mid_ohm'] / 1e3:.0f} kOhm at mid-rail; gm kept at +-{budget.swing * 1e3:g} mV "
          f"{first['gm_kept']:.2f}")
    for place, _, c_x in PLACES:
        estimate = estimates[place]
        write(f"  {place} ({c_x * 1e15:g} fF on X): loop {estimate['loop_dc_db']:.1f} dB at DC, crossover "
              f"{estimate['crossover_hz'] / 1e6:.1f} MHz, X pole {estimate['x_pole_hz'] / 1e6:.0f} MHz, phase margin "
              f"{estimate['phase_margin_deg']:.1f} deg, beta {estimate['beta_dc']:.4f}, beta phase "
              f"{estimate['beta_phase_tt_deg']:.2f} / {estimate['beta_phase_ss_deg']:.2f} deg at 4.0 / 5.4 MHz, "
              f"alpha's lead {estimate['alpha_phase_tt_deg']:.2f} deg at 4.0 MHz")
    write("")

    rows = []
    with tempfile.TemporaryDirectory() as folder:
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            runs = [pool.submit(simulate_integrating, found, corner, Path(folder) / corner) for corner in corners]
            for corner, job in zip(corners, runs):
                print(f"ddcc-report: simulating {corner}", file=sys.stderr)
                rows.append((corner, job.result()))

    write("ngspice on the schematic at the specification's corners (ss with low, ff with high resistors and")
    write("capacitors), every Y at 0.7 V and Z held at 0.7 V; each place with its own load on X:")
    write(f"  {'corner':6s} {'place':6s} {'Idd uA':>7s} {'PM open':>8s} {'PM read':>8s} {'fc MHz':>7s} "
          f"{'beta DC':>8s} {'|beta|f0':>8s} {'beta@f0':>8s} {'alpha@f0':>8s} {'net@f0':>7s} {'Xoff mV':>8s}")
    for corner, results in rows:
        f0 = "ss" if corner == "ss" else "tt"
        for place, _, _ in PLACES:
            figures = results[place]
            alpha = _alpha(corner, place, figures)
            beta = figures[f"beta_phase_{f0}_deg"]
            write(f"  {corner:6s} {place:6s} {figures['idd_ua']:7.1f} {figures['open_phase_margin_deg']:8.1f} "
                  f"{figures['phase_margin_closed_deg']:8.1f} {figures['open_crossover_hz'] / 1e6:7.1f} "
                  f"{figures['beta_10khz']:8.4f} {figures[f'beta_{f0}']:8.4f} {beta:8.2f} {alpha:8.2f} "
                  f"{beta + alpha:7.2f} {figures['x_offset_mv']:8.2f}")
    write("  PM open is the margin of the loop opened at the feedback gate, PM read the same read back from the")
    write("  closed follower; the phases are in degrees at the corner's f0 (4.0 MHz at tt and ff, 5.4 MHz at ss),")
    write("  alpha with the current that X's capacitance takes, and net their sum.")
    write("")
    write(f"Z output resistance (kOhm) at 0.45 / 0.7 / 0.95 V against {RZ_BAR / 1e3:.0f} kOhm:")
    for corner, results in rows:
        parts = []
        for cell in found:
            figures = results[cell]
            least = min(figures["rz_low_ohm"], figures["rz_mid_ohm"], figures["rz_high_ohm"])
            parts.append(f"{cell} {figures['rz_low_ohm'] / 1e3:.0f} / {figures['rz_mid_ohm'] / 1e3:.0f} / "
                         f"{figures['rz_high_ohm'] / 1e3:.0f} ({'met' if least >= RZ_BAR else 'missed'})")
        write(f"  {corner}: " + "; ".join(parts))
    write("")
    _swing(rows, "ddcc_integrating_minus", write)
    write("")
    write("The three DDCCs as they sit in the integrating form (simulated Idd, uA, row 3 at 300):")
    for corner, results in rows:
        idd = {place: results[place]["idd_ua"] for place, _, _ in PLACES}
        total = sum(idd.values())
        write(f"  {corner}: DDCC1 {idd['DDCC1']:.1f} + DDCC2 {idd['DDCC2']:.1f} + DDCC3 {idd['DDCC3']:.1f} = "
              f"{total:.1f}, {budget.supply * 1e6 - total:.1f} to spare")
    write("  Each figure includes its own 1.5 uA IBIAS reference.")
    write("")
    tt = dict(rows).get("tt")
    if tt is not None:
        write("Hand estimate against ngspice at tt (simulated over hand):")
        for place, cell, _ in PLACES:
            estimate, figures = estimates[place], tt[place]
            write(f"  {place}: crossover {figures['open_crossover_hz'] / estimate['crossover_hz']:.2f}, phase margin "
                  f"{figures['open_phase_margin_deg'] / estimate['phase_margin_deg']:.2f}, 1 - beta "
                  f"{(1 - figures['beta_10khz']) / (1 - estimate['beta_dc']):.2f}, beta phase at 4 MHz "
                  f"{figures['beta_phase_tt_deg'] / estimate['beta_phase_tt_deg']:.2f}, alpha's lead at 4 MHz "
                  f"{_alpha('tt', place, figures) / estimate['alpha_phase_tt_deg']:.2f}")
        write(f"  r_z at mid-rail {tt['ddcc_integrating']['rz_mid_ohm'] / first['rz_mid_ohm']:.2f}, gm kept "
              f"{tt['ddcc_integrating_minus']['gm_kept_700'] / first['gm_kept']:.2f}, supply "
              f"{tt['DDCC2']['idd_ua'] / (sizing.supply('plus') * 1e6):.2f} (Z+) and "
              f"{tt['DDCC1']['idd_ua'] / (sizing.supply('minus') * 1e6):.2f} (Z-) against the mirror ratios")
        write("  The tables give gds at |Vds| = 0.4 V, while the PMOS sources of the X and Z stages sit at about")
        write("  0.24 V, where their gds is higher, so the hand r_z reads high; the tests hold the simulated r_z")
        write("  against the same formula with the operating point's gm and gds.")
    return "\n".join(out) + "\n"
