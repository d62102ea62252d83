"""flow/guard_ring.py, the layout rule script for the substrate guard ring around every MIM
capacitor: each of its gates on both sides, on small GDS files built here (klayout.db through the
KLayout python of .venv/klayout_python), and its verdicts on the VCO layout and on the planted gap
that make leaves in run/guard_ring/vco/ and run/faults/vco_ring_gap/guard_ring/."""
import json
import os
import subprocess

import pytest

import guard_ring
from conftest import ROOT, kit_env

SCRIPT = os.path.join(ROOT, "flow", "guard_ring.py")
GOOD = os.path.join(ROOT, "run", "guard_ring", "vco", "guard_ring.json")
GAP = os.path.join(ROOT, "run", "faults", "vco_ring_gap", "guard_ring", "guard_ring.json")


def klayout_python():
    if os.environ.get("KLAYOUT_PY", "").strip():
        return os.environ["KLAYOUT_PY"].strip()
    f = os.path.join(ROOT, ".venv", "klayout_python")
    assert os.path.exists(f), f"{f} missing: run flow/deps.sh (make does) first"
    with open(f) as fh:
        return fh.read().strip()


LIMIT = guard_ring.rules(guard_ring.RULES)["guard_ring_min_distance"]

# Synthetic cells: a 10 x 10 um MIM (with its Metal5 / TopMetal1 plates) and a 0.5 um wide
# square ring whose inner edge lies d um from the MIM. Knobs, one per gate of the script.
BUILD = r'''
import json, sys
import klayout.db as db
spec = json.loads(open(sys.argv[1]).read())
L = spec["layers"]
for name, c in spec["cases"].items():
    ly = db.Layout(); ly.dbu = 0.001
    top = ly.create_cell("TOP")
    lay = lambda k: ly.layer(*L[k])
    u = lambda v: int(round(v * 1000))
    def put(k, reg):
        top.shapes(lay(k)).insert(reg)
    mim = db.Region(db.Box(u(-5), u(-5), u(5), u(5)))
    if c.get("mim", True):
        put("MIM.drawing", mim)
        put("Metal5.drawing", mim.sized(u(0.6)))
        put("TopMetal1.drawing", mim.sized(u(-0.2)))
    ri = 5 + c["d"]; ro = ri + 0.5; rc = ri + 0.25
    ring = db.Region(db.Box(u(-ro), u(-ro), u(ro), u(ro))) - db.Region(db.Box(u(-ri), u(-ri), u(ri), u(ri)))
    cont = db.Region()
    n = int(2 * rc / 0.5)
    for i in range(n + 1):
        t = -rc + i * 2 * rc / n
        pts = [(t, -rc)] if c.get("cont") == "bottom" else [(t, -rc), (t, rc), (-rc, t), (rc, t)]
        for x, y in pts:
            cont.insert(db.Box(u(x - 0.08), u(y - 0.08), u(x + 0.08), u(y + 0.08)))
    cont.merge()
    gap = db.Region(db.Box(u(-0.5), u(ri - 0.3), u(0.5), u(ro + 0.3))) if c.get("gap") else db.Region()
    if c.get("ring", True):
        put("Activ.drawing", ring - gap)
        if c.get("psd", True):
            put("pSD.drawing", ring.sized(u(0.1)) - gap)
        put("Cont.drawing", cont - gap)
        put("Metal1.drawing", ring - gap)
    if c.get("nwell"):
        put("NWell.drawing", db.Region(db.Box(u(-ro - 1), u(-ro - 1), u(ro + 1), u(ro + 1))))
    lab = c.get("label", "ring")
    if lab == "ring":      # the VSS pin text on the ring's own Metal1
        top.shapes(lay("Metal1.text")).insert(db.Text("VSS", db.Trans(u(0), u(-rc))))
    elif lab == "m2":      # the ring reaches the VSS pin through Via1 and a Metal2 strap
        top.shapes(lay("Via1.drawing")).insert(db.Box(u(-0.095), u(-rc - 0.095), u(0.095), u(-rc + 0.095)))
        top.shapes(lay("Metal2.drawing")).insert(db.Box(u(-0.2), u(-ro - 3), u(0.2), u(-rc + 0.2)))
        top.shapes(lay("Metal2.text")).insert(db.Text("VSS", db.Trans(u(0), u(-ro - 2.8))))
    elif lab == "apart":   # a VSS pin on a Metal1 shape that does not touch the ring
        top.shapes(lay("Metal1.drawing")).insert(db.Box(u(ro + 2), u(-1), u(ro + 3), u(1)))
        top.shapes(lay("Metal1.text")).insert(db.Text("VSS", db.Trans(u(ro + 2.5), u(0))))
    ly.write(c["path"])
'''

ALL = ["closed", "tie_layers_ok", "distance_ok", "vss"]
CASES = {
    # name: knobs, expected pass, the JSON fields that must be False (all others True); without
    # a closed ring around the MIM nothing else can be judged, so every field is False
    "good": ({"d": LIMIT + 0.05}, True, []),
    "good_via_m2": ({"d": LIMIT + 0.05, "label": "m2"}, True, []),
    "too_close": ({"d": LIMIT - 0.05}, False, ["distance_ok"]),
    "gap": ({"d": LIMIT + 0.05, "gap": True}, False, ALL),
    "nplus_ring": ({"d": LIMIT + 0.05, "psd": False}, False, ["tie_layers_ok"]),
    "in_nwell": ({"d": LIMIT + 0.05, "nwell": True}, False, ["tie_layers_ok"]),
    "sparse_contacts": ({"d": LIMIT + 0.05, "cont": "bottom"}, False, ["tie_layers_ok"]),
    "not_on_vss": ({"d": LIMIT + 0.05, "label": "apart"}, False, ["vss"]),
    "no_ring": ({"d": LIMIT + 0.05, "ring": False}, False, ALL),
    "no_mim": ({"d": LIMIT + 0.05, "mim": False}, False, ALL),
}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("guard_ring")
    layers = guard_ring.kit_layers()
    cases = {n: dict(k, path=str(d / f"{n}.gds")) for n, (k, _, _) in CASES.items()}
    spec = d / "cases.json"
    spec.write_text(json.dumps({"layers": layers, "cases": cases}))
    build = d / "build.py"
    build.write_text(BUILD)
    p = subprocess.run([klayout_python(), str(build), str(spec)], capture_output=True, text=True, env=kit_env())
    assert p.returncode == 0, p.stderr
    return d


def run_script(gds_path, out, cell="TOP", *extra):
    p = subprocess.run([klayout_python(), SCRIPT, str(gds_path), cell, str(out), *extra],
                       capture_output=True, text=True, cwd=ROOT, env=kit_env())
    assert os.path.exists(out), p.stdout + p.stderr
    with open(out) as f:
        return p.returncode, json.load(f)


@pytest.mark.parametrize("case", list(CASES))
def test_each_gate_on_a_synthetic_ring(gds, case):
    knobs, ok, false_fields = CASES[case]
    rc, res = run_script(gds / f"{case}.gds", gds / f"{case}.json")
    assert res["error"] == "", res
    assert res["pass"] is ok and rc == (0 if ok else 1), res
    for k in ALL:
        assert res[k] is (k not in false_fields), (k, res)
    assert res["limit_um"] == LIMIT
    if "closed" not in false_fields:
        # the distance is measured, not assumed: the drawn ring sits d um from the MIM
        assert res["distance_um"] == pytest.approx(knobs["d"], abs=1e-3)
    words = {"gap": "gap", "no_ring": "no ring", "no_mim": "no MIM", "nplus_ring": "pSD",
             "in_nwell": "NWell", "sparse_contacts": "Cont", "not_on_vss": "VSS", "too_close": "below"}
    if case in words:
        assert words[case] in res["detail"], res["detail"]


def test_a_crash_is_never_a_pass(gds, tmp_path):
    """A cell that is not there, or a GDS that is not one: exit 2, pass false, error named."""
    rc, res = run_script(gds / "good.gds", tmp_path / "a.json", "NO_SUCH_CELL")
    assert rc == 2 and res["pass"] is False and res["error"]
    bad = tmp_path / "bad.gds"
    bad.write_text("not a gds")
    rc, res = run_script(bad, tmp_path / "b.json")
    assert rc == 2 and res["pass"] is False and res["error"]


def test_missing_rules_is_not_a_pass(gds, tmp_path):
    rules = tmp_path / "rules.csv"
    rules.write_text("name,value,unit,why\n")
    rc, res = run_script(gds / "good.gds", tmp_path / "c.json", "TOP", "--rules", str(rules))
    assert rc == 2 and res["pass"] is False and "guard_ring_min_distance" in res["error"]


def test_the_rule_has_a_written_reason():
    import csv
    with open(guard_ring.RULES, newline="") as f:
        rows = {r["name"]: r for r in csv.DictReader(f)}
    for k in ("guard_ring_min_distance", "guard_ring_cont_reach"):
        assert float(rows[k]["value"]) > 0 and rows[k]["unit"] == "um" and len(rows[k]["why"]) > 80


def load(path):
    assert os.path.exists(path), f"{path} missing: make writes it (run make first)"
    with open(path) as f:
        return json.load(f)


def test_the_vco_ring_passes_with_margin():
    res = load(GOOD)
    assert res["pass"] is True and res["error"] == "", res
    assert res["closed"] and res["tie_layers_ok"] and res["vss"]
    assert len(res["caps"]) == 1                       # the one timing capacitor XCT
    assert res["distance_um"] >= res["limit_um"] + 0.5  # margin, not a grazing pass


def test_the_planted_gap_fails_as_not_closed():
    res = load(GAP)
    assert res["pass"] is False and res["error"] == "", res
    assert res["closed"] is False


def test_the_measured_distance_is_the_drawn_one():
    """The script's distance against the layout script's own ring gap (layout/vco.tcl): a
    measurement off by a factor, or taken to the wrong edge, fails."""
    import re
    text = open(os.path.join(ROOT, "layout", "vco.tcl")).read()
    drawn = float(re.search(r"^\s*set ring_gap ([0-9.]+)", text, re.M).group(1))
    res = load(GOOD)
    assert res["distance_um"] == pytest.approx(drawn, abs=0.01)
