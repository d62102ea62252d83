"""Layout rule script: the substrate guard ring around every MIM capacitor (cap_cmim).

Usage: $KLAYOUT_PY flow/guard_ring.py <gds> <topcell> <out.json> [--net VSS] [--rules spec/layout_rules.csv]

RC extraction cannot see a guard ring, so this script is the check. For every MIM shape of the
layout (each merged MIM polygon is one capacitor) it asks:
  (a) closed    an Activ polygon has a hole that holds the whole MIM: the region between
                capacitor and ring is enclosed; a gap anywhere opens the hole and fails.
  (b) tie       the ring is a substrate tie: all of its Activ under pSD (p+), none of it in
                NWell, Metal1 over all of it, and Cont on it so that no point of the ring is
                farther than guard_ring_cont_reach from a contact.
  (c) distance  the ring (its Activ and the Metal1 polygon on it) keeps at least
                guard_ring_min_distance from the MIM (spec/layout_rules.csv says why).
  (d) vss       the ring's Metal1 and its tie diffusion are one net with a top-level label
                of the supply net (VSS) on some metal: connectivity through the p+ tie, Cont,
                Metal1, Via1, Metal2 ... TopVia1, TopMetal1 (klayout.db LayoutToNetlist).
Layer numbers come from the kit's layer table ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/
sg13g2.lyp, names like "MIM.drawing", "Metal1.text"), not typed in here.

Writes <out.json> {"cell", "pass", "closed", "tie_layers_ok", "distance_um", "limit_um",
"distance_ok", "vss", "caps": [one record per capacitor], "detail", "error"}; "error" is
non-empty only when the script could not judge (then "pass" is false). Exit 0 on pass,
1 on fail, 2 when it could not judge. A layout without any MIM fails: the check exists
for a cell that holds a capacitor, and a layer-table slip must not read as a pass.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout_rule  # noqa: E402  (the rule scripts' shared layer table, limits and verdict)
from layout_rule import METALS, RULES, VIAS  # noqa: E402,F401


def kit_layers():
    """{name: (layer, datatype)} from the kit's KLayout layer table, with the layers this script reads."""
    return layout_rule.kit_layers(["Activ.drawing", "pSD.drawing", "NWell.drawing", "Cont.drawing", "MIM.drawing"])


def rules(path):
    return layout_rule.limits(path, ("guard_ring_min_distance", "guard_ring_cont_reach"))


def seg_dist(a1, a2, b1, b2):
    """Least distance between segments a1-a2 and b1-b2 (tuples, any unit)."""
    def cross(o, p, q):
        return (p[0] - o[0]) * (q[1] - o[1]) - (p[1] - o[1]) * (q[0] - o[0])

    def pt_seg(p, s1, s2):
        dx, dy = s2[0] - s1[0], s2[1] - s1[1]
        L2 = dx * dx + dy * dy
        t = 0.0 if L2 == 0 else max(0.0, min(1.0, ((p[0] - s1[0]) * dx + (p[1] - s1[1]) * dy) / L2))
        return math.hypot(p[0] - s1[0] - t * dx, p[1] - s1[1] - t * dy)

    d1, d2 = cross(b1, b2, a1), cross(b1, b2, a2)
    d3, d4 = cross(a1, a2, b1), cross(a1, a2, b2)
    if ((d1 > 0) != (d2 > 0)) and ((d3 > 0) != (d4 > 0)) and d1 and d2 and d3 and d4:
        return 0.0
    return min(pt_seg(a1, b1, b2), pt_seg(a2, b1, b2), pt_seg(b1, a1, a2), pt_seg(b2, a1, a2))


def region_distance(db, ra, rb):
    """Least distance (dbu) between two regions; 0 when they touch or overlap."""
    if not (ra & rb).is_empty() or not ra.interacting(rb).is_empty():
        return 0.0
    ea = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in ra.edges().each()]
    eb = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in rb.edges().each()]
    best = math.inf
    for a in ea:
        for b in eb:
            best = min(best, seg_dist(a[:2], a[2:], b[:2], b[2:]))
    return best


def ring_cells():
    """({cells whose blocks declare this rule (spec/blocks.csv layout_rules)}, {every block's cell})."""
    import spec
    rows = spec.blocks().values()
    return {r["cell"] for r in rows if "guard_ring" in r["layout_rules"].split()}, {r["cell"] for r in rows}


def ring_mims(ly, top, layer):
    """(merged MIM region the rule holds, number of MIM shapes it leaves out). A MIM belongs to the
    innermost block cell on its path (the top cell included): it is held when that cell's block
    declares the rule (the VCO, alone or placed in the core) and left out when it does not (the
    reference's start-up kick capacitor in the core); a MIM of no block's cell (a synthetic test
    layout) is held."""
    import klayout.db as db
    if layer is None:
        return db.Region(), 0
    own, cells = ring_cells()
    keep, skipped = db.Region(), 0
    it = top.begin_shapes_rec(layer)
    while not it.at_end():
        chain = [top.name] + [ly.cell(e.inst().cell_index).name for e in it.path()]
        owner = next((c for c in reversed(chain) if c in cells), None)
        if owner is None or owner in own:
            keep.insert(it.shape().polygon.transformed(it.trans()))
        else:
            skipped += 1
        it.next()
    return keep.merged(), skipped


def judge(gds, cell, net, rules_path):
    import klayout.db as db

    lim = rules(rules_path)
    L = kit_layers()
    ly, top, li = layout_rule.open_cell(gds, cell, L)
    dbu = ly.dbu

    def region(name):
        i = li(name)
        if i is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(i)).merged()

    mim, skipped = ring_mims(ly, top, li("MIM.drawing"))
    activ = region("Activ.drawing")
    psd = region("pSD.drawing")
    nwell = region("NWell.drawing")
    cont = region("Cont.drawing")
    m1 = region("Metal1.drawing")

    res = {"cell": cell, "gds": os.path.abspath(gds), "net": net,
           "limit_um": lim["guard_ring_min_distance"], "cont_reach_um": lim["guard_ring_cont_reach"],
           "layers": {k: "%d/%d" % L[k] for k in ("MIM.drawing", "Activ.drawing", "pSD.drawing",
                                                   "NWell.drawing", "Cont.drawing", "Metal1.drawing")},
           "caps": []}
    if mim.is_empty():
        res.update(pass_=False, closed=False, tie_layers_ok=False, distance_um=None, distance_ok=False,
                   vss=False, detail=f"no MIM ({res['layers']['MIM.drawing']}) in {cell}: no capacitor to check")
        return res

    # ---- connectivity for (d): p+ tie - Cont - Metal1 - Via1 - ... - TopMetal1, top-level labels
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    tie_l = (l2n.make_polygon_layer(li("Activ.drawing"), "activ") & l2n.make_polygon_layer(li("pSD.drawing"), "psd"))
    nw_i = li("NWell.drawing")
    if nw_i is not None:
        tie_l = tie_l - l2n.make_polygon_layer(nw_i, "nwell")
    l2n.register(tie_l, "ptie")
    cont_l = l2n.make_polygon_layer(li("Cont.drawing"), "cont")
    mets = [l2n.make_polygon_layer(li(m + ".drawing"), m) for m in METALS]
    vias = [l2n.make_polygon_layer(li(v + ".drawing"), v) for v in VIAS]
    for r in [tie_l, cont_l] + mets + vias:
        l2n.connect(r)
    l2n.connect(tie_l, cont_l)
    l2n.connect(cont_l, mets[0])
    for i, v in enumerate(vias):
        l2n.connect(mets[i], v)
        l2n.connect(v, mets[i + 1])
    # labels: only the top cell's own texts (the kit generators put D/S/G texts in the devices)
    labels = []
    for i, m in enumerate(METALS):
        src = li(m + ".text")
        if src is None:
            continue
        tmp = ly.layer()
        for s in top.shapes(src).each():
            if s.is_text():
                top.shapes(tmp).insert(s.text)
                labels.append((m, s.text.string, s.text.x, s.text.y))
        t = l2n.make_text_layer(tmp, m + "_lbl")
        l2n.connect(mets[i], t)
    l2n.extract_netlist()

    def net_at(layer, x, y):
        n = l2n.probe_net(layer, db.Point(x, y))
        return None if n is None else (n.circuit().name, n.cluster_id)

    supply = {net_at(mets[METALS.index(m)], x, y) for m, s, x, y in labels if s.upper() == net.upper()}
    supply.discard(None)

    for k, cap in enumerate(mim.each()):
        capr = db.Region(cap)
        rec = {"mim_bbox_um": [round(v * dbu, 3) for v in (cap.bbox().left, cap.bbox().bottom,
                                                           cap.bbox().right, cap.bbox().top)]}
        why = []
        # (a) closed: the innermost Activ polygon with a hole holding the whole MIM
        ring, hole_area = None, None
        for p in activ.each():
            for h in range(p.holes()):
                hr = db.Region(db.Polygon(list(p.each_point_hole(h))))
                if (capr - hr).is_empty():
                    a = hr.area()
                    if hole_area is None or a < hole_area:
                        ring, hole_area = p, a
        rec["closed"] = ring is not None
        if ring is None:
            near = activ.interacting(capr.sized(int(round(5.0 / dbu))))
            why.append("no closed Activ ring holds the MIM" +
                       (" (Activ near it is open: a gap)" if not near.is_empty() else " (no ring at all)"))
            rec.update(tie={}, tie_layers_ok=False, distance_um=None, distance_ok=False, vss=False)
        else:
            rr = db.Region(ring)
            # (b) the ring is a substrate tie
            reach = int(round(lim["guard_ring_cont_reach"] / dbu))
            on = cont & rr
            tie = {"psd_covers": (rr - psd).is_empty(),
                   "outside_nwell": (rr & nwell).is_empty(),
                   "metal1_covers": (rr - m1).is_empty(),
                   "contacts": on.count(),
                   "contacts_reach": (not on.is_empty()) and (rr - on.sized(reach)).is_empty()}
            rec["tie"] = tie
            rec["tie_layers_ok"] = all(tie[k] for k in ("psd_covers", "outside_nwell", "metal1_covers", "contacts_reach"))
            if not tie["psd_covers"]:
                why.append("ring Activ not all under pSD (n+ somewhere: not a substrate tie)")
            if not tie["outside_nwell"]:
                why.append("ring lies in NWell")
            if not tie["metal1_covers"]:
                why.append("Metal1 does not cover the ring")
            if not tie["contacts_reach"]:
                why.append(f"ring contacts {tie['contacts']}: some of the ring is farther than "
                           f"{lim['guard_ring_cont_reach']} um from a Cont")
            # (c) distance from the MIM to the ring's Activ and to the Metal1 polygon on it
            ring_m1 = m1.interacting(rr)
            d = region_distance(db, capr, rr + ring_m1)
            rec["distance_um"] = round(d * dbu, 4)
            rec["distance_ok"] = d * dbu >= lim["guard_ring_min_distance"] - 0.5 * dbu
            if not rec["distance_ok"]:
                why.append(f"ring {rec['distance_um']} um from the MIM, below {lim['guard_ring_min_distance']} um")
            # (d) the ring's Metal1 on the supply net (probed inside the Metal1 over the ring);
            # its tie diffusion must be the same net (Cont joins them), else (b) fails
            m1_on = ring_m1 & rr
            n_m1 = None
            if not m1_on.is_empty():
                tp = next(m1_on.each()).decompose_trapezoids()[0].bbox().center()
                n_m1 = net_at(mets[0], tp.x, tp.y)
            n_tie = None
            if not on.is_empty():
                cc = next(on.each()).bbox().center()
                n_tie = net_at(tie_l, cc.x, cc.y)
            tie["joined_to_metal1"] = n_tie is not None and n_tie == n_m1
            if not tie["joined_to_metal1"]:
                rec["tie_layers_ok"] = False
                why.append("ring tie diffusion not joined to its Metal1 through Cont")
            rec["vss"] = n_m1 is not None and n_m1 in supply
            if not supply:
                why.append(f"no top-level {net} label on any metal")
            elif not rec["vss"]:
                why.append(f"ring Metal1 not on the {net} net")
        rec["pass"] = bool(rec["closed"] and rec["tie_layers_ok"] and rec["distance_ok"] and rec["vss"])
        rec["detail"] = "; ".join(why) if why else "closed p+ tie ring on %s, %.3f um from the MIM" % (net, rec["distance_um"])
        res["caps"].append(rec)

    caps = res["caps"]
    res["mims_not_held"] = skipped
    dists = [c["distance_um"] for c in caps if c.get("distance_um") is not None]
    res.update(pass_=all(c["pass"] for c in caps), closed=all(c["closed"] for c in caps),
               tie_layers_ok=all(c["tie_layers_ok"] for c in caps),
               distance_um=min(dists) if len(dists) == len(caps) else None,
               distance_ok=all(c["distance_ok"] for c in caps), vss=all(c["vss"] for c in caps),
               detail=" | ".join(f"cap {i}: {c['detail']}" for i, c in enumerate(caps)))
    return res


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("out")
    ap.add_argument("--net", default="VSS")
    ap.add_argument("--rules", default=RULES)
    a = ap.parse_args(argv)
    return layout_rule.verdict("guard_ring", a.out, a.cell, lambda: judge(a.gds, a.cell, a.net, a.rules),
                               {"gds": os.path.abspath(a.gds), "closed": None, "tie_layers_ok": None,
                                "distance_um": None, "distance_ok": None, "vss": None})

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
