"""The n-well-to-substrate junction of every n-well that is not tied to VDD, for the extracted
netlists (flow/pex.tcl): Magic's extraction leaves it out (the kit's Magic tech file says "TBD:
get approx. capacitance values for nwell ... (A proper solution would be to model as a diode)").

Model: the kit's ddnwpsub (libs.tech/ngspice/models/diodes.lib), the one n-well-to-p-substrate
junction the kit characterises: area (doutcaparea), perimeter and a fixed corner term
(doutcapcorner, 14.4 um of sidewall), reverse-biased like a well that sits above VSS. It was
measured on the isolation box (NWell over nBuLay), whose bottom junction is deeper and lighter
doped than a plain well's, so its area term is, if anything, low and its corner term (about 5.6 fF
at 0 V) high for a small plain well; the sidewall term dominates a small well either way. Each
well gets one instance between its node and VSS (the substrate, tied to VSS by the cells' p+ ties)
with the rectangle of the same area and perimeter (ddnwpsub takes w and l).

   $KLAYOUT_PY flow/wells.py <gds> <cell>   -> JSON list of wells: area_um2, perimeter_um, x, y
                                              (a point inside the well for Magic's getnode), and
                                              w_um, l_um (rect_equiv: what ddnwpsub is given)
The hand value of a well (hand_cap) reads the model's parameters from the kit's file, so a test
can hold the simulated capacitance against it.
"""
import json
import math
import os
import re
import sys

# a well whose node is VDD is not added: its junction is the supply's own decoupling
SUPPLY = "VDD"
# the corner term of ddnwpsub: pj=mf*14.4 (um of sidewall), a fixed part of every well
CORNER_UM = 14.4


def regions(gds, cell):
    """[{area_um2, perimeter_um, x, y}] of the merged NWell polygons of a cell (every level of its
    hierarchy), with an inside point of each."""
    import klayout.db as db
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import layout_rule
    layers = layout_rule.kit_layers(["NWell.drawing"])
    ly, top, li = layout_rule.open_cell(gds, cell, layers)
    layer = li("NWell.drawing")
    if layer is None:          # the layout draws no n-well at all (find_layer gives None)
        return []
    reg = db.Region(top.begin_shapes_rec(layer))
    reg.merge()
    dbu = ly.dbu
    out = []
    for poly in reg.each():
        # the largest trapezoid of the polygon holds its centre: a point inside the well
        parts = db.Region(poly).decompose_trapezoids_to_region()
        big = max(parts.each(), key=lambda p: p.area())
        c = big.bbox().center()
        a, p = round(poly.area() * dbu * dbu, 6), round(poly.perimeter() * dbu, 6)
        w, l = rect_equiv(a, p)
        out.append({"area_um2": a, "perimeter_um": p, "x": round(c.x * dbu, 3), "y": round(c.y * dbu, 3),
                    "w_um": round(w, 4), "l_um": round(l, 4)})
    out.sort(key=lambda w: (w["y"], w["x"]))
    return out


def rect_equiv(area, perim):
    """(w, l) um of the rectangle with the same area and perimeter (w >= l); a rectilinear well
    always has perim^2 >= 16*area, so the root is real."""
    s = perim / 2.0
    d = max(s * s - 4.0 * area, 0.0)
    w = (s + math.sqrt(d)) / 2.0
    return w, s - w


def _kit_models():
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models", "diodes.lib")
    text = open(path).read()
    body = text.split(".subckt ddnwpsub", 1)[1].split(".ends ddnwpsub", 1)[0]
    models = {}
    for name, params in re.findall(r"^\.model\s+(\w+)\s+d\s+[^\n]*\n((?:\+[^\n]*\n)+)", body, re.M):
        p = {}
        for line in params.splitlines():
            m = re.match(r"^\+\s*(\w+)\s*=\s*'?([^'\n]+?)'?\s*$", line)
            if m:
                p[m.group(1).lower()] = m.group(2)
        models[name] = p
    return models


def _num(expr, xds=0.0):
    """A parameter of the kit's model at xd = 0 (its expressions use xds, ln, sqrt and **)."""
    return float(eval(expr.replace("^", "**"), {"__builtins__": {}},
                      {"xds": xds, "ln": math.log, "sqrt": math.sqrt, "exp": math.exp}))


def hand_cap(area_um2, perimeter_um, vr=0.0):
    """C (F) of one well at reverse bias vr (V) from the kit's ddnwpsub parameters:
    A*cj/(1+vr/vj)^mj + P*cjsw/(1+vr/php)^mjsw + 14.4 um of the corner model's sidewall."""
    m = _kit_models()
    a, c = m["doutcaparea_mod"], m["doutcapcorner_mod"]
    area = area_um2 * _num(a["cj"]) / (1 + vr / _num(a["vj"])) ** _num(a["mj"])
    side = perimeter_um * _num(a["cjsw"]) / (1 + vr / _num(a["php"])) ** _num(a["mjsw"])
    corner = CORNER_UM * _num(c["cjsw"]) / (1 + vr / _num(c["php"])) ** _num(c["mjsw"])
    return area + side + corner


if __name__ == "__main__":
    json.dump(regions(sys.argv[1], sys.argv[2]), sys.stdout)
    print()
