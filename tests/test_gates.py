"""The gates themselves on synthetic measurements: the unmet ledger, the planted-fault verdicts, the
worst over corners, and the declared fault set against the brief. None of these needs a simulation."""
import copy
import json
import re

import pytest

import block_gilbert_pd
import block_iref
import block_vco
import check
import measure
import mutate
import spec


def view(lin=1.0, off=1.0, ft=30.0, corners=("tt", "ss_wcs", "ff_bcs")):
    """One view's measurements with every PD row measured: linearity per corner, MC offset, feedthrough."""
    return {"corners": {c: {"sweep": {"pd_linearity": lin, "supply": 1.5e-6}} for c in corners},
            "offset_mc": {"tt": {"worst": off}}, "modulator": {"square": {"mc": {"tt": {"worst": ft}}}}}


def vview(flo=40.0, fhi=240.0, lin=2.0, corners=("tt", "ss_wcs", "ff_bcs")):
    """One view of the VCO with its rows measured: f at the trimmed range ends per corner, linearity."""
    return {"corners": {c: {"tuning": {"f_lo": flo * 1e3, "f_hi": fhi * 1e3},
                            "linearity": {"linearity": lin, "supply_200k": 0.4e-6}} for c in corners}}


def iview(core=3.2e-6, step_min=3.8, settle=8e-6, corners=("tt", "ss_wcs", "ff_bcs")):
    """One view of the reference with its rows and gates measured: the core budget per corner, the
    steps of the trim, the start-up settling time."""
    return {"corners": {c: {"core": {15: {"total": core}},
                            "codes": {"step_min": step_min, "step_max": 8.6, "own_max": 0.5e-6,
                                      "ratio_min": 1.07, "ratio_max": 1.11, "law_err_max": 2.0},
                            "startup": [{"settle": settle}], "line": {"ilo": 2.8}} for c in corners}}


FAILED = {"drc": {"violations": 3, "by_rule": {"M3.b": 3}},
          "lvs": {"match": False, "xref_match": False, "lvsdb": "x.lvsdb", "detail": "mismatch"},
          "guard_ring": {"pass": False, "closed": False, "detail": "ring not closed"},
          "centroid": {"pass": False, "detail": "quad spread 6.19 um"},
          "fingers": {"pass": False, "detail": "1 of 51 differ", "error": ""}}


def good_signoff(block):
    rules = spec.blocks()[block]["layout_rules"].split()
    return {"drc": {"violations": 0, "by_rule": {}}, "lvs": {"match": True, "xref_match": True, "lvsdb": "x.lvsdb", "detail": "Match"},
            "fingers": {"pass": True, "detail": "ok", "error": ""},
            "rules": {k: {"pass": True, "closed": True, "detail": "ok"} for k in rules},
            "faults": {f["name"]: FAILED[f["catch"]] for f in spec.faults(block=block)
                       if f["kind"] in ("layout", "schematic")}}


def measured(**faults):
    """A full synthetic measurement of every block: good views, every netlist fault as given (by
    default a fault that breaks its rows)."""
    m = {"gilbert_pd": {"sch": view(), "pex": view(), "signoff": good_signoff("gilbert_pd")},
         "vco": {"sch": vview(), "pex": vview(), "signoff": good_signoff("vco")},
         "iref": {"sch": iview(), "pex": iview(), "signoff": good_signoff("iref")},
         "core": {"sch": {"corners": {}}, "pex": {"corners": {}}, "signoff": good_signoff("core")}}
    broken = {"gilbert_pd": view(off=30.0, lin=34.0), "vco": vview(flo=80.0, fhi=400.0),
              "iref": iview(core=9e-6, step_min=-16.0, settle=float("inf"))}
    # each fault's view in every block whose runs hold it (the reference's half resistor also
    # runs on the VCO's chain bench): a fault given as {block: view} sets those
    for f in spec.faults("netlist"):
        given = faults.get(f["name"])
        for b in m:
            if f"fault_{f['name']}" not in measure.views(b):
                continue
            if given is None:
                v = broken[b]
            elif "corners" in given:
                v = given if b == f["block"] else broken[b]
            else:
                v = given.get(b, broken[b])
            m[b][f"fault_{f['name']}"] = v
    return m


def pd(m):
    return m["gilbert_pd"]


# ---- worst over corners and the gate sense ----

def test_worst_over_corners_is_the_worst():
    v = view()
    v["corners"]["ss_wcs"]["sweep"]["pd_linearity"] = 5.2          # one failing corner among passing
    assert block_gilbert_pd.figure(v, "pd_linearity") == 5.2
    status = {r.id: st for r, _, st, _ in check.evaluate({"gilbert_pd": {"sch": v, "pex": view()}})}
    assert status["pd_linearity"] == "unmet"
    v["corners"]["ss_wcs"]["sweep"]["pd_linearity"] = 4.9
    status = {r.id: st for r, _, st, _ in check.evaluate({"gilbert_pd": {"sch": v, "pex": view()}})}
    assert status["pd_linearity"] == "met"


def test_feedthrough_worst_is_the_lowest_and_offset_the_largest_magnitude():
    assert block_gilbert_pd.figure(view(ft=23.9), "mod_feedthrough") == 23.9
    assert block_gilbert_pd.figure(view(off=-3.1), "pd_offset") == pytest.approx(3.1)
    status = {r.id: st for r, _, st, _ in check.evaluate({"gilbert_pd": {"sch": view(off=-3.1, ft=23.9), "pex": view()}})}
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


def test_vco_range_ends_worst_over_corners():
    """vco_f_low is the highest f(k*I_lo) over corners (max row), vco_f_high the lowest f(k*I_hi)."""
    v = vview()
    v["corners"]["ss_wcs"]["tuning"]["f_lo"] = 50.1e3
    v["corners"]["ff_bcs"]["tuning"]["f_hi"] = 199.9e3
    assert block_vco.figure(v, "vco_f_low") == pytest.approx(50.1)
    assert block_vco.figure(v, "vco_f_high") == pytest.approx(199.9)
    status = {r.id: st for r, _, st, _ in check.evaluate({"vco": {"sch": v, "pex": vview()}})}
    assert status["vco_f_low"] == status["vco_f_high"] == "unmet" and status["vco_linearity"] == "met"
    status = {r.id: st for r, _, st, _ in check.evaluate({"vco": {"sch": vview(flo=49.9, fhi=200.1, lin=4.99),
                                                                  "pex": vview()}})}
    assert status["vco_f_low"] == status["vco_f_high"] == status["vco_linearity"] == "met"
    status = {r.id: st for r, _, st, _ in check.evaluate({"vco": {"sch": vview(lin=5.01), "pex": vview()}})}
    assert status["vco_linearity"] == "unmet"


def test_vco_range_ends_take_the_worst_monte_carlo_sample():
    """The chain's Monte Carlo counts, at every one of its corners: a sample past either end at any
    corner makes the row unmet (the worst over corners and samples, not tt's alone)."""
    v = vview()
    v["tuning_mc"] = {"tt": {"f_lo_worst": 40e3, "f_hi_worst": 240e3}, "ss_wcs": {"f_lo_worst": 50.1e3, "f_hi_worst": 240e3}}
    assert block_vco.figure(v, "vco_f_low") == pytest.approx(50.1)
    v["tuning_mc"] = {"tt": {"f_lo_worst": 40e3, "f_hi_worst": 240e3}, "ff_bcs": {"f_lo_worst": 40e3, "f_hi_worst": 199.9e3}}
    assert block_vco.figure(v, "vco_f_high") == pytest.approx(199.9)
    status = {r.id: st for r, _, st, _ in check.evaluate({"vco": {"sch": v, "pex": vview()}})}
    assert status["vco_f_high"] == "unmet" and status["vco_f_low"] == "met"


def test_c_timing_half_is_caught_when_it_pushes_f_out_of_range():
    v = check.fault_verdicts(measured(c_timing_half=vview(flo=81.0, fhi=470.0)))
    assert v["c_timing_half"]["caught"]
    v = check.fault_verdicts(measured(c_timing_half=vview(flo=45.0, fhi=300.0)))
    assert not v["c_timing_half"]["caught"]


def test_a_row_the_good_cell_already_fails_catches_nothing():
    m = measured(quad_half=view(off=5.0))
    pd(m)["sch"] = view(off=4.0)
    assert not check.fault_verdicts(m)["quad_half"]["caught"]


def test_a_fault_on_a_row_it_is_not_declared_for_is_not_caught():
    """quad_half is declared for pd_offset and mod_feedthrough: breaking only linearity is not its catch."""
    assert not check.fault_verdicts(measured(quad_half=view(lin=9.0)))["quad_half"]["caught"]


def test_a_fault_is_held_against_the_good_figure_on_the_runs_it_ran():
    """The good view may run benches or corners the fault view does not (the PD's VCO-driven run at
    the top of its working range): the fault's shift is measured on the runs both hold, so a good
    figure that only the schematic's extra run sets neither hides a catch nor reads as a shift."""
    m = measured(quad_half=view(off=1.2))
    pd(m)["sch"]["vco_drive_top"] = {"tt": {"offset": -4.0}}          # good fails there alone
    v = check.fault_verdicts(m)["quad_half"]
    assert v["values"]["pd_offset"] == (pytest.approx(1.0), pytest.approx(1.2)), v["values"]
    m = measured(quad_half=view(off=3.5))
    pd(m)["sch"]["vco_drive_top"] = {"tt": {"offset": -4.0}}
    assert check.fault_verdicts(m)["quad_half"]["caught"]              # caught on the runs both ran
    # corners: a fault run at tt alone against a good view whose ss_wcs fails
    m = measured(rload_half=view(off=30.0, lin=34.0, corners=("tt",)))
    pd(m)["sch"]["corners"]["ss_wcs"]["sweep"]["pd_linearity"] = 6.0
    assert check.fault_verdicts(m)["rload_half"]["values"]["pd_linearity"][0] == pytest.approx(1.0)
    assert check.common({"a": {"tt": 1, "ss": 2}, "b": 3}, {"a": {"tt": 9}}) == {"a": {"tt": 1}}


def test_a_fault_not_run_is_not_caught():
    m = measured()
    del pd(m)["fault_rload_half"]
    del m["vco"]["fault_c_timing_half"]
    v = check.fault_verdicts(m)
    assert v["rload_half"]["status"] == "not run" and v["c_timing_half"]["status"] == "not run"


@pytest.mark.parametrize("name,result", [
    ("spacing_cut", None),                                              # no result: the step crashed
    ("spacing_cut", {"violations": None, "by_rule": {}}),               # the deck crashed
    ("spacing_cut", {"violations": 0, "by_rule": {}}),                  # clean: not caught
    ("outputs_short", {"match": False, "detail": "cannot read the GDS"}),  # LVS never compared
    ("outputs_short", {"match": True, "lvsdb": "x.lvsdb"}),             # matched: not caught
    ("quad_half_lvs", {"match": True, "xref_match": True, "lvsdb": "x.lvsdb"}),
    # the deck's log alone says mismatch, the cross-reference Match: the log never catches a fault
    ("core_trim_swap", {"match": False, "xref_match": True, "log_mismatch": True, "lvsdb": "x.lvsdb"}),
    ("quad_w_step", {"match": False, "lvsdb": "x.lvsdb"}),              # no cross-reference verdict
    ("vco_ring_gap", None),                                             # the rule script crashed
    ("vco_ring_gap", {"pass": False, "error": "cannot read the GDS"}),  # it never judged
    ("vco_ring_gap", {"pass": True, "closed": True, "detail": "ok"}),   # passed: not caught
])
def test_signoff_fault_verdicts_need_a_real_finding(name, result):
    m = measured()
    block = next(f["block"] for f in spec.faults() if f["name"] == name)
    m[block]["signoff"]["faults"][name] = result
    assert not check.fault_verdicts(m)[name]["caught"]


def test_a_good_cell_whose_deck_log_disagrees_does_not_pass_lvs():
    """flow/lvs.tcl lets the deck's log line make the good cell's verdict worse (match false with
    xref_match true): the cell does not pass LVS, so its LVS faults are not caught either."""
    m = measured()
    so = m["core"]["signoff"]
    assert check.signoff_passes("lvs", so["lvs"]) and check.fault_verdicts(m)["core_trim_swap"]["caught"]
    so["lvs"] = {"match": False, "xref_match": True, "log_mismatch": True, "lvsdb": "x.lvsdb"}
    assert not check.signoff_passes("lvs", so["lvs"])
    assert not check.fault_verdicts(m)["core_trim_swap"]["caught"]


def test_signoff_faults_caught_only_when_the_good_cell_passes():
    m = measured()
    v = check.fault_verdicts(m)
    assert v["spacing_cut"]["caught"] and v["outputs_short"]["caught"] and v["quad_half_lvs"]["caught"]
    assert v["vco_ring_gap"]["caught"]
    pd(m)["signoff"]["drc"] = {"violations": 2, "by_rule": {"M1.b": 2}}
    pd(m)["signoff"]["lvs"] = {"match": False, "lvsdb": "x.lvsdb"}
    m["vco"]["signoff"]["rules"]["guard_ring"] = {"pass": False, "closed": True, "detail": "too close"}
    v = check.fault_verdicts(m)
    assert not (v["spacing_cut"]["caught"] or v["outputs_short"]["caught"] or v["quad_half_lvs"]["caught"])
    assert not v["vco_ring_gap"]["caught"]


# ---- the unmet ledger ----

def ledger_for(m):
    """A ledger that holds exactly what m leaves unmet (shift bounds of the real ledger kept)."""
    real = spec.ledger()
    out = {}
    for item in check.unmet_items(m):
        if item.startswith("build:"):              # the inventory holds why and what builds it
            out[item] = real.get(item) or {"item": item, "brief_value": "", "limit": "", "shift": "", "why": "", "closes": ""}
            continue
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
    pd(m)["pex"] = view(off=3.2)
    assert any(p.startswith("pd_offset is unmet but not in") for p in check.ledger_problems(m, led))


def test_a_row_that_becomes_met_fails_until_it_leaves_the_ledger():
    m = measured(quad_half=view())
    led = ledger_for(m)
    led["pd_linearity"] = {"item": "pd_linearity", "brief_value": "5", "limit": "5", "shift": "", "why": "", "closes": ""}
    assert any(p.startswith("pd_linearity is met now") for p in check.ledger_problems(m, led))


def test_a_caught_fault_left_in_the_ledger_fails():
    m = measured(quad_half=view())
    led = ledger_for(m)
    pd(m)["fault_quad_half"] = view(ft=20.0)
    assert any(p.startswith("fault:quad_half is met now") for p in check.ledger_problems(m, led))


def test_a_fault_that_moves_more_than_its_ledger_says_fails():
    m = measured(quad_half=view())
    led = ledger_for(m)
    led["fault:quad_half"] = dict(led["fault:quad_half"], shift="pd_offset<0.1 mod_feedthrough<1.0")
    assert check.ledger_problems(m, led) == []
    pd(m)["fault_quad_half"] = view(off=1.2)                 # moved 0.2 deg, still passing the row
    assert any("moved by 0.2" in p for p in check.ledger_problems(m, led))


def test_the_ledger_limit_must_match_the_spec():
    m = measured(quad_half=view())
    m["iref"]["pex"] = iview(core=8.1e-6)
    led = ledger_for(m)
    assert "core_current" in led
    assert check.ledger_problems(m, led) == []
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
    pd(m2)["pex"] = view(off=3.2)
    (tmp_path / "measurements.json").write_text(json.dumps(m2))
    assert check.main(str(tmp_path)) == 1
    (tmp_path / "measurements.json").write_text(json.dumps(m))
    monkeypatch.setattr(spec, "released", lambda: True)
    assert check.main(str(tmp_path)) == 1                   # a release with rows still unmet


def test_the_committed_ledger_rows_are_spec_rows_or_declared_faults():
    import inventory
    names = {f["name"] for f in spec.faults()}
    rows = {r.id for r in spec.rows() if r.binding}
    lines = {x["item"] for x in inventory.lines()}
    for item, row in spec.ledger().items():
        if item.startswith("build:"):
            # an inventory line not built: spec/brief.csv says what builds it, the ledger only names it
            assert item[6:] in lines, item
            assert not any(row[k].strip() for k in ("brief_value", "limit", "shift", "why", "closes")), item
            continue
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
    rows = {r.id for r in spec.rows() if r.binding} | set(spec.limits())
    for f in spec.faults():
        catch = f["catch"].split()
        if f["kind"] == "netlist":
            assert catch and set(catch) <= rows, f["name"]
        if f["kind"] in ("netlist", "schematic"):
            # a flow/mutate.py change (tests/test_lvs_pins.py runs each on its netlist)
            assert f["instances"] and f["param"], f["name"]
            if f["param"] in ("node", "swap"):
                a, b = re.fullmatch(r"(\w+):(\w+)", f["factor"]).groups()
                assert a.lower() != b.lower(), f["name"]
            elif f["param"] != "remove":
                if mutate.is_delta(f["factor"]):
                    assert mutate.si(f["factor"]) != 0, f["name"]
                else:
                    assert 0 < float(f["factor"]) != 1.0, f["name"]
        if f["kind"] != "netlist":
            rules = spec.blocks()[f["block"]]["layout_rules"].split()
            assert len(catch) == 1 and catch[0] in ["drc", "lvs", "fingers"] + rules, f["name"]
        assert f["kind"] in ("netlist", "schematic", "layout"), f["name"]


def test_one_block_alone_is_judged_on_its_own_rows_and_faults():
    """make BLOCK=vco: the PD's rows and faults and the core row are out of scope, not unmet; the
    reference's faults need the VCO too (its half resistor is caught on the chain)."""
    m = measured()
    only = {"vco": m["vco"]}
    rows = {r.id for r, *_ in check.evaluate(only)}
    assert rows == {r.id for r in spec.rows() if spec.row_block(r) == "vco"}
    assert set(check.fault_verdicts(only)) == {f["name"] for f in spec.faults(block="vco")}
    assert not any(i.startswith("pd_") or i == "core_current" for i in check.unmet_items(only))
    alone = {"iref": m["iref"]}
    assert {r.id for r, *_ in check.evaluate(alone)} == {"core_current", "ref_line_sensitivity"}
    assert set(check.fault_verdicts(alone)) == {"iref_startup_removed", "iref_bit2_stuck"}


# ---- the reference's gates and faults ----

def test_core_current_is_the_worst_total_over_corners_and_samples():
    v = iview()
    v["corners"]["ss_wcs"]["core"][15]["total"] = 8.01e-6
    assert block_iref.figure(v, "core_current") == pytest.approx(8.01)
    status = {r.id: st for r, _, st, _ in check.evaluate({"iref": {"sch": v, "pex": iview()}})}
    assert status["core_current"] == "unmet"
    v = iview(core=7.99e-6)
    v["core_mc"] = {"tt": {"worst": {"total": 7.5e-6}}, "ff_bcs": {"worst": {"total": 8.02e-6}}}
    assert block_iref.figure(v, "core_current") == pytest.approx(8.02)
    status = {r.id: st for r, _, st, _ in check.evaluate({"iref": {"sch": iview(core=7.99e-6), "pex": iview()}})}
    assert status["core_current"] == "met"


@pytest.mark.parametrize("gate,key,limit,kind,ok,bad", [
    ("iref_step_min", "step_min", 1, "min", 1.01, 0.99), ("iref_step_max", "step_max", 12, "max", 11.99, 12.01),
    ("iref_own_current", "own_max", 1e-6, "max", 0.999e-6, 1.001e-6),
    ("iref_hand_ratio_min", "ratio_min", 0.9, "min", 0.901, 0.899),
    ("iref_hand_ratio_max", "ratio_max", 1.25, "max", 1.249, 1.251),
    ("iref_law_error", "law_err_max", 5, "max", 4.99, 5.01)])
def test_reference_gates_just_past_their_limits(gate, key, limit, kind, ok, bad):
    """Each of the reference's gates (spec/limits.csv, its value and sense pinned here) through its
    figure: worst over corners, just inside passes, just past fails."""
    assert (spec.limits()[gate]["value"], spec.limits()[gate]["kind"]) == (limit, kind)
    for value, passes in ((ok, True), (bad, False)):
        v = iview()
        v["corners"]["ff_bcs"]["codes"][key] = value
        assert block_iref.figure(v, gate) == pytest.approx(value)
        assert spec.limit_passes(gate, block_iref.figure(v, gate)) is passes, (gate, value)


def test_reference_step_gates_take_every_monte_carlo_corner():
    """The codes' Monte Carlo runs at three corners in the full form: a sample just past a step gate
    at any of them (not only at tt) fails the gate, just inside passes."""
    for gate, key, ok, bad in (("iref_step_min", "step_min", 1.01, 0.99), ("iref_step_max", "step_max", 11.99, 12.01)):
        for value, passes in ((ok, True), (bad, False)):
            v = iview()
            v["codes_mc"] = {"tt": {"step_min": 3.8, "step_max": 8.7}, "ss_wcs": {"step_min": 3.8, "step_max": 8.7},
                             "ff_bcs": {"step_min": 3.8, "step_max": 8.7}}
            v["codes_mc"]["ss_wcs"][key] = value
            assert block_iref.figure(v, gate) == pytest.approx(value)
            assert spec.limit_passes(gate, block_iref.figure(v, gate)) is passes, (gate, value)


def test_settle_gate_takes_the_slowest_and_a_dead_reference_fails():
    assert (spec.limits()["iref_settle_time"]["value"], spec.limits()["iref_settle_time"]["kind"]) == (20e-6, "max")
    v = iview()
    v["corners"]["tt"]["startup"].append({"settle": 20.01e-6})
    assert block_iref.figure(v, "iref_settle_time") == pytest.approx(20.01e-6)
    assert not spec.limit_passes("iref_settle_time", 20.01e-6) and spec.limit_passes("iref_settle_time", 19.99e-6)
    v["corners"]["tt"]["startup"].append({"settle": float("inf")})
    assert not spec.limit_passes("iref_settle_time", block_iref.figure(v, "iref_settle_time"))


def test_reference_faults_are_caught_through_the_same_checker():
    v = check.fault_verdicts(measured())
    assert v["iref_startup_removed"]["caught"] and v["iref_bit2_stuck"]["caught"] and v["iref_r_half"]["caught"]
    # a start-up fault that still settles in time, a stuck bit that stays monotonic: not caught
    v = check.fault_verdicts(measured(iref_startup_removed=iview(settle=19e-6), iref_bit2_stuck=iview(step_min=1.5)))
    assert not v["iref_startup_removed"]["caught"] and not v["iref_bit2_stuck"]["caught"]
    # the half resistor caught by the VCO's range alone (the core current still within 8 uA) ...
    v = check.fault_verdicts(measured(iref_r_half={"iref": iview(core=5e-6), "vco": vview(flo=55.0, fhi=480.0)}))
    assert v["iref_r_half"]["caught"]
    # ... and not when neither its range nor the core current breaks
    v = check.fault_verdicts(measured(iref_r_half={"iref": iview(core=5e-6), "vco": vview(flo=45.0, fhi=480.0)}))
    assert not v["iref_r_half"]["caught"]
