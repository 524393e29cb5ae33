"""The DDCC sizing report: the hand estimates from the gm/Id tables beside ngspice on the schematic."""

from __future__ import annotations

import cmath
import math
import tempfile
from pathlib import Path

from .. import spice
from ..gmid import Tables
from .ddcc import NFET, PFET, Budget, Sizing, size

BENCHES = Path(__file__).resolve().parents[2] / "benches" / "sizing"
F0 = {"tt": 4.0e6, "ss": 5.4e6, "ff": 3.1e6}


def hand(sizing: Sizing, budget: Budget, tables: Tables) -> dict[str, float]:
    """Two-pole loop (X with the load, node a with its own capacitance) and r_z from gds."""
    notes = sizing.notes
    gm_pair, gm_sink, cap_a, r_a = notes["gm_pair"], notes["gm_sink"], notes["cap_a"], notes["r_a"]
    crossover = gm_pair * r_a * gm_sink / (2 * budget.c_load)
    pole_a = 1 / (r_a * cap_a)
    margin = 90 - math.degrees(math.atan(crossover / pole_a))

    def closed(f):
        s = 2j * math.pi * f
        return 1 / (1 + s / crossover + s * s / (crossover * pole_a))

    low, high = 1e5, 1e10
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(closed(middle)) > 1 / math.sqrt(2):
            low = middle
        else:
            high = middle

    # r_z: each cascoded side is gm/gds of the cascode times ro of the source under it
    per_n = sizing.i_out / sizing.sink
    main_n = tables.curve(NFET, "tt", sizing.wn, sizing.ln).at_density(per_n / sizing.wn)
    cas_n = tables.curve(NFET, "tt", sizing.wnc, sizing.lnc).at_density(per_n / sizing.wnc)
    main_p = tables.curve(PFET, "tt", sizing.wp, sizing.lp).at_density(sizing.unit / sizing.wp)
    per_pc = sizing.i_out / sizing.cascode_p
    cas_p = tables.curve(PFET, "tt", sizing.wpc, sizing.lpc).at_density(per_pc / sizing.wpc)
    ro_n = 1 / (main_n["gds_id"] * sizing.i_out)
    ro_p = 1 / (main_p["gds_id"] * sizing.i_out)
    side_n = cas_n["gm_id"] / cas_n["gds_id"] * ro_n
    side_p = cas_p["gm_id"] / cas_p["gds_id"] * ro_p
    # DDCC2 at half bias into 10 kOhm: both gm halve and the replica's 1/gm doubles
    replica = r_a - notes["triode"]
    gain_10k = (gm_pair / 2) * (notes["triode"] + 2 * replica) / 2 * (gm_sink / 2) * 10e3
    return {
        "loop_dc_10k_half_db": 20 * math.log10(gain_10k),
        "crossover_hz": crossover / (2 * math.pi),
        "pole_a_hz": pole_a / (2 * math.pi),
        "phase_margin_deg": margin,
        "bw_hz": low,
        "beta_phase_tt_deg": math.degrees(cmath.phase(closed(4e6))),
        "beta_phase_ss_deg": math.degrees(cmath.phase(closed(5.4e6))),
        "rz_mid_ohm": side_n * side_p / (side_n + side_p),
    }


def simulate(sizing: Sizing, corner: str, folder: Path) -> dict[str, dict[str, float]]:
    """Schematic-level runs of the follower, loop and r_z benches for both cells and half-scale DDCC2."""
    plus = folder / "ddcc.spice"
    minus = folder / "ddcc_minus.spice"
    opened = folder / "ddcc_open.spice"
    plus.write_text(sizing.netlist("ddcc", "plus"))
    minus.write_text(sizing.netlist("ddcc_minus", "minus"))
    lines = []
    for line in sizing.netlist("ddcc_open", "plus").splitlines():
        fields = line.split()
        if line.startswith(".subckt"):
            line += " XF"
        elif fields and fields[0].startswith("X") and fields[2] == "X":
            fields[2] = "XF"
            line = " ".join(fields)
        lines.append(line)
    opened.write_text("\n".join(lines) + "\n")

    def bench(name):
        return (BENCHES / f"{name}.sp").read_text()

    cap = "Cl x cm 4p"
    results = {}
    for label, netlist, cell, ibias in (("ddcc", plus, "ddcc", sizing.ibias),
                                        ("ddcc_minus", minus, "ddcc_minus", sizing.ibias),
                                        ("ddcc at half bias", plus, "ddcc", sizing.ibias / 2)):
        values = {"cell": cell, "ibias": ibias}
        figures = spice.run(bench("follower"), [str(netlist)], corner, values, workdir=str(folder))
        figures.update(spice.run(bench("rz"), [str(netlist)], corner, values, workdir=str(folder)))
        if cell == "ddcc":
            loop = {"cell": "ddcc_open", "ibias": ibias, "load": cap}
            figures.update(spice.run(bench("loop"), [str(opened)], corner, loop, workdir=str(folder)))
            resistive = {"cell": "ddcc_open", "ibias": ibias, "load": "Rl x cm 10k"}
            extra = spice.run(bench("loop"), [str(opened)], corner, resistive, workdir=str(folder))
            figures["phase_margin_10k_deg"] = extra["phase_margin_deg"]
            figures["loop_dc_10k_db"] = extra["loop_dc_db"]
        results[label] = figures
    return results


def _phases(corner: str, label: str, figures: dict) -> tuple[float, float]:
    """Beta and alpha phase at the corner's f0; the Z- cell's alpha is measured against -1."""
    f0 = "ss" if corner == "ss" else "tt"
    alpha = figures[f"alpha_phase_{f0}_deg"]
    if label == "ddcc_minus":
        alpha = alpha - 180 if alpha > 0 else alpha + 180
    return figures[f"beta_phase_{f0}_deg"], alpha


def report(corners=("tt", "ss", "ff"), budget: Budget = Budget()) -> str:
    tables = Tables()
    sizing = size(budget, tables)
    estimate = hand(sizing, budget, tables)
    out = []
    write = out.append

    write("DDCC sizing report")
    write("generated by python -m levbiquadlib ddcc-report; do not edit")
    write("")
    write(f"Budget: {budget.vdd} V supply, {budget.vcm} V mid-rail, {budget.c_load * 1e12:g} pF on X, "
          f"{budget.x_peak * 1e6:g} uA peak out of X, {budget.supply * 1e6:g} uA for the biquad "
          f"with {budget.reserve * 100:g} % kept for ff and Monte Carlo.")
    write("")
    write("Devices (fingers of W x L in um):")
    for variant in ("plus", "minus"):
        write(f"  {'ddcc' if variant == 'plus' else 'ddcc_minus'}:")
        for group in sizing.groups(variant):
            write(f"    {group.name:4s} {group.model:14s} d={group.drain:5s} g={group.gate:5s} s={group.source:4s} "
                  f"{group.fingers:3d} x {group.w:g} x {group.l:g}")
    write("")
    write("Branch currents as the mirror ratios set them (uA):")
    for variant in ("plus", "minus"):
        branches = sizing.branches(variant)
        write(f"  {'ddcc' if variant == 'plus' else 'ddcc_minus'}: " +
              ", ".join(f"{name} {value * 1e6:.2f}" for name, value in branches.items()) +
              f"; sum {sizing.supply(variant) * 1e6:.1f}")
    write("")
    write("Hand estimate from the tables (tt):")
    write(f"  pair gm {sizing.notes['gm_pair'] * 1e6:.0f} uS a device, sink gm {sizing.notes['gm_sink'] * 1e6:.0f} uS, "
          f"node a {sizing.notes['cap_a'] * 1e15:.0f} fF, R_a {sizing.notes['r_a'] / 1e3:.1f} kOhm "
          f"(triode {sizing.notes['triode'] / 1e3:.1f} kOhm)")
    write(f"  crossover {estimate['crossover_hz'] / 1e6:.1f} MHz, node-a pole {estimate['pole_a_hz'] / 1e6:.1f} MHz, "
          f"phase margin {estimate['phase_margin_deg']:.1f} deg, Y to X bandwidth {estimate['bw_hz'] / 1e6:.1f} MHz, "
          f"beta phase {estimate['beta_phase_tt_deg']:.2f} deg at 4 MHz, r_z {estimate['rz_mid_ohm'] / 1e3:.0f} kOhm")
    write("")

    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for corner in corners:
            rows.append((corner, simulate(sizing, corner, Path(folder))))

    write("ngspice on the schematic, every Y at 0.7 V (Z held at 0.7 V, 4 pF on X unless noted):")
    header = (f"  {'corner':6s} {'cell':18s} {'Idd uA':>7s} {'PM deg':>7s} {'fc MHz':>7s} {'BW MHz':>7s} "
              f"{'beta@f0':>8s} {'alpha@f0':>8s} {'rz kOhm':>8s} {'rz 0.45/0.95':>13s} {'Xoff mV':>8s}")
    write(header)
    for corner, results in rows:
        for label, figures in results.items():
            beta, alpha = _phases(corner, label, figures)
            pm = figures.get("phase_margin_deg")
            fc = figures.get("crossover_hz")
            write(f"  {corner:6s} {label:18s} {figures['idd_ua']:7.1f} "
                  f"{(f'{pm:7.1f}' if pm is not None else '      -')} "
                  f"{(f'{fc / 1e6:7.1f}' if fc is not None else '      -')} "
                  f"{figures['bw_hz'] / 1e6:7.1f} "
                  f"{beta:8.2f} {alpha:8.2f} {figures['rz_mid_ohm'] / 1e3:8.0f} "
                  f"{figures['rz_low_ohm'] / 1e3:6.0f}/{figures['rz_high_ohm'] / 1e3:<6.0f} {figures['x_offset_mv']:8.2f}")
    write("  beta@f0 and alpha@f0 are phases in degrees at the corner's f0 (4.0 MHz at tt and ff, 5.4 MHz at ss).")
    write("")

    write("The DDCCs as they sit in the biquad (simulated Idd, uA):")
    for corner, results in rows:
        ddcc1 = results["ddcc_minus"]["idd_ua"]
        ddcc3 = results["ddcc"]["idd_ua"]
        ddcc2 = results["ddcc at half bias"]["idd_ua"]
        total = ddcc1 + ddcc3 + ddcc2
        write(f"  {corner}: DDCC1 (Z-) {ddcc1:.1f} + DDCC3 {ddcc3:.1f} + DDCC2 at half bias {ddcc2:.1f} = "
              f"{total:.1f} against 300 ({300 - total:+.1f})")
    write("  Each figure includes its own 1.5 uA (0.75 uA at half bias) IBIAS reference.")
    write("")

    write("DDCC2 drives R4 = 10 kOhm and no capacitor at half bias (loop gain and phase margin):")
    for corner, results in rows:
        figures = results["ddcc at half bias"]
        gain = 10 ** (figures['loop_dc_10k_db'] / 20)
        write(f"  {corner}: loop gain {figures['loop_dc_10k_db']:.1f} dB (beta about {gain / (1 + gain):.2f}), "
              f"phase margin {figures['phase_margin_10k_deg']:.1f} deg")
    write("")

    write("Phase budget of the notch (row 5), from the DDCC lags alone:")
    for corner, results in rows:
        beta, alpha_plus = _phases(corner, "ddcc", results["ddcc"])
        _, alpha_minus = _phases(corner, "ddcc_minus", results["ddcc_minus"])
        total = 2 * abs(beta) + abs(alpha_plus) + abs(alpha_minus)
        write(f"  {corner}: lag alone (alpha1, alpha3, beta12, beta31) {total:.1f} deg at f0, notch about "
              f"{-20 * math.log10(math.radians(total)):.1f} dB at Q = 1 against the 25 dB of row 5 (3 deg)")
    write("")
    widths = [results[label]["bw_hz"] / 1e6 for _, results in rows for label in ("ddcc", "ddcc_minus")]
    write(f"The lag is what the 300 uA buys: the followers reach {min(widths):.0f} to {max(widths):.0f} MHz "
          "where the notch alone,")
    write("judged by lag, wants about 240 MHz. Rows 2 and 5 must be won with the knobs that cost no current.")
    return "\n".join(out) + "\n"
