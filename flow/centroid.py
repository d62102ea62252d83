"""Layout rule script: the common centroid of each matched device group of a cell.

Usage: $KLAYOUT_PY flow/centroid.py <gds> <topcell> <out.json>
           [--netlist cells/<cell>/<cell>.spice] [--groups spec/centroid_groups.csv]
           [--rules spec/layout_rules.csv]

A matched group cancels a linear process gradient only when its members' centroids fall on one
point; neither LVS nor RC extraction can see that, so this script is the check. The groups are
the rows of spec/centroid_groups.csv whose block is the cell: members are schematic device names
without the leading X (MQ3), or globs that join several devices into one member (RLP*: all strips
of one load). The script
  1. extracts the devices from the GDS itself (klayout.db, layer numbers from the kit's layer
     table $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp): every MOS finger (a polygon of
     GatPoly over Activ, outside PolyRes) with its gate net and its two source/drain nets, every
     poly-resistor body (a PolyRes polygon) with the nets of its two heads; nets run through
     Cont, Metal1 .. TopMetal1 and the vias and are named by the top cell's own labels;
  2. names each finger or body after the schematic device it is: model, L (a resistor's W too)
     and terminal nets must agree: a labelled layout net is the pin of that name, an unlabelled one
     an internal schematic net, one to one. The pairing is learnt by propagation from the fingers
     that only one schematic device fits (the X1 of MQ3's fingers then names ML1's drains, the
     OUTP end of a load names the next strip's node ...). Parallel fingers of one device add up:
     the drawn W of every group member must equal the schematic's w*m;
  3. takes each member's centroid as the area-weighted centre of its gate areas (GatPoly & Activ)
     or resistor bodies; a group's spread is the largest distance between two of its members'
     centroids, and it passes when the spread is at most centroid_max_offset (spec/layout_rules.csv
     says why).
Writes <out.json> {"cell", "pass", "groups": [{"name", "members": {member: [x, y]}, "spread_um",
"pass", "devices": {member: [schematic devices]}, "shapes": {member: count}}], "limit_um",
"detail", "error", "unmatched", "netlist"}; "error" is non-empty only when the script could not
judge, and then "pass" is false: no group for the cell, a member no schematic device fits, a
member the layout does not hold in full (an empty layout among them). Exit 0 on pass, 1 on fail,
2 when it could not judge.
"""
import argparse
import csv
import fnmatch
import math
import os
import re
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(FLOW, ".."))
sys.path.insert(0, FLOW)
import netlist  # noqa: E402  (standard library only: the flow's one netlist reader)
import layout_rule  # noqa: E402  (the rule scripts' shared layer table, limits and verdict)
from layout_rule import METALS, RULES, VIAS  # noqa: E402

GROUPS = os.path.join(ROOT, "spec", "centroid_groups.csv")
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RES = {"rppd", "rhigh", "rsil"}
REL = 0.005         # sizes agree within 0.5 % (the drawn grid is 5 nm, the sizes are >= 0.5 um)


def rules(path):
    return layout_rule.limits(path, ("centroid_max_offset",))


def groups(path, cell):
    """[(group, [member, ...])] of the cell's rows in the group table."""
    with open(path, newline="") as f:
        rows = [r for r in csv.DictReader(f) if r["block"].strip().lower() == cell.lower()]
    out = [(r["group"].strip(), r["members"].split()) for r in rows]
    for g, m in out:
        if len(m) < 2:
            raise RuntimeError(f"{path}: group {g} of {cell} needs at least two members")
    return out


def schematic(path, cell):
    """(pins, devices) of .subckt cell: devices {name (no X), kind, model, g, t, w, l} in um;
    a MOS's t is (drain, source), a resistor's its two ends; w is the total (w*m)."""
    with open(path) as f:
        text = f.read()
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {cell} in {path}")
    pins = {p.upper() for p in m.group(1).split()}
    devs = []
    for i in netlist.instances(path, cell):
        model, n, p = i["model"], [x.upper() for x in i["nodes"]], i["params"]
        name = i["name"][1:].upper() if i["name"][0] in "xX" else i["name"].upper()
        w, l = p.get("w", 0.0) * 1e6, p.get("l", 0.0) * 1e6
        if model in MOS:
            devs.append(dict(name=name, kind="mos", model=model, g=n[1], t=(n[0], n[2]),
                             w=w * p.get("m", 1.0), l=l))
        elif model in RES:
            devs.append(dict(name=name, kind="res", model=model, g=None, t=(n[0], n[1]), w=w, l=l))
    return pins, devs


def centroid(pts):
    """Area (signed, dbu^2) and centroid of a simple polygon's hull points."""
    a = cx = cy = 0.0
    for (x1, y1), (x2, y2) in zip(pts, pts[1:] + pts[:1]):
        c = x1 * y2 - x2 * y1
        a += c
        cx += (x1 + x2) * c
        cy += (y1 + y2) * c
    a *= 0.5
    return a, (cx / (6 * a), cy / (6 * a))


def extract(gds, cell):
    """The cell's MOS fingers and resistor bodies: ([device], {net: {label}}, dbu)."""
    import klayout.db as db

    L = layout_rule.kit_layers(["Activ.drawing", "Cont.drawing", "GatPoly.drawing", "NWell.drawing",
                                "PolyRes.drawing", "ThickGateOx.drawing", "pSD.drawing"])
    ly, top, li = layout_rule.open_cell(gds, cell, L)
    dbu = ly.dbu

    # the top cell's own labels (the kit generators put texts in their device cells), then flat
    labels = []
    for i, m in enumerate(METALS):
        t = li(m + ".text")
        if t is None:
            continue
        for s in top.shapes(t).each():
            if s.is_text():
                labels.append((i, s.text.string.upper(), s.text.x, s.text.y))
    top.flatten(-1, True)

    def reg(name):
        i = li(name)
        return db.Region() if i is None else db.Region(top.shapes(i)).merged()

    activ, gat, pres = reg("Activ.drawing"), reg("GatPoly.drawing"), reg("PolyRes.drawing")
    tgo, nwell, psd = reg("ThickGateOx.drawing"), reg("NWell.drawing"), reg("pSD.drawing")
    chan = ((gat & activ) - pres).merged()
    sd_r = (activ - gat).merged()
    poly_r = (gat - pres).merged()

    # connectivity: diffusion and poly - Cont - Metal1 - Via1 - ... - TopMetal1, top-cell labels
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def pl(name):
        i = li(name)
        return l2n.make_polygon_layer(ly.layer() if i is None else i, name)

    a_l, g_l, r_l = pl("Activ.drawing"), pl("GatPoly.drawing"), pl("PolyRes.drawing")
    sd_l = a_l - g_l
    poly_l = g_l - r_l
    l2n.register(sd_l, "sd")
    l2n.register(poly_l, "poly")
    cont = pl("Cont.drawing")
    mets = [pl(m + ".drawing") for m in METALS]
    vias = [pl(v + ".drawing") for v in VIAS]
    for r in [sd_l, poly_l, cont] + mets + vias:
        l2n.connect(r)
    l2n.connect(sd_l, cont)
    l2n.connect(poly_l, cont)
    l2n.connect(cont, mets[0])
    for i, v in enumerate(vias):
        l2n.connect(mets[i], v)
        l2n.connect(v, mets[i + 1])
    for i, m in enumerate(METALS):
        tmp = ly.layer()
        for k, s, x, y in labels:
            if k == i:
                top.shapes(tmp).insert(db.Text(s, db.Trans(x, y)))
        l2n.connect(mets[i], l2n.make_text_layer(tmp, m + "_lbl"))
    l2n.extract_netlist()

    def net(layer, poly):
        # a point inside the polygon: the centroid of its first trapezoid (convex)
        tz = poly.decompose_trapezoids()[0]
        _, (x, y) = centroid([(p.x, p.y) for p in tz.each_point()])
        n = l2n.probe_net(layer, db.Point(int(round(x)), int(round(y))))
        return None if n is None else n.cluster_id

    names = {}
    for k, s, x, y in labels:
        n = l2n.probe_net(mets[k], db.Point(x, y))
        if n is not None:
            names.setdefault(n.cluster_id, set()).add(s)

    devs = []
    for c in chan.each():
        cr = db.Region(c)
        sds = list(sd_r.interacting(cr.sized(1)).each())
        model = "sg13_%s_%s" % ("hv" if (cr - tgo).is_empty() else "lv",
                                "nmos" if (cr & nwell).is_empty() else "pmos")
        area, (x, y) = centroid([(p.x, p.y) for p in c.each_point_hull()])
        b = c.bbox()
        d = dict(kind="mos", model=model, g=net(poly_l, c), t=tuple(net(sd_l, s) for s in sds),
                 area=abs(area), x=x, y=y, W=None, L=None)
        if len(sds) == 2:
            pa, pb = sds[0].bbox().center(), sds[1].bbox().center()
            across_x = abs(pa.x - pb.x) >= abs(pa.y - pb.y)
            d["L"], d["W"] = ((b.width(), b.height()) if across_x else (b.height(), b.width()))
            d["L"], d["W"] = d["L"] * dbu, d["W"] * dbu
        devs.append(d)
    for c in pres.each():
        cr = db.Region(c)
        heads = list(poly_r.interacting(cr.sized(1)).each())
        area, (x, y) = centroid([(p.x, p.y) for p in c.each_point_hull()])
        b = c.bbox()
        d = dict(kind="res", model="rppd" if (cr - psd).is_empty() else "res", g=None,
                 t=tuple(net(poly_l, h) for h in heads), area=abs(area), x=x, y=y, W=None, L=None)
        if len(heads) == 2:
            pa, pb = heads[0].bbox().center(), heads[1].bbox().center()
            along_x = abs(pa.x - pb.x) >= abs(pa.y - pb.y)
            d["L"], d["W"] = ((b.width(), b.height()) if along_x else (b.height(), b.width()))
            d["L"], d["W"] = d["L"] * dbu, d["W"] * dbu
        devs.append(d)
    return devs, names, dbu


def close(a, b):
    return a is not None and abs(a - b) <= REL * abs(b) + 1e-6


def match(devs, names, pins, sch):
    """{layout device index: schematic name}, learnt by propagation (see the module text)."""
    fwd, rev = {}, {}

    def bindings(d, s):
        if d["kind"] != s["kind"] or d["model"] != s["model"] or len(d["t"]) != 2:
            return []
        if not close(d["L"], s["l"]) or (d["kind"] == "res" and not close(d["W"], s["w"])):
            return []
        base = [(d["g"], s["g"])] if d["kind"] == "mos" else []
        out = set()
        for o in ((0, 1), (1, 0)):
            pairs = base + [(d["t"][0], s["t"][o[0]]), (d["t"][1], s["t"][o[1]])]
            f, r, ok = dict(fwd), dict(rev), True
            for n, sn in pairs:
                lab = names.get(n, set()) if n is not None else set()
                if sn in pins:
                    ok = sn in lab
                else:
                    ok = n is not None and not lab and f.get(n, sn) == sn and r.get(sn, n) == n
                    f[n], r[sn] = sn, n
                if not ok:
                    break
            if ok:
                out.add(frozenset((n, sn) for n, sn in pairs if sn not in pins))
        return list(out)

    assigned = {}
    progress = True
    while progress:
        progress = False
        for i, d in enumerate(devs):
            if i in assigned:
                continue
            cands = [(s, b) for s in sch for b in [bindings(d, s)] if b]
            if len(cands) == 1:
                s, bs = cands[0]
                assigned[i] = s["name"]
                for n, sn in frozenset.intersection(*bs):
                    fwd[n], rev[sn] = sn, n
                progress = True
    return assigned


def judge(gds, cell, netlist_path, groups_path, rules_path):
    lim = rules(rules_path)["centroid_max_offset"]
    grp = groups(groups_path, cell)
    res = {"cell": cell, "gds": os.path.abspath(gds), "netlist": os.path.abspath(netlist_path),
           "limit_um": lim, "groups": [], "unmatched": []}
    if not grp:
        raise RuntimeError(f"{groups_path} holds no group for {cell}")
    pins, sch = schematic(netlist_path, cell)
    devs, names, dbu = extract(gds, cell)
    assigned = match(devs, names, pins, sch)
    byname = {}
    for i, s in assigned.items():
        byname.setdefault(s, []).append(devs[i])
    for i, d in enumerate(devs):
        if i not in assigned:
            nets = set(d["t"]) | ({d["g"]} if d["g"] is not None else set())
            what = "all terminals on one net (a dummy)" if len(nets) == 1 else "fits no schematic device"
            res["unmatched"].append({"kind": d["kind"], "at_um": [round(d["x"] * dbu, 3), round(d["y"] * dbu, 3)],
                                     "why": what})
    sdev = {s["name"]: s for s in sch}
    problems, fails = [], []
    for gname, members in grp:
        g = {"name": gname, "members": {}, "devices": {}, "shapes": {}, "spread_um": None, "pass": False}
        for m in members:
            hit = sorted(n for n in sdev if fnmatch.fnmatchcase(n, m.upper()))
            if not hit:
                raise RuntimeError(f"group {gname}: member {m} fits no device of {netlist_path}")
            shapes = []
            for n in hit:
                got = byname.get(n, [])
                s = sdev[n]
                if s["kind"] == "mos":
                    drawn = sum(d["W"] for d in got)
                    if not close(drawn, s["w"]):
                        problems.append(f"{n}: drawn W {drawn:.3f} um of the schematic's {s['w']:.3f} um "
                                        f"found in the layout ({len(got)} fingers)")
                elif len(got) != 1:
                    problems.append(f"{n}: {len(got)} resistor bodies found in the layout, not 1")
                shapes += got
            g["devices"][m] = hit
            g["shapes"][m] = len(shapes)
            area = sum(d["area"] for d in shapes)
            if area > 0:
                g["members"][m] = [round(sum(d["area"] * d["x"] for d in shapes) / area * dbu, 4),
                                   round(sum(d["area"] * d["y"] for d in shapes) / area * dbu, 4)]
        c = list(g["members"].values())
        if len(c) == len(members):
            g["spread_um"] = round(max(math.dist(a, b) for a in c for b in c), 4)
            g["pass"] = g["spread_um"] <= lim + 0.5 * dbu
            if not g["pass"]:
                far = max(((a, b) for a in g["members"] for b in g["members"]),
                          key=lambda ab: math.dist(g["members"][ab[0]], g["members"][ab[1]]))
                fails.append(f"{gname}: spread {g['spread_um']} um over {lim} um ({far[0]} to {far[1]})")
        res["groups"].append(g)
    if problems:
        raise RuntimeError("not every group member found in the layout: " + "; ".join(problems))
    res["pass_"] = not fails
    res["detail"] = ("; ".join(fails) if fails else
                     "; ".join(f"{g['name']}: spread {g['spread_um']} um" for g in res["groups"])
                     + f" (limit {lim} um)")
    return res


def judge_any(gds, cell, netlist_path, groups_path, rules_path):
    """judge() of the cell itself when it has groups; a cell without groups of its own (the core)
    is judged through every cell of its hierarchy that has them (the phase detector placed whole in
    the core: its groups checked on the cell as the core's GDS holds it, with that cell's netlist)."""
    if groups(groups_path, cell):
        return judge(gds, cell, netlist_path, groups_path, rules_path)
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise RuntimeError(f"no cell {cell} in {gds}")
    subs = sorted(ly.cell(i).name for i in top.called_cells() if groups(groups_path, ly.cell(i).name))
    if not subs:
        raise RuntimeError(f"no group for {cell} (nor for any cell it holds) in {groups_path}")
    res = {"cell": cell, "gds": os.path.abspath(gds), "groups": [], "subcells": {}}
    for sub in subs:
        r = judge(gds, sub, os.path.join(ROOT, "cells", sub, sub + ".spice"), groups_path, rules_path)
        res["subcells"][sub] = r.pop("pass_")
        for g in r["groups"]:
            res["groups"].append(dict(g, name=f"{sub}/{g['name']}"))
        res["limit_um"] = r["limit_um"]
        res["detail"] = f"{sub} as placed in {cell}: {r['detail']}"
    res["pass_"] = all(res["subcells"].values())
    return res


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("out")
    ap.add_argument("--netlist", default=None, help="default cells/<cell>/<cell>.spice")
    ap.add_argument("--groups", default=GROUPS)
    ap.add_argument("--rules", default=RULES)
    a = ap.parse_args(argv)
    nl = a.netlist or os.path.join(ROOT, "cells", a.cell, a.cell + ".spice")
    return layout_rule.verdict("centroid", a.out, a.cell, lambda: judge_any(a.gds, a.cell, nl, a.groups, a.rules),
                               {"gds": os.path.abspath(a.gds), "netlist": os.path.abspath(nl), "groups": [],
                                "limit_um": None})

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
