"""flow/centroid.py, the layout rule script for the common centroid of matched device groups: its
limit on both sides and its failure modes on small GDS files built here (klayout.db through the
KLayout python of .venv/klayout_python), its verdicts on the PD layout and on the planted stacked
quad that make leaves in run/centroid/gilbert_pd/ and run/faults/centroid_swap/centroid/, and the
balance of the PD's extracted netlist (OUTP against OUTN, X1 against X2) that the mirror-symmetric
routing is for."""
import csv
import json
import os
import re
import subprocess
from collections import Counter

import pytest

import centroid
import layout_rule
from conftest import ROOT, kit_env

SCRIPT = os.path.join(ROOT, "flow", "centroid.py")
GOOD = os.path.join(ROOT, "run", "centroid", "gilbert_pd", "centroid.json")
FAULT = os.path.join(ROOT, "run", "faults", "centroid_swap", "centroid", "centroid.json")
PEX = os.path.join(ROOT, "run", "pex", "gilbert_pd", "gilbert_pd.pex.spice")


def klayout_python():
    if os.environ.get("KLAYOUT_PY", "").strip():
        return os.environ["KLAYOUT_PY"].strip()
    f = os.path.join(ROOT, ".venv", "klayout_python")
    assert os.path.exists(f), f"{f} missing: run flow/deps.sh (make does) first"
    with open(f) as fh:
        return fh.read().strip()


def rule_rows():
    with open(centroid.RULES, newline="") as f:
        return {r["name"]: r for r in csv.DictReader(f)}


LIMIT = centroid.rules(centroid.RULES)["centroid_max_offset"]

# Synthetic cell TOP: two nmos MA, MB of two fingers each (W 2 L 1 per finger, every terminal a
# labelled pin) and four rppd strips 0.5 x 10 in two series pairs RA1-RA2, RB1-RB2 (their middle
# nodes AM, BM unlabelled: found by propagation). MA's fingers sit at x = -/+5, MB's at -/+2
# shifted by e along x or y, so the pair's spread is |e|; the strips stand at the given y.
NETLIST = """* synthetic cell for tests/test_centroid.py
.subckt TOP DA DB GA GB S A0 A1 B0 B1 VSS
XMA DA GA S VSS sg13_hv_nmos w=4u l=1u ng=2 m=1
XMB DB GB S VSS sg13_hv_nmos w=4u l=1u ng=2 m=1
XRA1 A0 AM VSS rppd w=0.5u l=10u b=0 m=1
XRA2 AM A1 VSS rppd w=0.5u l=10u b=0 m=1
XRB1 BM B0 VSS rppd w=0.5u l=10u b=0 m=1
XRB2 BM B1 VSS rppd w=0.5u l=10u b=0 m=1
.ends TOP
"""
GROUPS = """block,group,members,why
TOP,pair,MA MB,synthetic MOS pair
TOP,res,RA* RB*,synthetic loads (globs: two strips each)
"""

BUILD = r'''
import json, sys
import klayout.db as db
spec = json.loads(open(sys.argv[1]).read())
L = spec["layers"]
for name, c in spec["cases"].items():
    ly = db.Layout(); ly.dbu = 0.001
    top = ly.create_cell("TOP")
    u = lambda v: int(round(v * 1000))
    def box(k, x1, y1, x2, y2):
        top.shapes(ly.layer(*L[k])).insert(db.Box(u(x1), u(y1), u(x2), u(y2)))
    def text(k, s, x, y):
        top.shapes(ly.layer(*L[k])).insert(db.Text(s, db.Trans(u(x), u(y))))
    def cont(x, y):
        box("Cont.drawing", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box("Metal1.drawing", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    def finger(x, y, g, left, right):
        box("Activ.drawing", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        box("GatPoly.drawing", x - 0.5, y - 1.3, x + 0.5, y + 1.9)
        box("ThickGateOx.drawing", x - 1.3, y - 1.5, x + 1.3, y + 2.1)
        for n, xx, yy in ((g, x, y + 1.5), (left, x - 0.75, y), (right, x + 0.75, y)):
            cont(xx, yy)
            text("Metal1.text", n, xx, yy)
    def strip(y, lnet, rnet):
        box("PolyRes.drawing", 0, y - 0.25, 10, y + 0.25)
        box("GatPoly.drawing", -0.6, y - 0.25, 0, y + 0.25)
        box("GatPoly.drawing", 10, y - 0.25, 10.6, y + 0.25)
        box("pSD.drawing", -0.8, y - 0.4, 10.8, y + 0.4)
        cont(-0.3, y); cont(10.3, y)
        for n, xx in ((lnet, -0.3), (rnet, 10.3)):
            if n:
                text("Metal1.text", n, xx, y)
    if not c.get("empty"):
        ex, ey = (c["e"], 0.0) if c.get("axis", "x") == "x" else (0.0, c["e"])
        for x in (-5, 5):
            finger(x, 0, "GA", "DA", "S")
        for k, x in enumerate((-2, 2)):
            if not (k == 1 and c.get("drop_b2")):
                finger(x + ex, ey, "GB", "DB", "S")
        ya, yb = c.get("res", [[20, 23], [21, 22]])
        strip(ya[0], "A0", None); strip(ya[1], "A1", None)       # AM joins the east heads
        strip(yb[0], None, "B0"); strip(yb[1], None, "B1")       # BM joins the west heads
        for yy in ya:
            box("Metal1.drawing", 10.1, yy - 0.2, 11.4, yy + 0.2)
        box("Metal1.drawing", 11.0, min(ya) - 0.2, 11.4, max(ya) + 0.2)
        for yy in yb:
            box("Metal1.drawing", -1.4, yy - 0.2, -0.1, yy + 0.2)
        box("Metal1.drawing", -1.4, min(yb) - 0.2, -1.0, max(yb) + 0.2)
    ly.write(c["path"])
'''

# name: knobs, expected pass, the pair's spread (um, None: not judged)
CASES = {
    "good": ({"e": 0.0}, True, 0.0),
    "x_inside": ({"e": LIMIT - 0.01}, True, LIMIT - 0.01),
    "x_at_limit": ({"e": LIMIT}, True, LIMIT),
    "x_past": ({"e": LIMIT + 0.01}, False, LIMIT + 0.01),
    "xneg_inside": ({"e": -(LIMIT - 0.01)}, True, LIMIT - 0.01),
    "xneg_past": ({"e": -(LIMIT + 0.01)}, False, LIMIT + 0.01),
    "y_inside": ({"e": LIMIT - 0.01, "axis": "y"}, True, LIMIT - 0.01),
    "y_past": ({"e": LIMIT + 0.01, "axis": "y"}, False, LIMIT + 0.01),
    "res_swapped": ({"e": 0.0, "res": [[20, 21], [22, 23]]}, False, 0.0),
}
BROKEN = {"missing_finger": {"e": 0.0, "drop_b2": True}, "empty": {"empty": True}}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("centroid")
    layers = layout_rule.kit_layers()
    cases = {n: dict(k, path=str(d / f"{n}.gds")) for n, (k, _, _) in CASES.items()}
    cases.update({n: dict(k, path=str(d / f"{n}.gds")) for n, k in BROKEN.items()})
    (d / "cases.json").write_text(json.dumps({"layers": layers, "cases": cases}))
    (d / "build.py").write_text(BUILD)
    (d / "top.spice").write_text(NETLIST)
    (d / "groups.csv").write_text(GROUPS)
    p = subprocess.run([klayout_python(), str(d / "build.py"), str(d / "cases.json")],
                       capture_output=True, text=True, env=kit_env())
    assert p.returncode == 0, p.stderr
    return d


def run_script(gds_path, out, cell="TOP", netlist=None, groups=None, rules=None):
    extra = []
    for flag, v in (("--netlist", netlist), ("--groups", groups), ("--rules", rules)):
        if v is not None:
            extra += [flag, str(v)]
    p = subprocess.run([klayout_python(), SCRIPT, str(gds_path), cell, str(out), *extra],
                       capture_output=True, text=True, cwd=ROOT, env=kit_env())
    assert os.path.exists(out), p.stdout + p.stderr
    with open(out) as f:
        return p.returncode, json.load(f)


def synth(gds, name, out, **kw):
    kw.setdefault("netlist", gds / "top.spice")
    kw.setdefault("groups", gds / "groups.csv")
    return run_script(gds / f"{name}.gds", out, **kw)


@pytest.mark.parametrize("case", list(CASES))
def test_the_limit_on_both_sides_and_in_both_axes(gds, case):
    knobs, ok, spread = CASES[case]
    rc, res = synth(gds, case, gds / f"{case}.json")
    assert res["error"] == "", res
    assert res["pass"] is ok and rc == (0 if ok else 1), res
    assert res["limit_um"] == LIMIT
    g = {x["name"]: x for x in res["groups"]}
    # the centroids are measured, not assumed: MA on the origin, MB shifted by the drawn e
    assert g["pair"]["members"]["MA"] == pytest.approx([0.0, 0.0], abs=1e-4)
    assert g["pair"]["spread_um"] == pytest.approx(spread, abs=1e-4)
    assert g["pair"]["shapes"] == {"MA": 2, "MB": 2}
    assert g["res"]["devices"] == {"RA*": ["RA1", "RA2"], "RB*": ["RB1", "RB2"]}
    assert g["res"]["shapes"] == {"RA*": 2, "RB*": 2}
    if case == "res_swapped":      # RA at y 20, 21 and RB at 22, 23: 2 um apart, the pair is fine
        assert g["pair"]["pass"] and not g["res"]["pass"] and g["res"]["spread_um"] == pytest.approx(2.0)
        assert "res" in res["detail"]
    else:
        assert g["res"]["pass"] and g["res"]["members"]["RA*"] == pytest.approx([5.0, 21.5], abs=1e-4)
        assert g["pair"]["pass"] is ok
        if not ok:
            assert "pair" in res["detail"] and "MA" in res["detail"] and "MB" in res["detail"]


def test_an_incomplete_or_empty_layout_is_not_judged(gds, tmp_path):
    """A member not found in full (one of MB's fingers missing: drawn W 2 of 4 um), an empty cell,
    a cell that is not there, a GDS that is not one: exit 2, pass false, the error named."""
    rc, res = synth(gds, "missing_finger", tmp_path / "a.json")
    assert rc == 2 and res["pass"] is False and "MB" in res["error"] and "W 2.000" in res["error"]
    rc, res = synth(gds, "empty", tmp_path / "b.json")
    assert rc == 2 and res["pass"] is False and "not every group member" in res["error"]
    rc, res = synth(gds, "good", tmp_path / "c.json", cell="NO_SUCH_CELL")
    assert rc == 2 and res["pass"] is False and res["error"]
    bad = tmp_path / "bad.gds"
    bad.write_text("not a gds")
    rc, res = run_script(bad, tmp_path / "d.json", netlist=gds / "top.spice", groups=gds / "groups.csv")
    assert rc == 2 and res["pass"] is False and res["error"]


def test_missing_rule_groups_or_members_are_not_a_pass(gds, tmp_path):
    rules = tmp_path / "rules.csv"
    rules.write_text("name,value,unit,why\n")
    rc, res = synth(gds, "good", tmp_path / "a.json", rules=rules)
    assert rc == 2 and res["pass"] is False and "centroid_max_offset" in res["error"]
    other = tmp_path / "other.csv"
    other.write_text("block,group,members,why\nOTHER,pair,MA MB,x\n")
    rc, res = synth(gds, "good", tmp_path / "b.json", groups=other)
    assert rc == 2 and res["pass"] is False and "no group" in res["error"]
    typo = tmp_path / "typo.csv"
    typo.write_text("block,group,members,why\nTOP,pair,MA MX,x\n")
    rc, res = synth(gds, "good", tmp_path / "c.json", groups=typo)
    assert rc == 2 and res["pass"] is False and "MX" in res["error"]


def test_the_rules_have_written_reasons():
    rows = rule_rows()
    r = rows["centroid_max_offset"]
    assert r["unit"] == "um" and 0 < float(r["value"]) < 0.245 and len(r["why"]) > 80
    for k in ("pex_cap_mismatch_out", "pex_cap_mismatch_x"):
        assert rows[k]["unit"] == "%" and 0 < float(rows[k]["value"]) <= 5 and len(rows[k]["why"]) > 80
    with open(centroid.GROUPS, newline="") as f:
        groups = list(csv.DictReader(f))
    assert groups and all(len(g["members"].split()) >= 2 and len(g["why"]) > 40 for g in groups)


def load(path):
    assert os.path.exists(path), f"{path} missing: make writes it (run make first)"
    with open(path) as f:
        return json.load(f)


def pd_groups():
    return {g: m.split() for _, g, m in ((r["block"], r["group"], r["members"])
            for r in csv.DictReader(open(centroid.GROUPS, newline=""))) if _ == "gilbert_pd"}


def test_the_pd_layout_is_common_centroid_in_every_group():
    """Every group of spec/centroid_groups.csv found whole (the drawn finger and strip counts) and
    its centroids on one point, well inside the limit."""
    res = load(GOOD)
    assert res["pass"] is True and res["error"] == "", res
    g = {x["name"]: x for x in res["groups"]}
    assert set(g) == set(pd_groups()) == {"quad", "lower_pair", "loads", "tail_mirror"}
    for name, x in g.items():
        assert x["pass"] and x["spread_um"] <= 0.01, (name, x)
    assert g["quad"]["shapes"] == {"MQ3": 2, "MQ4": 2, "MQ5": 2, "MQ6": 2}
    assert g["lower_pair"]["shapes"] == {"ML1": 10, "ML2": 10}
    assert g["loads"]["shapes"] == {"RLP*": 4, "RLN*": 4}
    assert g["tail_mirror"]["shapes"] == {"MT0": 1, "MT1": 4}
    assert res["unmatched"] == []      # the dummies are the schematic's XMD* devices


def test_the_stacked_quad_fails_on_the_quad_alone():
    """The planted fault (tests/cases/faults/gilbert_pd_centroid_swap.tcl): MQ3/MQ4 in one row and
    MQ5/MQ6 in the other put the pairs' centroids a row pitch (6 um, plus the kit cell's 0.095 um
    offset twice) apart; the other groups are untouched."""
    res = load(FAULT)
    assert res["pass"] is False and res["error"] == "", res
    g = {x["name"]: x for x in res["groups"]}
    assert not g["quad"]["pass"] and g["quad"]["spread_um"] == pytest.approx(6.19, abs=0.01)
    m = g["quad"]["members"]
    assert m["MQ3"] == pytest.approx(m["MQ4"]) and m["MQ5"] == pytest.approx(m["MQ6"])
    for name in ("lower_pair", "loads", "tail_mirror"):
        assert g[name]["pass"], (name, g[name])


# ---- the extracted netlist: the mirror-symmetric routing loads OUTP like OUTN, X1 like X2 ----

def total_caps(path):
    """({net: total capacitance to every other net (F)}, [(d, g, s) of the MOS devices]) from a Magic
    RC extraction; a net's sub-nodes (.t<n>, .n<n>) count as the net."""
    text = open(path).read().replace("\n+", " ")
    base = lambda n: re.sub(r"\.[tn]\d+$", "", n)
    unit = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    cap, mos = Counter(), []
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0][0] in "Cc":
            a, b = base(t[1]), base(t[2])
            m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)[a-zA-Z]*", t[3])
            v = float(m.group(1)) * unit[m.group(2).lower()]
            if a != b:
                cap[a] += v
                cap[b] += v
        elif t[0][0] in "Xx" and "nmos" in line:
            mos.append(tuple(base(n) for n in t[1:4]))
    return cap, mos


def mismatch(a, b):
    return 200.0 * abs(a - b) / (a + b)


def test_extracted_outputs_and_x_nodes_are_balanced():
    """Total extracted capacitance OUTP vs OUTN and X1 vs X2 within spec/layout_rules.csv's
    pex_cap_mismatch_out / _x. X1 and X2 carry no label in the layout: they are the source/drain net
    of the V2P (V2N) devices that those two sets do not share (their common TAIL)."""
    cap, mos = total_caps(PEX)
    rows = rule_rows()
    sd = {g: [{d, s} for d, gg, s in mos if gg == g] for g in ("V2P", "V2N")}
    assert len(sd["V2P"]) == len(sd["V2N"]) == 10          # ten 20 um fingers per lower-pair device
    tail = set.intersection(*sd["V2P"], *sd["V2N"])
    assert len(tail) == 1
    (x1,), (x2,) = set.union(*sd["V2P"]) - tail, set.union(*sd["V2N"]) - tail
    for a, b, key in (("OUTP", "OUTN", "pex_cap_mismatch_out"), (x1, x2, "pex_cap_mismatch_x")):
        assert cap[a] > 5e-15 and cap[b] > 5e-15, (a, b, cap[a], cap[b])
        assert mismatch(cap[a], cap[b]) <= float(rows[key]["value"]), \
            f"{a} {cap[a] * 1e15:.3f} fF vs {b} {cap[b] * 1e15:.3f} fF: {mismatch(cap[a], cap[b]):.2f} %"


@pytest.mark.parametrize("key,limit", [("pex_cap_mismatch_out", 2.0), ("pex_cap_mismatch_x", 1.0)])
def test_extracted_balance_limits_pinned_and_just_past(key, limit):
    """The balance limits' values and sense (max, in %), and a pair of nets just inside and just
    past each, either one the larger."""
    row = rule_rows()[key]
    assert (float(row["value"]), row["unit"].strip()) == (limit, "%")
    def pair(m):                      # two nets whose mismatch is exactly m %
        x = 2 * m / (200 - m)
        return (1.0, 1.0 + x), (1.0 + x, 1.0)
    for a, b in pair(0.999 * limit):
        assert mismatch(a, b) <= limit
    for a, b in pair(1.001 * limit):
        assert mismatch(a, b) > limit
