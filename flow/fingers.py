"""The finger check the kit's LVS does not make: every MOS device's finger count and finger width
in the layout equal the netlist's ng and w/ng.

Usage: $KLAYOUT_PY flow/fingers.py <lvsdb> <fingers table> <cell> <out.json> [--rules spec/layout_rules.csv]

The kit's KLayout LVS compares a MOS device's total W (and L) only: it combines the parallel
fingers of the layout into one device before comparing, so four 4 um fingers and eight 2 um
fingers of the same total pass alike, while the schematic's and the layout's current ratios (and
their junction areas) differ. This script reads the LVS database the kit's deck wrote (.lvsdb,
flow/lvs.tcl) and, for every device pair of every circuit pair of its cross-reference (the core
and each of its cells):
  layout     the fingers are the device itself and the devices the deck combined into it
             (Device.each_combined_abstract); each finger's width is its gate area over L,
             read from the finger's own geometry (the largest terminal shape of its device
             abstract with one side L: the gate, W x L)
  schematic  ng and w/ng from flow/spice2cdl.tcl's finger table (<cdl>.fingers: subckt, element,
             ng, total W, L), matched by circuit and element name (KLayout drops the element
             letter: MN1 is the device N1)
A device passes when the counts are equal and every layout finger is within finger_width_tol
(spec/layout_rules.csv) of w/ng. A device the cross-reference does not pair, or a MOS of the
table that the database does not hold, fails; a database without any MOS pair cannot be judged.
Writes <out.json> {"cell", "pass", "devices": [...], "checked", "bad", "limit_um", "detail",
"error"}; exit 0 pass, 1 fail, 2 could not judge (flow/layout_rule.py verdict).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout_rule  # noqa: E402


def read_table(path):
    """{(SUBCKT, ELEMENT): (ng, w_total_um, l_um)} of spice2cdl's finger table."""
    out = {}
    with open(path) as f:
        for line in f:
            t = line.split()
            if len(t) != 5:
                continue
            sub, name, ng, w, l = t
            out[(sub.upper(), name.upper())] = (int(ng), float(w.rstrip("u")), float(l.rstrip("u")))
    return out


def finger_widths(lvs, dev, l_um):
    """Each finger's width (um) of a layout device: gate area / L of its own and its combined
    device abstracts."""
    import klayout.db as db
    ly = lvs.internal_layout()
    dbu = ly.dbu
    out = []
    for da in [dev.device_abstract] + [a.device_abstract for a in dev.each_combined_abstract()]:
        cell = ly.cell(da.cell_index())
        best = 0.0
        for li in ly.layer_indexes():
            reg = db.Region(cell.shapes(li))
            reg.merge()
            for poly in reg.each():
                # the gate is W x L: one side of its box is L (a source/drain strip's sides are
                # its width, about 0.3-0.7 um, and W); of those, the gate is the largest
                b = poly.bbox()
                if min(abs(b.width() * dbu - l_um), abs(b.height() * dbu - l_um)) < 2 * dbu:
                    best = max(best, poly.area() * dbu * dbu)
        out.append(best / l_um)
    return out


def judge_pairs(pairs, table, tol):
    """The verdict of every device from plain data, so that a test can hold it without a kit run.
    pairs: [(circuit, schematic name or None, layout name or None, [finger widths um])];
    table: read_table(). Returns (devices, bad)."""
    devices, bad, seen = [], [], set()
    for circuit, sname, lname, widths in pairs:
        key = (circuit.upper(), ("M" + sname).upper()) if sname else None
        rec = {"circuit": circuit, "schematic": sname, "layout": lname, "fingers_layout": len(widths),
               "widths_layout_um": [round(w, 4) for w in widths]}
        if key is None or lname is None:
            rec.update(ok=False, why="not paired by the LVS cross-reference")
        elif key not in table:
            rec.update(ok=False, why=f"no MOS {key[1]} of {circuit} in the finger table")
        else:
            seen.add(key)
            ng, w, l = table[key]
            wf = w / ng
            rec.update(fingers_schematic=ng, width_schematic_um=round(wf, 4))
            off = max(abs(x - wf) for x in widths) if widths else float("inf")
            if len(widths) != ng:
                rec.update(ok=False, why=f"{len(widths)} fingers drawn, ng={ng} in the netlist")
            elif off > tol:
                rec.update(ok=False, why=f"a finger {off:.4f} um off w/ng = {wf:g} um")
            else:
                rec.update(ok=True, why="")
        devices.append(rec)
        if not rec["ok"]:
            bad.append(f"{circuit}/{sname or lname}: {rec['why']}")
    circuits = {c.upper() for c, *_ in pairs}
    for key in sorted(table):
        if key[0] in circuits and key not in seen:
            bad.append(f"{key[0].lower()}/{key[1]}: in the netlist, not in the layout's cross-reference")
    return devices, bad


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("lvsdb")
    ap.add_argument("table")
    ap.add_argument("cell")
    ap.add_argument("out")
    ap.add_argument("--rules", default=layout_rule.RULES)
    a = ap.parse_args()

    def judge():
        import klayout.db as db
        tol = layout_rule.limits(a.rules, ["finger_width_tol"])["finger_width_tol"]
        table = read_table(a.table)
        lvs = db.LayoutVsSchematic()
        lvs.read(a.lvsdb)
        xref = lvs.xref()
        pairs = []
        for cp in xref.each_circuit_pair():
            lc, sc = cp.first(), cp.second()
            circuit = (sc or lc).name
            for dp in xref.each_device_pair(cp):
                ld, sd = dp.first(), dp.second()
                cls = (ld or sd).device_class().name.lower()
                if "mos" not in cls:
                    continue
                widths = finger_widths(lvs, ld, ld.parameter("L")) if ld else []
                pairs.append((circuit, sd.expanded_name() if sd else None,
                              ld.expanded_name() if ld else None, widths))
        if not pairs:
            raise RuntimeError(f"{a.lvsdb}: no MOS device pair in the cross-reference")
        devices, bad = judge_pairs(pairs, table, tol)
        return {"cell": a.cell, "pass_": not bad, "devices": devices, "checked": len(devices),
                "bad": bad, "limit_um": tol, "lvsdb": a.lvsdb,
                "detail": (f"{len(devices)} MOS devices, finger count and width as in the netlist"
                           if not bad else f"{len(bad)} of {len(devices)} differ: " + "; ".join(bad[:6]))}

    return layout_rule.verdict("fingers", a.out, a.cell, judge, {"devices": [], "checked": 0, "bad": []})


if __name__ == "__main__":
    sys.exit(main())
