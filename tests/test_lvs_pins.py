"""Issue 21: LVS judged from its cross-reference alone, pins by their names and sizes to the grid.

1. The verdict's rules (flow/lvsdb_check.py) on plain cross-reference data, through the code that
   reads the .lvsdb (judge): a matched pin pair whose two names differ fails, one name passes
   (without case: the SPICE reader upper-cases); a top pin without a name fails, a cell's unnamed
   layout pin is not held; a device pair the compare matched with a warning (its sizes differ)
   fails, an ambiguous net pair it resolved does not.
2. flow/mutate.py's general changes: two nets of an instance line or two ports of a .subckt line
   exchanged, a parameter stepped by a signed delta to the exact decimal, the change confined to
   one .subckt of an inlined netlist; every netlist and schematic fault of faults.csv applies.
3. The shared case ../shared/cases/c-lvs-pins (beside the repository, where CI puts it): every
   damage of its README's table is planted (faults.csv column case) on the cells its table names,
   as its table says, judged by LVS, and LVS alone catches each: the cross-reference verdict of
   the run (xref_match, and lvsdb_check.py run again here on the run's .lvsdb: the deck's log is
   never read) is a mismatch while the good cell matches.
"""
import csv
import difflib
import json
import os
import re
import subprocess

import pytest

import check
import lvsdb_check
import measure
import mutate
import netlist
import spec
from conftest import ROOT, kit_env
from test_centroid import klayout_python

CASE = "c-lvs-pins"


# ---- 1. the verdict's rules on plain cross-reference data ---------------------------------------

class X:
    """The status values of klayout.db.NetlistCrossReference, as judge() compares them."""
    Match, MatchWithWarning, Mismatch, NoMatch, Skipped, None_ = range(6)


class Obj:
    def __init__(self, name, params=None):
        self._name, self._params = name, params or {}

    def name(self):
        return self._name

    def expanded_name(self):
        return self._name or "$1"

    # a device: its class's primary parameters and their values
    def device_class(self):
        names = list(self._params)

        class Def:
            def __init__(self, n):
                self.name, self.is_primary = n, True

        class Cls:
            def parameter_definitions(self):
                return [Def(n) for n in names]
        return Cls()

    def parameter(self, n):
        return self._params[n]


class Pair:
    def __init__(self, a, b, status=X.Match):
        self.a, self.b, self.st = a, b, status

    def first(self):
        return self.a

    def second(self):
        return self.b

    def status(self):
        return self.st


class Xref:
    """circuits: [(layout name, schematic name, status, {kind: [Pair]})]."""
    def __init__(self, circuits):
        self.c = [(Pair(Obj(a), Obj(b), st), kinds) for a, b, st, kinds in circuits]

    def each_circuit_pair(self):
        return [cp for cp, _ in self.c]

    def _kind(self, kind):
        return lambda cp: next(k for p, k in self.c if p is cp).get(kind, [])

    def __getattr__(self, attr):
        kind = {"each_net_pair": "net", "each_device_pair": "device", "each_pin_pair": "pin",
                "each_subcircuit_pair": "subcircuit"}[attr]
        return self._kind(kind)


def pins(*pairs):
    return [Pair(Obj(a), Obj(b)) for a, b in pairs]


def core_xref(top_pins, cell_pins, devices=(), nets=()):
    return Xref([("core", "CORE", X.Match, {"pin": pins(*top_pins), "net": list(nets)}),
                 ("iref", "IREF", X.Match, {"pin": pins(*cell_pins), "device": list(devices)})])


GOOD_TOP = [("T0", "T0"), ("T1", "T1"), ("VDD", "VDD")]
GOOD_CELL = [("T0", "T0"), ("T1", "T1"), ("IPD", "IPD")]


@pytest.mark.parametrize("a,b,top,ok", [
    ("T0", "T0", True, True), ("T0", "T0", False, True),
    ("v2p", "V2P", True, True),                         # the SPICE reader upper-cases
    ("T0", "T1", True, False), ("T0", "T1", False, False),   # one character off: just past
    ("V2P", "V2PX", False, False),
    ("", "T1", True, False), ("T0", "", True, False),   # a top pin must carry its name
    ("", "T1", False, True), ("T0", "", False, True),   # a cell's unlabelled pin: not held
])
def test_pin_rule(a, b, top, ok):
    assert (lvsdb_check.pin_rule(a, b, top) is None) is ok


def test_a_good_cross_reference_matches_and_counts_the_names_compared():
    match, problems, circuits, names = lvsdb_check.judge(core_xref(GOOD_TOP, GOOD_CELL), X, "core")
    assert match and not problems
    assert names == {"compared": 6, "differ": []}
    assert [c["pins"]["matched"] for c in circuits] == [3, 3]


@pytest.mark.parametrize("where", ["top", "cell"])
def test_a_matched_pin_pair_of_two_names_is_a_mismatch(where):
    """Every pair status Match, only the names exchanged: the trim bits relabelled on each other's
    routes (top) or a cell's port order exchanged (cell)."""
    swapped = [("T0", "T1"), ("T1", "T0"), GOOD_TOP[2]]
    x = core_xref(swapped, GOOD_CELL) if where == "top" else core_xref(GOOD_TOP, swapped)
    match, problems, circuits, names = lvsdb_check.judge(x, X, "core")
    cell = "core" if where == "top" else "iref"
    assert not match
    assert problems == [f"pin T0 <-> T1 of {cell}: Match but names differ",
                        f"pin T1 <-> T0 of {cell}: Match but names differ"]
    assert names["differ"] == [f"{cell}: T0 <-> T1", f"{cell}: T1 <-> T0"]
    entry = next(c for c in circuits if c["layout"] == cell)
    assert entry["pins"] == {"matched": 1, "unmatched": 2, "warnings": 0, "names_differ": 2}


def test_unnamed_pins_fail_on_top_only():
    x = core_xref(GOOD_TOP, [("", "T0")] + GOOD_CELL[1:])
    assert lvsdb_check.judge(x, X, "core")[0]
    x = core_xref([("", "T0")] + GOOD_TOP[1:], GOOD_CELL)
    match, problems, _, _ = lvsdb_check.judge(x, X, "core")
    assert not match and problems == ["pin $1 <-> T0 of core: Match but unnamed on the layout side"]


def test_a_device_pair_matched_with_a_warning_fails_and_names_the_sizes():
    """The kit deck pairs a device one 5 nm step off by topology with status MatchWithWarning."""
    dev = Pair(Obj("$1", {"L": 1.0, "W": 8.0}), Obj("Q3", {"L": 1.0, "W": 8.005}), X.MatchWithWarning)
    match, problems, _, _ = lvsdb_check.judge(core_xref(GOOD_TOP, GOOD_CELL, devices=[dev]), X, "core")
    assert not match
    assert problems == ["device $1 <-> Q3 of iref: MatchWithWarning but parameters differ (W 8 / 8.005)"]
    same = Pair(Obj("$1", {"L": 1.0, "W": 8.0}), Obj("Q3", {"L": 1.0, "W": 8.0}))
    assert lvsdb_check.judge(core_xref(GOOD_TOP, GOOD_CELL, devices=[same]), X, "core")[0]


def test_an_ambiguous_net_pair_resolved_by_the_compare_passes_and_a_lone_net_fails():
    warn = Pair(Obj("$5"), Obj("X1"), X.MatchWithWarning)
    match, _, circuits, _ = lvsdb_check.judge(core_xref(GOOD_TOP, GOOD_CELL, nets=[warn]), X, "core")
    assert match and circuits[0]["nets"]["warnings"] == 1
    lone = Pair(Obj("$5"), None, X.NoMatch)
    assert not lvsdb_check.judge(core_xref(GOOD_TOP, GOOD_CELL, nets=[lone]), X, "core")[0]


def test_a_circuit_pair_not_match_fails_whatever_its_pins():
    x = core_xref(GOOD_TOP, GOOD_CELL)
    x.c[1][0].st = X.NoMatch
    match, problems, _, _ = lvsdb_check.judge(x, X, "core")
    assert not match and problems == ["circuit iref/IREF: NoMatch"]


# ---- 2. flow/mutate.py's general changes --------------------------------------------------------

NET = """.subckt pd VDD VSS A B OUT
XM1 OUT A T VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
XM2 OUT B T VSS sg13_hv_nmos w=8e-6 l=1u ng=2 m=1
.ends pd
.subckt osc VDD VSS A B
XM1 A B VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
.ends osc
.subckt top VDD VSS IN1 IN2 OUT
XP VDD VSS IN1 IN2 OUT pd
XO VDD VSS IN1 IN2 osc
.ends top
"""


def planted(monkeypatch, **row):
    row = dict({"name": "t", "description": "", "cell": "", "factor": ""}, **row)
    monkeypatch.setattr(mutate, "fault", lambda name: row)
    text, hits = mutate.mutate(NET, "t")
    changed = [(a, b) for a, b in zip(NET.splitlines(), text.splitlines()) if a != b]
    return changed, hits


def test_swap_two_nets_of_an_instance_line(monkeypatch):
    changed, hits = planted(monkeypatch, instances="^XP$", param="swap", factor="IN1:IN2")
    assert hits == 1 and changed == [("XP VDD VSS IN1 IN2 OUT pd", "XP VDD VSS IN2 IN1 OUT pd")]


def test_swap_two_ports_of_one_cells_subckt_line(monkeypatch):
    changed, _ = planted(monkeypatch, instances=r"^\.subckt$", param="swap", factor="A:B", cell="pd")
    assert changed == [(".subckt pd VDD VSS A B OUT", ".subckt pd VDD VSS B A OUT")]


def test_a_swap_needs_both_nets_on_the_line(monkeypatch):
    with pytest.raises(ValueError, match="does not hold both"):
        planted(monkeypatch, instances="^XP$", param="swap", factor="IN1:NOPE")


@pytest.mark.parametrize("factor,cell,want", [
    ("+5n", "pd", ["w=8.005u", "w=0.000008005"]),      # the suffix kept, the decimal exact
    ("-5n", "pd", ["w=7.995u", "w=0.000007995"]),
    ("0.5", "pd", ["w=4u", "w=0.000004"]),             # a bare number still scales
    ("+5n", "osc", ["w=4.005u"]),                      # the cell's own XM1 only
    ("+5n", "", ["w=8.005u", "w=0.000008005", "w=4.005u"]),   # no cell: every match
])
def test_a_parameter_stepped_or_scaled_inside_its_cell(monkeypatch, factor, cell, want):
    changed, hits = planted(monkeypatch, instances="^XM[12]$", param="w", factor=factor, cell=cell)
    assert hits == len(want)
    assert [re.search(r"w=\S+", b).group(0) for _, b in changed] == want
    for a, b in changed:
        old, new = (netlist.value(re.search(r"w=(\S+)", x).group(1)) for x in (a, b))
        if factor[0] in "+-":
            assert new - old == pytest.approx(netlist.value(factor), abs=1e-15)
        else:
            assert new == pytest.approx(old * float(factor), rel=1e-12)
        # nothing else on the line moved
        assert re.sub(r"w=\S+", "", a) == re.sub(r"w=\S+", "", b)


def test_a_fault_that_hits_nothing_stops(monkeypatch):
    with pytest.raises(ValueError, match="no line matches"):
        planted(monkeypatch, instances="^XM2$", param="w", factor="+5n", cell="osc")


def subckt_of(lines, i):
    """The .subckt line i of a netlist sits in (a .subckt line sits in its own), None outside."""
    for j in range(i, -1, -1):
        tok = lines[j].split()
        if tok and tok[0].lower() == ".subckt":
            return tok[1]
        if tok and tok[0].lower() == ".ends" and j != i:
            return None
    return None


def applied(f):
    """(original lines, changed lines, [(index, before, after)]) of a fault on its block's netlist."""
    cell = spec.blocks()[f["block"]]["cell"]
    src = netlist.inlined(os.path.join(ROOT, "cells", cell, cell + ".spice"))
    text, hits = mutate.mutate(src, f["name"])
    a, b = src.splitlines(), text.splitlines()
    assert len(a) == len(b) and hits > 0, f["name"]
    return a, b, [(i, x, y) for i, (x, y) in enumerate(zip(a, b)) if x != y]


@pytest.mark.parametrize("f", [f for f in spec.faults() if f["kind"] in ("netlist", "schematic")],
                         ids=lambda f: f["name"])
def test_every_netlist_and_schematic_fault_applies_inside_its_cell(f):
    a, b, diff = applied(f)
    assert diff, f["name"]
    if f.get("cell"):
        assert {subckt_of(a, i).lower() for i, _, _ in diff} == {f["cell"].lower()}, f["name"]


# ---- 3. the shared case c-lvs-pins --------------------------------------------------------------

def case_table():
    """[{id, copy damaged, damage, LVS of, expected}] of the case README's table."""
    for d in (os.path.join(ROOT, "..", "shared", "cases", CASE), f"/work/shared/cases/{CASE}"):
        path = os.path.join(d, "README.md")
        if os.path.exists(path):
            break
    else:
        pytest.fail(f"shared/cases/{CASE}/README.md not found beside the repository")
    rows = [l.strip().strip("|").split("|") for l in open(path) if l.startswith("|")]
    head = [c.strip() for c in rows[0]]
    return [dict(zip(head, (c.strip() for c in r))) for r in rows[2:]]


TABLE = case_table()


def planted_rows(case_id):
    return [f for f in spec.faults() if f.get("case") == f"{CASE}:{case_id}"]


def test_the_case_table_is_read():
    assert {r["id"] for r in TABLE} == {"pins-sch", "pins-subckt", "pins-layout", "w-step", "l-step"}
    assert all(r["expected"] == "mismatch" for r in TABLE)
    # and every fault that names the case names one of its ids
    ids = {f"{CASE}:{r['id']}" for r in TABLE}
    assert {f["case"] for f in spec.faults() if f.get("case", "").startswith(CASE)} == ids


@pytest.mark.parametrize("row", TABLE, ids=lambda r: r["id"])
def test_every_damage_is_planted_on_the_cells_its_table_names(row):
    rows = planted_rows(row["id"])
    cells = {c.strip() for c in row["LVS of"].split(" and ")}
    assert {spec.blocks()[f["block"]]["cell"] for f in rows} == cells, (row, [f["name"] for f in rows])
    assert len(rows) == len(cells)
    copy = row["copy damaged"].strip("`")
    damaged_cell = os.path.splitext(os.path.basename(copy))[0]
    for f in rows:
        assert f["catch"] == "lvs", f["name"]
        if copy.startswith("layout/"):
            # the layout copy: a fault script drawn on that cell's layout
            assert f["kind"] == "layout" and f["block"] == damaged_cell, f["name"]
            assert os.path.exists(os.path.join(ROOT, "tests", "cases", "faults", f["script"]))
            continue
        # a netlist copy: one line changed, in that cell's .subckt, as the table says
        assert f["kind"] == "schematic" and copy.startswith("cells/"), f["name"]
        a, b, diff = applied(f)
        assert len(diff) == 1, (f["name"], diff)
        i, before, after = diff[0]
        assert subckt_of(a, i).lower() == damaged_cell.lower(), f["name"]
        head = before.split()[0]
        assert head.lower() in row["damage"].lower(), (f["name"], head, row["damage"])
        if f["param"] == "swap":
            x, y = f["factor"].split(":")
            assert f"{x} and {y}" in row["damage"] or f"{y} and {x}" in row["damage"]
            swap = {x: y, y: x}
            assert after.split() == [swap.get(t, t) for t in before.split()], f["name"]
        else:
            was, now = re.search(rf"\b({f['param']}=\S+) -> ({f['param']}=\S+)", row["damage"]).groups()
            assert was in before.split() and now in after.split(), (f["name"], before, after)
            assert before.replace(was, now) == after


def labels(gds):
    """{text: position} of the top cell's own labels of a GDS (read with the kit's klayout)."""
    code = ("import json, sys, klayout.db as db\n"
            "ly = db.Layout(); ly.read(sys.argv[1]); top = ly.top_cell(); out = {}\n"
            "for li in ly.layer_indexes():\n"
            "    for s in top.shapes(li).each():\n"
            "        if s.is_text():\n"
            "            out.setdefault(s.text_string, []).append([str(ly.get_info(li)), str(s.text_trans)])\n"
            "print(json.dumps(out))\n")
    p = subprocess.run([klayout_python(), "-c", code, gds], capture_output=True, text=True, env=kit_env())
    assert p.returncode == 0, p.stderr
    return {k: sorted(v) for k, v in json.loads(p.stdout).items()}


@pytest.mark.parametrize("f", [f for r in TABLE for f in planted_rows(r["id"]) if f["kind"] == "layout"],
                         ids=lambda f: f["name"])
def test_the_layout_damage_exchanges_two_labels_and_nothing_else(f):
    cell = spec.blocks()[f["block"]]["cell"]
    good = labels(os.path.join(ROOT, "run", "layout", cell, f"{cell}.gds"))
    bad = labels(os.path.join(ROOT, "run", "faults", f["name"], "lay", f"{cell}.gds"))
    moved = sorted(k for k in good if good[k] != bad.get(k))
    assert set(bad) == set(good) and len(moved) == 2, moved
    damage = next(r["damage"] for r in TABLE if f["case"] == f"{CASE}:{r['id']}")
    assert all(re.search(rf"\b{m}\b", damage) for m in moved), (moved, damage)
    x, y = moved
    assert bad[x] == good[y] and bad[y] == good[x]


def run_result(f):
    path = os.path.join(ROOT, "run", "faults", f["name"], "lvs", "lvs.json")
    assert os.path.exists(path), f"{path} missing: run make first"
    with open(path) as fh:
        return json.load(fh)


@pytest.mark.parametrize("f", [f for r in TABLE for f in planted_rows(r["id"])], ids=lambda f: f["name"])
def test_lvs_alone_catches_every_damage(f):
    """The run's cross-reference verdict is a mismatch (the good cell's a match), the fault is
    caught through flow/check.py as make judges it, and lvsdb_check.py run again here on the
    run's .lvsdb (no deck log anywhere near it) says mismatch too. Where every circuit pair of the
    cross-reference is Match, only the verdict's own rules can have caught it: then the pin-name
    rule names the two pins the damage exchanged, or the device rule the step."""
    res = run_result(f)
    assert res["xref_match"] is False and res["lvsdb"], res["detail"]
    assert check.signoff_fails("lvs", res)
    meas = {b: {"signoff": measure.measure_signoff(b)} for b in spec.blocks()}
    assert check.signoff_passes("lvs", meas[f["block"]]["signoff"]["lvs"])
    v = check.fault_verdicts(meas)[f["name"]]
    assert v["caught"] and v["status"] == "caught", v
    cell = spec.blocks()[f["block"]]["cell"]
    p = subprocess.run([klayout_python(), os.path.join(ROOT, "flow", "lvsdb_check.py"), res["lvsdb"], cell],
                       capture_output=True, text=True, env=kit_env())
    assert p.returncode == 0, p.stderr
    again = json.loads(p.stdout)
    assert again["match"] is False and again["detail"] == res["detail"]
    damage = next(r["damage"] for r in TABLE if f["case"] == f"{CASE}:{r['id']}")
    if f["param"] in ("w", "l"):
        # the device rule names the step, whatever the circuit's status
        now = re.search(rf"\b{f['param']}=(\S+)u\b", damage.split("->")[1]).group(1)
        assert re.search(rf"parameters differ \({f['param'].upper()} \S+ / {re.escape(now)}\)",
                         again["detail"]), again["detail"]
    elif all(c["status"] == "Match" for c in again["circuits"]):
        # every pair Match: only the pin-name rule can have caught it, on the two names exchanged
        differ = again["pin_names"]["differ"]
        assert differ and all(re.search(rf"\b{n}\b", damage) for d in differ
                              for n in d.split(": ", 1)[1].split(" <-> ")), (differ, damage)
