"""The gates themselves on synthetic measurements: the unmet ledger, the planted-fault verdicts, the
worst over corners, and the declared fault set against the brief. None of these needs a simulation."""
import copy
import json
import re

import pytest

import check
import spec


def view(lin=1.0, off=1.0, ft=30.0, corners=("tt", "ss_wcs", "ff_bcs")):
    """One view's measurements with every PD row measured: linearity per corner, MC offset, feedthrough."""
    return {"corners": {c: {"sweep": {"pd_linearity": lin, "supply": 1.5e-6}} for c in corners},
            "offset_mc": {"worst": off}, "modulator": {"square": {"mc": {"worst": ft}}}}


def good_signoff():
    return {"drc": {"violations": 0, "by_rule": {}}, "lvs": {"match": True, "lvsdb": "x.lvsdb", "detail": "Match"},
            "faults": {f["name"]: ({"violations": 3, "by_rule": {"M3.b": 3}} if f["catch"] == "drc"
                                   else {"match": False, "lvsdb": "x.lvsdb", "detail": "mismatch"})
                       for f in spec.faults() if f["kind"] in ("layout", "schematic")}}


def measured(**faults):
    """A full synthetic measurement: good views, every netlist fault of a built block as given."""
    m = {"sch": view(), "pex": view(), "signoff": good_signoff()}
    for f in spec.faults("netlist"):
        if f["block"] == "gilbert_pd":
            m[f"fault_{f['name']}"] = faults.get(f["name"], view(off=30.0, lin=34.0))
    return m


# ---- worst over corners and the gate sense ----

def test_worst_over_corners_is_the_worst():
    v = view()
    v["corners"]["ss_wcs"]["sweep"]["pd_linearity"] = 5.2          # one failing corner among passing
    assert check.figure(v, "pd_linearity") == 5.2
    status = {r.id: st for r, _, st, _ in check.evaluate({"sch": v, "pex": view()})}
    assert status["pd_linearity"] == "unmet"
    v["corners"]["ss_wcs"]["sweep"]["pd_linearity"] = 4.9
    assert {r.id: st for r, _, st, _ in check.evaluate({"sch": v, "pex": view()})}["pd_linearity"] == "met"


def test_feedthrough_worst_is_the_lowest_and_offset_the_largest_magnitude():
    assert check.figure(view(ft=23.9), "mod_feedthrough") == 23.9
    assert check.figure(view(off=-3.1), "pd_offset") == pytest.approx(3.1)
    status = {r.id: st for r, _, st, _ in check.evaluate({"sch": view(off=-3.1, ft=23.9), "pex": view()})}
    assert status["pd_offset"] == status["mod_feedthrough"] == "unmet"


# ---- planted-fault verdicts ----

def test_a_fault_that_moves_nothing_is_not_caught():
    m = measured(rload_half=view(), quad_half=view())
    v = check.fault_verdicts(m)
    assert v["rload_half"]["status"] == v["quad_half"]["status"] == "not caught"
    assert not v["rload_half"]["caught"]


def test_a_fault_that_breaks_its_row_is_caught():
    v = check.fault_verdicts(measured(quad_half=view(ft=20.0)))
    assert v["quad_half"]["caught"] and v["rload_half"]["caught"]


def test_a_row_the_good_cell_already_fails_catches_nothing():
    m = measured(quad_half=view(off=5.0))
    m["sch"] = view(off=4.0)
    assert not check.fault_verdicts(m)["quad_half"]["caught"]


def test_a_fault_on_a_row_it_is_not_declared_for_is_not_caught():
    """quad_half is declared for pd_offset and mod_feedthrough: breaking only linearity is not its catch."""
    assert not check.fault_verdicts(measured(quad_half=view(lin=9.0)))["quad_half"]["caught"]


def test_a_fault_not_run_is_not_caught():
    m = measured()
    del m["fault_rload_half"]
    v = check.fault_verdicts(m)
    assert v["rload_half"]["status"] == "not run" and v["c_timing_half"]["status"] == "not run"


@pytest.mark.parametrize("name,result", [
    ("spacing_cut", None),                                              # no result: the step crashed
    ("spacing_cut", {"violations": None, "by_rule": {}}),               # the deck crashed
    ("spacing_cut", {"violations": 0, "by_rule": {}}),                  # clean: not caught
    ("outputs_short", {"match": False, "detail": "cannot read the GDS"}),  # LVS never compared
    ("outputs_short", {"match": True, "lvsdb": "x.lvsdb"}),             # matched: not caught
    ("quad_half_lvs", {"match": True, "lvsdb": "x.lvsdb"}),
])
def test_signoff_fault_verdicts_need_a_real_finding(name, result):
    m = measured()
    m["signoff"]["faults"][name] = result
    assert not check.fault_verdicts(m)[name]["caught"]


def test_signoff_faults_caught_only_when_the_good_cell_passes():
    m = measured()
    v = check.fault_verdicts(m)
    assert v["spacing_cut"]["caught"] and v["outputs_short"]["caught"] and v["quad_half_lvs"]["caught"]
    m["signoff"]["drc"] = {"violations": 2, "by_rule": {"M1.b": 2}}
    m["signoff"]["lvs"] = {"match": False, "lvsdb": "x.lvsdb"}
    v = check.fault_verdicts(m)
    assert not (v["spacing_cut"]["caught"] or v["outputs_short"]["caught"] or v["quad_half_lvs"]["caught"])


# ---- the unmet ledger ----

def ledger_for(m):
    """A ledger that holds exactly what m leaves unmet (shift bounds of the real ledger kept)."""
    real = spec.ledger()
    out = {}
    for item in check.unmet_items(m):
        r = spec.row(item) if not item.startswith("fault:") else None
        out[item] = real.get(item) or {"item": item, "brief_value": f"{r.brief_value:g}" if r else "",
                                       "limit": f"{r.limit:g}" if r else "", "shift": "", "why": "t", "closes": "t"}
    return out


def test_the_ledger_is_true_when_it_holds_the_unmet_set():
    m = measured(quad_half=view())
    assert check.ledger_problems(m, ledger_for(m)) == []


def test_a_met_row_that_regresses_fails_the_ledger():
    m = measured(quad_half=view())
    led = ledger_for(m)
    m["pex"] = view(off=3.2)
    assert any(p.startswith("pd_offset is unmet but not in") for p in check.ledger_problems(m, led))


def test_a_row_that_becomes_met_fails_until_it_leaves_the_ledger():
    m = measured(quad_half=view())
    led = ledger_for(m)
    led["pd_linearity"] = {"item": "pd_linearity", "brief_value": "5", "limit": "5", "shift": "", "why": "", "closes": ""}
    assert any(p.startswith("pd_linearity is met now") for p in check.ledger_problems(m, led))


def test_a_caught_fault_left_in_the_ledger_fails():
    m = measured(quad_half=view())
    led = ledger_for(m)
    m["fault_quad_half"] = view(ft=20.0)
    assert any(p.startswith("fault:quad_half is met now") for p in check.ledger_problems(m, led))


def test_a_fault_that_moves_more_than_its_ledger_says_fails():
    m = measured(quad_half=view())
    led = ledger_for(m)
    led["fault:quad_half"] = dict(led["fault:quad_half"], shift="pd_offset<0.1 mod_feedthrough<1.0")
    assert check.ledger_problems(m, led) == []
    m["fault_quad_half"] = view(off=1.2)                     # moved 0.2 deg, still passing the row
    assert any("moved by 0.2" in p for p in check.ledger_problems(m, led))


def test_the_ledger_limit_must_match_the_spec():
    m = measured(quad_half=view())
    led = ledger_for(m)
    led["core_current"] = dict(led["core_current"], limit="16")
    assert any(p.startswith("core_current: the ledger's") for p in check.ledger_problems(m, led))


def test_check_main_fails_on_a_ledger_difference_and_after_a_release(tmp_path, monkeypatch):
    m = measured(quad_half=view())
    (tmp_path / "measurements.json").write_text(json.dumps(m))
    led = ledger_for(m)
    monkeypatch.setattr(spec, "released", lambda: False)
    monkeypatch.setattr(spec, "ledger", lambda: led)
    assert check.main(str(tmp_path)) == 0
    assert "UNMET LIST" in (tmp_path / "unmet.txt").read_text()
    m2 = copy.deepcopy(m)
    m2["pex"] = view(off=3.2)
    (tmp_path / "measurements.json").write_text(json.dumps(m2))
    assert check.main(str(tmp_path)) == 1
    (tmp_path / "measurements.json").write_text(json.dumps(m))
    monkeypatch.setattr(spec, "released", lambda: True)
    assert check.main(str(tmp_path)) == 1                   # a release with rows still unmet


def test_the_committed_ledger_rows_are_spec_rows_or_declared_faults():
    names = {f["name"] for f in spec.faults()}
    rows = {r.id for r in spec.rows() if r.binding}
    for item, row in spec.ledger().items():
        if item.startswith("fault:"):
            assert item[6:] in names, item
        else:
            assert item in rows, item
        assert row["why"].strip() and row["closes"].strip(), item
    assert not spec.released() or not spec.ledger()


# ---- the declared fault set against the brief ----

def brief_fault_items(brief):
    """The brief's planted faults: the Milestone 2 list and the CI sentence's parenthesis."""
    part = brief.split("The planted faults must fail:", 1)[1]
    items = []
    for line in part.splitlines()[1:]:
        if not line.startswith("- "):
            break
        items.append(line[2:].rstrip(";.").strip())
    ci = re.search(r"CI also plants faults \(([^)]*)\)", brief).group(1)
    items += [x.strip() for x in ci.split(",")]
    return items


def test_every_planted_fault_of_the_brief_is_declared(brief):
    items = brief_fault_items(brief)
    assert len(items) == 7, items
    declared = [p.strip() for f in spec.faults() for p in f["brief"].split(";") if p.strip()]
    for p in declared:
        assert p in brief, f"faults.csv quotes words that are not the brief's: {p}"
    for item in items:
        assert item in declared, f"brief fault not declared in tests/cases/faults/faults.csv: {item}"


def test_declared_faults_name_real_checks():
    rows = {r.id for r in spec.rows() if r.binding}
    for f in spec.faults():
        catch = f["catch"].split()
        if f["kind"] == "netlist":
            assert catch and set(catch) <= rows, f["name"]
            assert f["instances"] and f["param"] and 0 < float(f["factor"]) != 1.0, f["name"]
        else:
            assert catch in (["drc"], ["lvs"]), f["name"]
        assert f["kind"] in ("netlist", "schematic", "layout"), f["name"]
