"""The brief's inventory (spec/brief.csv): every line in the brief's own words, every bullet and
deliverable of the milestones and the CI paragraph mapped to a line, each 'built when' term flipped
by a synthetic case (an item present, an item absent), the lines not built in the one unmet list,
and the release rule (a row may stand only with its analysis and three recorded attempts)."""
import copy
import json
import os
import re

import pytest

import check
import confirm
import inventory
import spec
from test_gates import good_signoff, iview, ledger_for, measured, vview, view

KINDS = {"row", "block", "bench", "view", "layout", "fault", "flow"}


def section(brief, start, end):
    return brief.split(start, 1)[1].split(end, 1)[0]


def bullet_lines(text):
    return [x[2:].rstrip(";.").strip() for x in text.splitlines() if x.startswith("- ")]


def sentences(paragraph):
    return [s.strip() for s in re.split(r"(?<=[.;])\s+", paragraph.strip()) if s.strip()]


def phrases():
    return [x["phrase"] for x in inventory.lines()]


# ---- the lines in the brief's words ----

def test_every_line_is_the_brief_verbatim(brief):
    for x in inventory.lines():
        assert x["phrase"] and x["phrase"] in brief, x["item"]
        assert x["kind"] in KINDS, x["item"]
        assert x["built_when"].split() and x["builds"].strip(), x["item"]
        for t in x["built_when"].split():
            kind, _, arg = t.partition(":")
            assert kind in inventory.TERMS and arg, (x["item"], t)
            if kind == "check":
                assert arg in inventory.CHECKS, (x["item"], t)


def test_every_bullet_of_the_milestones_maps_to_a_line(brief):
    """Milestone 1 (the relations, the benches, the binding and stretch rows), Milestone 2 (its
    bullets and the planted faults): each bullet holds at least one line's phrase."""
    parts = [section(brief, "Milestone 1:", "Milestone 2:"), section(brief, "Milestone 2:", "Milestone 3:")]
    items = [b for p in parts for b in bullet_lines(p)]
    assert len(items) == 24                    # 3 relations, 4 benches, 6 binding, 4 stretch, 3 + 4 of M2
    # and every sentence around the bullets (the milestone's own words, the corners and Monte Carlo, the
    # confirmation of the table), but the lines that only introduce a list
    prose = [s for p in parts for x in p.splitlines() if x.strip() and not x.startswith("- ")
             for s in sentences(x) if not s.rstrip().endswith(":")]
    assert len(prose) >= 3
    for b in items + prose:
        assert any(p in b for p in phrases()), f"brief words not in spec/brief.csv: {b}"


@pytest.mark.parametrize("start,end", [("Milestone 3:", "Phase 2"), ("Phase 2 closes", "Keep test inputs"),
                                       ("CI must run this check", "Out of scope"), ("The tile adds", "Milestone 1")])
def test_every_sentence_of_the_paragraphs_maps_to_a_line(brief, start, end):
    """Milestone 3, Phase 2, the CI paragraph and the tile's sentence: every sentence holds at least
    one line's phrase."""
    text = start + section(brief, start, end)
    for s in sentences(text):
        if s.startswith("CI must run this check on every landing:"):
            s = s.split(":", 1)[1]
        assert any(p in s for p in phrases()), f"brief sentence not in spec/brief.csv: {s}"


# every deliverable the brief lists, each inside some line's phrase (the words are the brief's)
DELIVERABLES = ["a trim scan register", "a divide-by-N counter", "an analog test mux", "sg13g2_io pads",
                "XSPICE digital models", "Verilator via d_cosim", "Icarus", "the pads and mux",
                "a trim sweep co-simulated with the scan register", "a symbol", "LEF",
                "a Verilog-A model of PD and VCO compiled with OpenVAF", "a datasheet", "a bench measurement plan",
                "a loop filter and divider", "a lock and capture-range bench", "an XOR-gate phase detector",
                "the core laid out whole", "common-centroid switching quads with dummies",
                "a guard ring around the VCO capacitor", "C_timing halved", "one upper-quad device at half width",
                "PD outputs shorted in layout", "a cut spacing", "a key device mis-sized",
                "a net shorted or opened in the layout", "a transistor-level write-and-read pattern test",
                "SDC, derates", "Liberty entry type", "tile area", "period jitter", "reference line sensitivity",
                "frequency drift"]


@pytest.mark.parametrize("d", DELIVERABLES)
def test_every_listed_deliverable_has_a_line(brief, d):
    assert d in brief
    assert any(d in p for p in phrases()), d


# ---- the terms: each flips between an item present and absent ----

def base():
    """A synthetic measurement of the three blocks with every run present and signed off."""
    m = measured()
    for b in m:
        m[b]["signoff"]["pex"] = {"devices": 10, "resistors": 1, "capacitors": 1}
        m[b]["runs"] = {x["bench"]: {"expected": ["a", "b"], "present": ["a", "b"]} for x in spec.benches(b)}
    return m


def holds(m, t):
    return inventory.term(m, t)[0]


def test_row_term():
    m = base()
    assert holds(m, "row:pd_offset")
    del m["gilbert_pd"]["pex"]["offset_mc"]
    assert not holds(m, "row:pd_offset")
    assert not holds(m, "row:no_such_row")


def test_row_term_counts_a_failing_row_as_built():
    m = base()
    m["gilbert_pd"]["pex"]["offset_mc"]["tt"]["worst"] = 30.0     # measured, far over its limit
    assert holds(m, "row:pd_offset")
    assert "pd_offset" in check.unmet_items(m)                   # the row gate lists it instead


@pytest.mark.parametrize("spoil", ["drc", "lvs", "pex", "absent"])
def test_block_term(spoil):
    m = base()
    assert holds(m, "block:vco")
    so = m["vco"]["signoff"]
    if spoil == "drc":
        so["drc"] = {"violations": 1}
    elif spoil == "lvs":
        so["lvs"] = {"match": False, "lvsdb": "x"}
    elif spoil == "pex":
        del so["pex"]
    else:
        del m["vco"]
    assert not holds(m, "block:vco")
    assert not holds(base(), "block:tile")


def test_bench_term():
    m = base()
    assert holds(m, "bench:vco_sweep")
    m["vco"]["runs"]["vco_sweep"]["present"] = ["a"]
    assert not holds(m, "bench:vco_sweep")
    m["vco"]["runs"]["vco_sweep"] = {"expected": [], "present": []}
    assert not holds(m, "bench:vco_sweep")
    assert not holds(base(), "bench:lock_capture")


def test_bench_runs_are_read_from_the_run_folder(tmp_path):
    runs = inventory.runs_present(str(tmp_path), "ci", "vco")
    assert runs["vco_sweep"]["expected"] and not runs["vco_sweep"]["present"]
    name = runs["vco_sweep"]["expected"][0]
    (tmp_path / name).mkdir(parents=True)
    (tmp_path / name / "results.txt").write_text("# no results\n")
    assert not inventory.runs_present(str(tmp_path), "ci", "vco")["vco_sweep"]["present"]
    (tmp_path / name / "results.txt").write_text("RESULT run=sweep f=1\n")
    assert inventory.runs_present(str(tmp_path), "ci", "vco")["vco_sweep"]["present"] == [name]


def test_fault_term():
    m = base()
    assert holds(m, "fault:c_timing_half")
    del m["vco"]["fault_c_timing_half"]
    assert not holds(m, "fault:c_timing_half")
    assert not holds(base(), "fault:no_such_fault")


def test_rule_term():
    m = base()
    assert holds(m, "rule:guard_ring:vco")
    m["vco"]["signoff"]["rules"]["guard_ring"] = {"pass": False}
    assert not holds(m, "rule:guard_ring:vco")
    assert not holds(base(), "rule:guard_ring:iref")


def test_view_term(monkeypatch):
    assert not holds(base(), "view:lef")
    monkeypatch.setitem(inventory.VIEWS, "lef", lambda meas: (True, ""))
    assert holds(base(), "view:lef")
    monkeypatch.setitem(inventory.VIEWS, "lef", lambda meas: (False, "lef check failed"))
    assert not holds(base(), "view:lef")


def test_file_term():
    assert holds({}, "file:flow/sim.tcl")
    assert not holds({}, "file:flow/no_such_step.tcl")


def test_unknown_terms_stop():
    with pytest.raises(ValueError):
        inventory.term({}, "gate:x")
    with pytest.raises(ValueError):
        inventory.term({}, "check:no_such_check")


# ---- the checks: each flips ----

def cell_dir(tmp_path, devices):
    d = tmp_path / "cells" / "x"
    d.mkdir(parents=True)
    (d / "x.spice").write_text(".subckt x a b\n" + "".join(f"XM{i} a b a b {m} w=1u l=1u\n" for i, m in enumerate(devices))
                               + ".ends x\n")
    return tmp_path


def test_hv_devices_only(tmp_path, monkeypatch):
    assert inventory.hv_devices_only({})[0]
    monkeypatch.setattr(spec, "ROOT", str(cell_dir(tmp_path, ["sg13_hv_nmos", "sg13_lv_nmos"])))
    ok, why = inventory.hv_devices_only({})
    assert not ok and "sg13_lv_nmos" in why


def with_benches(monkeypatch, change):
    rows = [dict(b) for b in spec.benches()]
    change(rows)
    monkeypatch.setattr(spec, "benches", lambda block=None: [b for b in rows if block is None or b["block"] == block])


def test_mc_every_bench(monkeypatch):
    ok, why = inventory.mc_every_bench({})
    assert not ok and "vco_startup" in why and "iref_codes" not in why

    def all_mc(rows):
        for b in list(rows):
            rows.append(dict(b, tag=b["tag"] + "mcx", mc="1", sch="mc"))
    with_benches(monkeypatch, all_mc)
    assert inventory.mc_every_bench({})[0]


def test_ci_every_bench(monkeypatch):
    assert inventory.ci_every_bench({})[0]

    def full_only(rows):
        for b in rows:
            if b["bench"] == "vco_sweep":
                b["sch"], b["pex"], b["fault"] = "full:all", "", ""
    with_benches(monkeypatch, full_only)
    ok, why = inventory.ci_every_bench({})
    assert not ok and "vco_sweep" in why


def test_rows_three_corners(monkeypatch):
    assert inventory.rows_three_corners({})[0]

    def tt_only(rows):
        for b in rows:
            if b["bench"] == "vco_tuning":
                b["sch"] = "tt" if b["sch"] == "all" else b["sch"]
    with_benches(monkeypatch, tt_only)
    ok, why = inventory.rows_three_corners({})
    assert not ok and "vco_f_low sch" in why


def test_ci_mc_rows(monkeypatch):
    assert inventory.ci_mc_rows({})[0]

    def no_mc(rows):
        for b in rows:
            if b["bench"] == "pd_offset_mc" and b["mc"] == "1":
                b["sch"] = "full:mcs"
    with_benches(monkeypatch, no_mc)
    assert not inventory.ci_mc_rows({})[0]


def with_rows(monkeypatch, **change):
    rows = [spec.Row(**{**r.__dict__, **change.get(r.id, {})}) for r in spec.rows()]
    monkeypatch.setattr(spec, "rows", lambda: rows)


def test_limits_unrevised(monkeypatch):
    assert inventory.limits_unrevised({})[0]
    with_rows(monkeypatch, pd_offset={"limit": 6.0})
    assert not inventory.limits_unrevised({})[0]


def test_stretch_ungated(monkeypatch):
    assert inventory.stretch_ungated({})[0]
    with_rows(monkeypatch, vco_jitter={"limit": 1.0})
    assert not inventory.stretch_ungated({})[0]


def test_brief_rows_in_spec(monkeypatch):
    assert inventory.brief_rows_in_spec({})[0]
    with_rows(monkeypatch, tile_area={"brief_phrase": "die area"})
    ok, why = inventory.brief_rows_in_spec({})
    assert not ok and "tile area" in why


@pytest.mark.parametrize("name,key,bad", [("drc_every_block", "drc", {"violations": 2}),
                                          ("lvs_every_block", "lvs", {"match": False, "lvsdb": "x"})])
def test_signoff_every_block(name, key, bad):
    m = base()
    assert inventory.CHECKS[name](m)[0]
    m["iref"]["signoff"][key] = bad
    assert not inventory.CHECKS[name](m)[0]


def test_pex_every_block():
    m = base()
    assert inventory.pex_every_block(m)[0]
    del m["vco"]["pex"]["corners"]["tt"]["tuning"]
    for c in m["vco"]["pex"]["corners"].values():
        c.pop("tuning", None)
    assert not inventory.pex_every_block(m)[0]


def test_rows_on_core(monkeypatch):
    ok, why = inventory.rows_on_core({})
    assert not ok and "pd_offset" in why
    blocks = spec.blocks()
    monkeypatch.setattr(spec, "blocks", lambda: {k: v for k, v in blocks.items() if k != "core"})
    ok, why = inventory.rows_on_core({})
    assert not ok and "no core block" in why
    monkeypatch.setattr(spec, "blocks", lambda: blocks)
    monkeypatch.setattr(spec, "row_block", lambda r: "core")
    assert inventory.rows_on_core({})[0]


def test_hand_and_confirmation_checks(monkeypatch):
    tab = {"pd_offset": {"hand": 1.0, "confirmed": True}}
    monkeypatch.setattr(confirm, "table", lambda meas: tab)
    assert inventory.hand_every_binding_row({})[0] and inventory.table_confirmed({})[0]
    tab["pd_offset"] = {"hand": None, "confirmed": False}
    assert not inventory.hand_every_binding_row({})[0] and not inventory.table_confirmed({})[0]


def test_nokit_and_test_folders(tmp_path, monkeypatch):
    assert inventory.nokit_test({})[0] and inventory.test_folders({})[0]
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    monkeypatch.setattr(spec, "ROOT", str(tmp_path))
    assert not inventory.nokit_test({})[0] and not inventory.test_folders({})[0]
    (tmp_path / "tests" / "test_kit.py").write_text('assert "nokit: nokit" in out\n')
    (tmp_path / "tests" / "cases" / "a.csv").write_text("x\n")
    assert inventory.nokit_test({})[0] and inventory.test_folders({})[0]


def test_every_check_has_its_flip_case():
    here = open(__file__).read()
    for name in inventory.CHECKS:
        assert name in here, name


# ---- the unmet list and the ledger ----

def test_a_line_not_built_stands_in_the_unmet_list_with_what_builds_it():
    m = base()
    items = check.unmet_items(m)
    assert "build:lef" in items and "Milestone 3" in items["build:lef"]
    assert "build:phase_detector" not in items
    m["gilbert_pd"]["signoff"]["drc"] = {"violations": 4}
    assert "build:phase_detector" in check.unmet_items(m)


def test_building_an_item_fails_until_its_line_leaves_the_ledger(monkeypatch):
    m = base()
    led = ledger_for(m)
    assert check.ledger_problems(m, led) == []
    monkeypatch.setitem(inventory.VIEWS, "lef", lambda meas: (True, ""))
    assert any(p.startswith("build:lef is met now") for p in check.ledger_problems(m, led))


def test_a_built_item_that_breaks_fails():
    m = base()
    led = ledger_for(m)
    m["vco"]["signoff"]["lvs"] = {"match": False, "lvsdb": "x"}
    assert any(p.startswith("build:vco is unmet but not in") for p in check.ledger_problems(m, led))


def test_a_stretch_row_not_measured_is_not_built():
    m = base()
    assert "build:vco_jitter" in check.unmet_items(m)
    assert "vco_jitter" not in check.unmet_items(m)          # stretch: never a row item


def test_lines_of_blocks_not_run_are_out_of_scope():
    m = base()
    only_vco = {"vco": m["vco"]}
    items = check.unmet_items(only_vco)
    assert "build:lef" not in items and "build:scan_register" not in items      # core and tile lines wait
    # the vco's own lines are judged: the synthetic vco view has no drift or jitter measured
    assert {i for i in items if i.startswith("build:")} == {"build:vco_drift", "build:vco_jitter"}
    assert "build:lef" in check.unmet_items(m)


def test_the_printed_list_names_the_not_built_group(tmp_path, monkeypatch):
    m = base()
    led = ledger_for(m)
    monkeypatch.setattr(spec, "ledger", lambda: led)
    text, items, problems = check.report_text(m)
    assert "not built (inventory spec/brief.csv:" in text and "build:lef" in text and not problems


# ---- release ----

def row_ledger(n_attempts, analysis="the hand law bounds it at x", trial="trials/t{k}"):
    att = " | ".join(f"attempt {k} ({trial.format(k=k)}): best {3.5 + k} deg" for k in range(n_attempts))
    return {"item": "pd_offset", "brief_value": "3", "limit": "3", "shift": "", "why": "w", "closes": "c",
            "analysis": analysis, "attempts": att}


@pytest.fixture
def trials(tmp_path, monkeypatch):
    """Three trials t0..t2 as the repository would hold them (issue 28: an attempt counts only when
    what it tried can be remade from trials/<name>/)."""
    root = tmp_path / "trials"
    for k in range(3):
        for f in check.TRIAL_FILES:
            (root / f"t{k}").mkdir(parents=True, exist_ok=True)
            (root / f"t{k}" / f).write_text("x\n")
    monkeypatch.setattr(check, "TRIALS", str(root))
    return root


def test_a_row_may_stand_at_release_only_with_analysis_and_three_attempts(trials):
    assert check.may_stand_at_release("pd_offset", row_ledger(3))
    assert not check.may_stand_at_release("pd_offset", row_ledger(2))
    assert not check.may_stand_at_release("pd_offset", row_ledger(3, analysis=""))
    assert not check.may_stand_at_release("fault:quad_half", row_ledger(3))
    assert not check.may_stand_at_release("build:lef", row_ledger(3))
    assert not check.may_stand_at_release("vco_jitter", row_ledger(3))      # a stretch row is no row to release
    assert [a[1] for a in check.attempts(row_ledger(3))] == [3.5, 4.5, 5.5]


def test_an_attempt_counts_only_when_its_trial_is_in_the_repository(trials, tmp_path, monkeypatch):
    """Issue 28: an attempt that names a branch or commit the repository does not hold, or a trial
    folder that is missing or incomplete, does not count toward the release rule, and the ledger
    differs from the repository (CI fails) unless the attempt says it cannot be remade."""
    assert check.may_stand_at_release("pd_offset", row_ledger(3))
    gone = row_ledger(3, trial="branch pd-redesign, commit 58beb74 {k}")
    assert [a[2] for a in check.attempts(gone)] == [None, None, None]
    assert not check.may_stand_at_release("pd_offset", gone)
    (trials / "t2" / "change.patch").unlink()
    assert not check.may_stand_at_release("pd_offset", row_ledger(3))
    assert len(check.remade_attempts(row_ledger(3))) == 2
    m = base()
    m["gilbert_pd"]["sch"]["offset_mc"]["tt"]["worst"] = 3.5
    monkeypatch.setattr(check, "fault_verdicts", lambda meas: {})
    monkeypatch.setattr(inventory, "not_built", lambda meas: {})
    probs = check.ledger_problems(m, {"pd_offset": gone})
    assert len(probs) == 3 and all("names no trial under trials/" in p for p in probs), probs
    probs = check.ledger_problems(m, {"pd_offset": row_ledger(3)})
    assert len(probs) == 1 and "names trials/t2, which is not in the repository" in probs[0], probs
    said = row_ledger(1, trial="a branch lost; cannot be remade, its figures were not checked")
    assert check.ledger_problems(m, {"pd_offset": said}) == []
    assert not check.may_stand_at_release("pd_offset", said)


def test_the_ledger_attempts_name_trials_the_repository_holds():
    """The committed ledger: every attempt names a trial of trials/ that holds its files, or says it
    cannot be remade."""
    for item, row in spec.ledger().items():
        for what, _, trial in check.attempts(row):
            assert (trial and check.trial_exists(trial)) or (trial is None and check.NOT_REMADE in what), (item, what)


def test_release_check_blocks_on_everything_but_standing_rows(trials, tmp_path, monkeypatch):
    m = base()
    m["gilbert_pd"]["sch"]["offset_mc"]["tt"]["worst"] = 3.5
    for line in inventory.lines():                       # everything built: only the row is unmet
        monkeypatch.setitem(inventory.VIEWS, line["item"], lambda meas: (True, ""))
    monkeypatch.setattr(inventory, "not_built", lambda meas: {})
    monkeypatch.setattr(check, "fault_verdicts", lambda meas: {})
    (tmp_path / "measurements.json").write_text(json.dumps(m))
    monkeypatch.setattr(spec, "released", lambda: True)
    monkeypatch.setattr(spec, "ledger", lambda: {"pd_offset": row_ledger(3)})
    assert check.unmet_items(m).keys() == {"pd_offset"}
    assert check.main(str(tmp_path)) == 0
    assert "out of reach: best figure of 3 attempts 3.5 deg" in (tmp_path / "unmet.txt").read_text()
    monkeypatch.setattr(spec, "ledger", lambda: {"pd_offset": row_ledger(2)})
    assert check.main(str(tmp_path)) == 1
    monkeypatch.setattr(inventory, "not_built", lambda meas: {"build:lef": "x"})
    monkeypatch.setattr(spec, "ledger", lambda: {"pd_offset": row_ledger(3), "build:lef": {"item": "build:lef"}})
    assert check.main(str(tmp_path)) == 1
