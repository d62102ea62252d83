"""core: the core laid out whole (cells/core/core.spice, layout/core.tcl): its own measurement
functions. The core holds no device of its own; its figures are the first check of the cells
working together through the core's own routes: f with the VCO's ICTL fed from the reference's ILO
and IHI inside the core at the untrimmed code, and the core's supply current (benches/core_check),
each held against the separately extracted cells' figures of the same quantity (the VCO on the
reference chain, benches/vco_tuning; the core current bench of the reference, benches/core_current)
within core_vs_cells (spec/limits.csv): two independent simulations of one quantity, so a factor
of 2, a swapped range end (ILO against IHI is 7x) or a lost bias shows. The binding rows are
measured on the cells until the next issue moves them onto the core.
"""
import glob
import json
import os

import block_iref
import spec
import wells
from measure import parse

CELL = "core"
SCH = os.path.join(spec.ROOT, "cells", CELL, CELL + ".spice")
ENDS = {1: "lo", 2: "hi"}


def check_point(r):
    """One range end of the core check: f over 8 whole periods, the control current the VCO took,
    the core's supply current over the same periods (VDD's, every cell and the buffer)."""
    return {"end": ENDS[int(r["end"])], "code": int(r["code"]), "f": 8.0 / (r["tr8"] - r["tr0"]),
            "i_ctl": r["i"], "i_core": -r["i_vdd"], "vhi": r["vhi"], "vlo": r["vlo"],
            "v_outp": r["vop"], "v_outn": r["von"]}


def measure_view(run_dir, view):
    out = {"corners": {}}
    for d in sorted(glob.glob(os.path.join(run_dir, view, "core_check.*.nom"))):
        c = os.path.basename(d).split(".")[1]
        pts = [check_point(r) for r in parse(os.path.join(d, "results.txt")) if r.get("run") == "core"]
        out["corners"][c] = {"check": {p["end"]: p for p in pts}}
    return out


def figure(view, rid):
    """The core measures no spec row yet (the rows are measured on the cells until issue 15)."""
    return None


def cells_figures(meas, view, corner):
    """The separately simulated cells' figures of the same quantities at a corner: f at both range
    ends at the untrimmed code on the reference chain (the VCO block's vco_tuning), and the core
    current bench's total at the untrimmed code (the reference block's core_current: the VCO on
    IHI, so it stands beside the core check's IHI end)."""
    vco = ((meas.get("vco") or {}).get(view) or {}).get("corners", {}).get(corner, {})
    ref = ((meas.get("iref") or {}).get(view) or {}).get("corners", {}).get(corner, {})
    tu = vco.get("tuning_untrimmed") or {}
    core = (ref.get("core") or {}).get(str(block_iref.code_nom())) or {}
    return {"f_lo": tu.get("f_lo"), "f_hi": tu.get("f_hi"), "i_lo": tu.get("i_lo"), "i_hi": tu.get("i_hi"),
            "i_core_hi": core.get("total")}


def comparisons(meas, view):
    """[(corner, quantity, core value, cells value, shift %)] of a view: f and control current at
    both ends, the core current at the IHI end."""
    out = []
    for c, e in sorted(((meas.get("core") or {}).get(view) or {}).get("corners", {}).items()):
        ch, cf = e.get("check") or {}, cells_figures(meas, view, c)
        pairs = [("f at ILO", (ch.get("lo") or {}).get("f"), cf["f_lo"]),
                 ("f at IHI", (ch.get("hi") or {}).get("f"), cf["f_hi"]),
                 ("ILO into ICTL", (ch.get("lo") or {}).get("i_ctl"), cf["i_lo"]),
                 ("IHI into ICTL", (ch.get("hi") or {}).get("i_ctl"), cf["i_hi"]),
                 ("core current (ICTL from IHI)", (ch.get("hi") or {}).get("i_core"), cf["i_core_hi"])]
        for q, a, b in pairs:
            shift = None if a is None or b is None or b == 0 else (a / b - 1.0) * 100.0
            out.append((c, q, a, b, shift))
    return out


def worst_shift(meas, view):
    """The largest |shift| of the core's figures from the cells' (None: nothing to compare)."""
    s = [abs(x[4]) for x in comparisons(meas, view) if x[4] is not None]
    return max(s) if s else None


def well_table(root=spec.ROOT):
    """[(cell, well record)] of every extracted cell's n-wells (run/pex/<cell>/pex.json), with the
    hand capacitance at 0 V and at 1 V of reverse bias (flow/wells.py hand_cap)."""
    out = []
    for block, info in spec.blocks().items():
        p = os.path.join(root, "run", "pex", info["cell"], "pex.json")
        if not os.path.exists(p):
            continue
        for w in json.load(open(p)).get("wells", []):
            out.append((info["cell"], dict(w, c0=wells.hand_cap(w["area_um2"], w["perimeter_um"]),
                                          c1=wells.hand_cap(w["area_um2"], w["perimeter_um"], 1.0))))
    return out


def pins(path=SCH):
    """The core's pins and the netlist header's reason for each (the 'Pins, and why' block)."""
    lines, on = [], False
    for line in open(path):
        if line.startswith("* Pins, and why"):
            on = True
            continue
        if on and not line.startswith("*"):
            break
        if on:
            lines.append(line[1:].rstrip())
    return lines


def _f(x, scale=1.0, fmt="{:.2f}"):
    return "-" if x is None else fmt.format(x * scale)


def report(bm, run_dir, out_dir, mode):
    mpath = os.path.join(run_dir, "measurements.json")
    meas = json.load(open(mpath)) if os.path.exists(mpath) else {"core": bm}
    lay = (bm.get("signoff") or {}).get("layout") or {}
    L = ["## Pins (cells/core/core.spice)", "", "```"] + pins() + ["```", ""]
    if lay.get("bbox_um"):
        w, h = lay["bbox_um"]
        L += ["## Area", "",
              f"{w:g} x {h:g} um = {w * h / 1e6:.4f} mm2, aspect ratio {max(w, h) / min(w, h):.2f} "
              "(the first figure of the tile_area row; the tile adds the pads, the mux and the digital parts).", ""]
    L += ["## First post-layout check at the untrimmed code (benches/core_check.spice)", "",
          f"The core powered by a VDD ramp, ICTL fed from ILO and then from IHI inside the core, code "
          f"{block_iref.code_nom()}; beside each figure the separately simulated cells' (the VCO on the "
          "reference chain, benches/vco_tuning; the reference's core current bench, benches/core_current, "
          "which runs the VCO from IHI). Shift = core / cells - 1; the gate core_vs_cells "
          f"(spec/limits.csv) holds |shift| <= {spec.limits()['core_vs_cells']['value']:g} %.", "",
          "| view | corner | quantity | core | cells | shift [%] |", "|---|---|---|---|---|---|"]
    for view, name in (("sch", "schematic"), ("pex", "extracted (with the n-wells)")):
        for c, q, a, b, s in comparisons(meas, view):
            unit, scale = ("kHz", 1e-3) if q.startswith("f ") else (("nA", 1e9) if "ICTL" in q else ("uA", 1e6))
            L.append(f"| {name} | {c} | {q} [{unit}] | {_f(a, scale)} | {_f(b, scale)} | {_f(s)} |")
    L.append("")
    wt = well_table()
    if wt:
        L += ["## n-well junctions added to the extracted netlists (flow/pex.tcl, flow/wells.py)", "",
              "Magic's extraction leaves the n-well-to-substrate junction out; the flow adds the kit's ddnwpsub "
              "(diodes.lib) for every n-well not on VDD, between the well's node and VSS, as the rectangle of the "
              "same area and perimeter read from the GDS. Hand capacitance from the kit model's area, sidewall and "
              "corner terms (flow/wells.py hand_cap):", "",
              "| cell | well node | area [um2] | perimeter [um] | added | C at 0 V [fF] | C at 1 V [fF] |",
              "|---|---|---|---|---|---|---|"]
        for cell, w in wt:
            L.append(f"| {cell} | {w['node']} | {w['area_um2']:.2f} | {w['perimeter_um']:.2f} | "
                     f"{'yes' if w['added'] else 'no (VDD)'} | {w['c0'] * 1e15:.2f} | {w['c1'] * 1e15:.2f} |")
        L.append("")
    vw = (((meas.get("vco") or {}).get("pex") or {}).get("wells")) or {}
    if vw:
        L += ["What the VCO's wells do to f (benches/vco_wells.spice, the extracted VCO with and without them; "
              "the hand estimate is the follower-output wells' extra charge on each rising output edge, "
              "-4*C_w*dV*f/I_ctl; the switch wells on the timing plates cancel to first order: the plate's "
              "step and its ramp divide alike between the timing capacitor and the well):", "",
              "| corner | I_ctl [nA] | f without wells [kHz] | f with wells [kHz] | shift [%] | hand [%] |",
              "|---|---|---|---|---|---|"]
        for c, pts in sorted(vw.items()):
            for p in pts:
                L.append(f"| {c} | {p['i'] * 1e9:.0f} | {p['f_nowells'] * 1e-3:.2f} | {p['f_wells'] * 1e-3:.2f} | "
                         f"{p['shift_pct']:.2f} | {p['hand_pct']:.2f} |")
        L.append("")
    return L
