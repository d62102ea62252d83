"""Every gate of spec/limits.csv and spec/layout_rules.csv pinned (issue 13, item 8): its value,
unit and sense held against one literal table here, and a case just past its limit on the failing
side (and just inside on the passing side) put through the code that judges it in the flow.

Why both: the tests on the measurements judge with whatever value the csv holds, so an edit to the
csv alone (the VCO's start-up limit raised from 5 to 50 periods) moved every check with it and
passed. The table below is the project's intent written twice; an edit to the csv alone, a gate
added without a pin or a pin left for a removed gate fails here. The probe points of the just-past
cases come from the table, the verdict from the flow's code reading the csv, so a changed value or
a flipped sense fails those too.

Where each gate is judged (what the just-past cases go through):
  spec/limits.csv       spec.limit_passes (tests on make's measurements, and check.gate for the
                        planted faults that name a gate), on the figure the block's code takes:
                        block_iref.figure (worst over corners), block_gilbert_pd.cos_figure,
                        block_gilbert_pd.db_below (the modulator's lines in dB), block_vco.startup
                        (periods to full swing), the A_n ratio of square_harmonic;
  spec/layout_rules.csv flow/guard_ring.py (min distance, max contact reach) and flow/centroid.py
                        (max centroid spread) run as make runs them on GDS built here; the
                        extracted balance (max mismatch) by tests/test_centroid.py's own check on
                        an extracted netlist written here.
"""
import csv
import json
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

import block_gilbert_pd as pd
import block_iref
import block_vco as vco
import centroid
import check
import guard_ring
import layout_rule
import spec
import test_centroid as tc
from conftest import ROOT, kit_env

# ---- the table: name -> (value, unit, sense) as the project intends them ----------------------

PINS = {
    # spec/limits.csv (sense: column kind)
    "vco_supply_200k": (1e-6, "A", "max"),
    "vco_startup_periods": (5.0, "periods", "max"),
    "vco_period_repeat": (0.1, "%", "max"),
    "vco_hand_ratio_min": (0.8, "1", "min"),
    "vco_hand_ratio_max": (1.6, "1", "max"),
    "vco_lin_grid_cover": (2.0, "%", "max"),
    "iref_own_current": (1e-6, "A", "max"),
    "iref_hand_ratio_min": (0.9, "1", "min"),
    "iref_hand_ratio_max": (1.25, "1", "max"),
    "iref_step_min": (1.0, "%", "min"),
    "iref_step_max": (12.0, "%", "max"),
    "iref_settle_time": (20e-6, "s", "max"),
    "iref_law_error": (5.0, "%", "max"),
    "mod_feedthrough_goal": (27.0, "dB", "min"),
    "mod_balanced_line": (60.0, "dB", "min"),
    "mod_harmonic_error": (2.0, "%", "max"),
    "pd_cos_ratio_min": (0.97, "1", "min"),
    "pd_cos_ratio_max": (1.02, "1", "max"),
    "pd_cos_residual": (2.0, "%", "max"),
    "vco_wells_hand_min": (0.5, "1", "min"),
    "vco_wells_hand_max": (2.0, "1", "max"),
    "core_vs_cells": (10.0, "%", "max"),
    "ci_steps_cpu": (6600.0, "s", "max"),
    # spec/layout_rules.csv (no kind column: the sense is how its script judges, pinned below)
    "guard_ring_min_distance": (1.6, "um", "min"),
    "guard_ring_cont_reach": (1.0, "um", "max"),
    "centroid_max_offset": (0.2, "um", "max"),
    "pex_cap_mismatch_out": (2.0, "%", "max"),
    "pex_cap_mismatch_x": (1.0, "%", "max"),
    "finger_width_tol": (0.005, "um", "max"),
}
# the block each spec/limits.csv gate belongs to (spec.limits(block) is how the tests read them)
BLOCKS = {
    "vco": {"vco_supply_200k", "vco_startup_periods", "vco_period_repeat", "vco_hand_ratio_min",
            "vco_hand_ratio_max", "vco_lin_grid_cover", "vco_wells_hand_min", "vco_wells_hand_max"},
    "iref": {"iref_own_current", "iref_hand_ratio_min", "iref_hand_ratio_max", "iref_step_min",
             "iref_step_max", "iref_settle_time", "iref_law_error"},
    "gilbert_pd": {"mod_feedthrough_goal", "mod_balanced_line", "mod_harmonic_error",
                   "pd_cos_ratio_min", "pd_cos_ratio_max", "pd_cos_residual"},
    "core": {"core_vs_cells", "ci_steps_cpu"},
}
REL = 1e-3          # "just past": this far from the limit, relative


def csv_rows(name):
    with open(os.path.join(spec.SPEC, name + ".csv"), newline="") as f:
        return list(csv.DictReader(f))


def layout_rules_path():
    """spec/layout_rules.csv where the flow reads it (follows spec.SPEC, for the edited copies)."""
    return os.path.join(spec.SPEC, os.path.basename(layout_rule.RULES))


def limit_gates():
    return [n for n in PINS if n in set().union(*BLOCKS.values())]


def rule_gates():
    return [n for n in PINS if n not in set().union(*BLOCKS.values())]


def pinned(name):
    """(value, unit, sense) of a gate as the flow reads it: spec.limits() for spec/limits.csv; for
    spec/layout_rules.csv the reader of the script that judges it (layout_rule.limits, which also
    holds the unit) with the sense that script judges by."""
    lims = spec.limits()
    if name in lims:
        r = lims[name]
        return (r["value"], r["unit"], r["kind"])
    path = layout_rules_path()
    rows = {r["name"]: r for r in csv_rows("layout_rules")}
    if name not in rows:
        return None
    unit = rows[name]["unit"].strip()
    value = layout_rule.limits(path, (name,), unit)[name]
    if name.startswith("guard_ring_"):
        value = guard_ring.rules(path)[name]
    elif name == "centroid_max_offset":
        value = centroid.rules(path)[name]
    return (value, unit, RULE_SENSE.get(name))


# the sense of each layout rule, as its script judges (each pinned on both sides below):
# guard_ring.py: distance_ok = d >= limit; contacts_reach = ring - contacts.sized(limit) empty;
# centroid.py: pass = spread <= limit; test_centroid.py: mismatch(a, b) <= limit
RULE_SENSE = {"guard_ring_min_distance": "min", "guard_ring_cont_reach": "max",
              "centroid_max_offset": "max", "pex_cap_mismatch_out": "max", "pex_cap_mismatch_x": "max",
              "finger_width_tol": "max"}


# ---- 1. the names, values, units and senses ----------------------------------------------------

def test_every_gate_has_a_pin_and_every_pin_a_gate():
    lim = [r["name"] for r in csv_rows("limits")]
    rules = [r["name"] for r in csv_rows("layout_rules")]
    # a name twice would let the later row override the earlier one unseen (both readers take a dict)
    assert len(lim) == len(set(lim)) and len(rules) == len(set(rules)), (lim, rules)
    assert not set(lim) & set(rules)
    assert set(lim) | set(rules) == set(PINS), (
        f"not pinned here: {sorted((set(lim) | set(rules)) - set(PINS))}; "
        f"pinned but gone from spec/: {sorted(set(PINS) - set(lim) - set(rules))}")
    assert set(lim) == set(limit_gates()) and set(rules) == set(rule_gates()) == set(RULE_SENSE)


@pytest.mark.parametrize("name", list(PINS))
def test_gate_value_unit_and_sense_pinned(name):
    got = pinned(name)
    assert got is not None, f"{name} is not in spec/"
    assert got == PINS[name], f"{name}: spec/ holds {got}, the project's pin is {PINS[name]}"
    if name in limit_gates():
        block = next(b for b, names in BLOCKS.items() if name in names)
        assert spec.limits()[name]["block"] == block, (name, spec.limits()[name]["block"], block)


@pytest.mark.parametrize("block", list(BLOCKS))
def test_each_block_holds_its_pinned_gates(block):
    assert set(spec.limits(block)) == BLOCKS[block]


# ---- 2. spec/limits.csv: just past fails, just inside passes, through the flow's judging -------

def probes(name):
    """(inside, past) of a gate from the table: REL inside and REL past its value."""
    v, _, sense = PINS[name]
    lo, hi = v * (1 - REL), v * (1 + REL)
    return (hi, lo) if sense == "min" else (lo, hi)


GOOD_CODES = {"step_min": 3.8, "step_max": 8.6, "own_max": 0.5e-6, "ratio_min": 1.07, "ratio_max": 1.11,
              "law_err_max": 2.0}
IREF_KEYS = {"iref_step_min": "step_min", "iref_step_max": "step_max", "iref_own_current": "own_max",
             "iref_hand_ratio_min": "ratio_min", "iref_hand_ratio_max": "ratio_max",
             "iref_law_error": "law_err_max"}


def iref_judge(name, x):
    """The reference's gates: one corner (ff_bcs) measures x, the others a good value; the flow's
    figure (worst over corners) must read x, and limit_passes judges it."""
    v = {"corners": {c: {"codes": dict(GOOD_CODES), "startup": [{"settle": 8e-6}]}
                     for c in ("tt", "ss_wcs", "ff_bcs")}}
    if name == "iref_settle_time":
        v["corners"]["ff_bcs"]["startup"].append({"settle": x})
    else:
        v["corners"]["ff_bcs"]["codes"][IREF_KEYS[name]] = x
    fig = block_iref.figure(v, name)
    assert fig == pytest.approx(x, rel=1e-12), (name, fig, x)
    return [spec.limit_passes(name, fig)]


def cos_judge(name, x):
    """The cos-law gates through cos_figure (worst over drives and corners): one entry at x."""
    good = {"ratio": 1.0, "residual": 0.5}
    bad = dict(good, **({"residual": x} if name == "pd_cos_residual" else {"ratio": x}))
    view = {"cos_law": {"sinesq": {"tt": dict(good), "ss_wcs": bad}, "sine": {"tt": dict(good)}}}
    fig = pd.cos_figure(view, name)
    assert fig == pytest.approx(x, rel=1e-12)
    return [spec.limit_passes(name, fig)]


def db_judge(name, x):
    """The modulator's lines in dB below the first sideband (block_gilbert_pd.db_below): a line x dB
    down; the feedthrough goal takes the worst (least) over the samples, as make's Monte Carlo."""
    sb1 = 3.7e-3
    line = sb1 * 10 ** (-x / 20)
    db = pd.db_below(sb1, line)
    assert db == pytest.approx(x, rel=1e-9)
    if name == "mod_feedthrough_goal":
        worst = min([db, pd.db_below(sb1, sb1 * 1e-2)])          # a good sample at 40 dB beside it
        return [spec.limit_passes(name, worst)]
    return [spec.limit_passes(name, db)]


def harmonic_judge(name, x):
    """The 3rd/1st and 5th/1st sideband ratios x % off A_n/A_1 (square_harmonic) in either
    direction, as test_sidebands_against_hand_analysis forms the figure."""
    out = []
    for n in (3, 5):
        a = abs(pd.square_harmonic(n) / pd.square_harmonic(1))
        for sgn in (1, -1):
            s = a * (1 + sgn * x / 100)
            out.append(spec.limit_passes(name, 100 * abs(s / a - 1)))
    return out


def grid_judge(name, x):
    """The linearity grid's end points x % off 50 and 200 kHz (either side), as the VCO's test forms it."""
    out = []
    for want in (vco.F_LOW, vco.F_HIGH):
        for sgn in (1, -1):
            f = want * (1 + sgn * x / 100)
            out.append(spec.limit_passes(name, abs(f / want - 1) * 100))
    return out


@pytest.fixture(scope="module")
def startup_wave(tmp_path_factory):
    """A 100 kHz differential sine whose amplitude grows from 5 % at 30 us to full at 80 us, and the
    end of its last half period short of 90 % of full swing (block_vco.startup with the ramp at 0)."""
    path = tmp_path_factory.mktemp("startup") / "w"
    t = np.linspace(0, 200e-6, 200001)
    amp = np.clip((t - 30e-6) / 50e-6, 0.05, 1.0)
    np.savetxt(path, np.column_stack([t, amp * np.sin(2 * np.pi * 1e5 * t)]))
    r0 = vco.startup(str(path), 0.0)
    assert r0 is not None and r0["period"] == pytest.approx(1e-5, rel=1e-3) and 60e-6 < r0["t_full"] < 80e-6
    return str(path), r0


def startup_judge(wave, x):
    """The start-up count of block_vco.startup: the ramp put x periods before the wave reaches
    full swing, so the count is x; limit_passes judges it as the VCO's test does."""
    path, r0 = wave
    r = vco.startup(path, r0["t_full"] - x * r0["period"])
    assert r["periods"] == pytest.approx(x, rel=1e-9)
    return [spec.limit_passes("vco_startup_periods", r["periods"])]


def wells_judge(name, x):
    """The wells' shift over its hand estimate through block_vco.wells_ratio (least and largest over
    the points of a view): one point at the ratio x, another at a good 1.0."""
    pick = min if name.endswith("_min") else max
    view = {"wells": {"tt": [{"shift_pct": -4.0, "hand_pct": -4.0}],
                      "ss_wcs": [{"shift_pct": -4.0 * x, "hand_pct": -4.0}]}}
    fig = vco.wells_ratio(view, pick)
    assert fig == pytest.approx(x, rel=1e-12)
    return [spec.limit_passes(name, fig)]


def cost_judge(name, x, tmp=None):
    """The short form's cost through flow/ci_cost.py as tests/test_ci_cost.py reads it: a times file
    whose steps sum to x seconds (one step re-run: only its newest line counts)."""
    import tempfile
    import ci_cost
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "times.csv")
        with open(p, "w") as f:
            f.write(f"sim sch a tt nom,{x / 2:.9g},ok\nsim sch a tt nom,{x / 4:.9g},ok\n"
                    f"lvs core,{x / 4:.9g},ok\nsim pex b tt nom,{x / 2:.9g},ok\n")
        got = ci_cost.total(p)
    assert got == pytest.approx(x, rel=1e-9)
    return [spec.limit_passes(name, got)]


def core_judge(name, x):
    """The core's figures against the cells' through block_core.worst_shift: the core's f at IHI x %
    off the chain's, up and down, every other figure equal."""
    import block_core
    out = []
    for sgn in (1, -1):
        cell = {"f_lo": 40e3, "f_hi": 200e3, "i_lo": 13e-9, "i_hi": 91e-9}
        meas = {"core": {"pex": {"corners": {"tt": {"check": {
                    "lo": {"f": 40e3, "i_ctl": 13e-9, "i_core": 3e-6},
                    "hi": {"f": 200e3 * (1 + sgn * x / 100), "i_ctl": 91e-9, "i_core": 3e-6}}}}}},
                "vco": {"pex": {"corners": {"tt": {"tuning_untrimmed": cell}}}},
                "iref": {"pex": {"corners": {"tt": {"core": {str(block_iref.code_nom()): {"total": 3e-6}}}}}}}
        fig = block_core.worst_shift(meas, "pex")
        assert fig == pytest.approx(x, rel=1e-9)
        out.append(spec.limit_passes(name, fig))
    return out


JUDGES = {
    # figures measured straight (no figure function in between): the gate itself
    "vco_supply_200k": None, "vco_period_repeat": None, "vco_hand_ratio_min": None, "vco_hand_ratio_max": None,
    "vco_startup_periods": "startup", "vco_lin_grid_cover": grid_judge,
    **{g: iref_judge for g in IREF_KEYS}, "iref_settle_time": iref_judge,
    "mod_feedthrough_goal": db_judge, "mod_balanced_line": db_judge, "mod_harmonic_error": harmonic_judge,
    "pd_cos_ratio_min": cos_judge, "pd_cos_ratio_max": cos_judge, "pd_cos_residual": cos_judge,
    "vco_wells_hand_min": wells_judge, "vco_wells_hand_max": wells_judge, "core_vs_cells": core_judge,
    "ci_steps_cpu": cost_judge,
}


def judge(name, x, wave):
    j = JUDGES[name]
    if j is None:
        return [spec.limit_passes(name, x)]
    if j == "startup":
        return startup_judge(wave, x)
    return j(name, x)


def test_every_limit_gate_has_a_judge():
    assert set(JUDGES) == set(limit_gates())


@pytest.mark.parametrize("name", [n for n in PINS if n in JUDGES])
def test_limit_gate_just_past_fails_and_just_inside_passes(name, startup_wave):
    inside, past = probes(name)
    assert all(judge(name, inside, startup_wave)), (name, inside)
    got = judge(name, past, startup_wave)
    assert got and not any(got), (name, past, got)
    # the limit itself passes (min: >=, max: <=), and nothing at all (not measured) never does
    assert spec.limit_passes(name, PINS[name][0]) and not spec.limit_passes(name, None)


@pytest.mark.parametrize("name", [n for n in PINS if n in JUDGES])
def test_a_fault_check_naming_the_gate_judges_it_alike(name):
    """check.gate: what a planted fault's check (tests/cases/faults/faults.csv catch) runs."""
    g = check.gate(name)
    inside, past = probes(name)
    assert g["passes"](inside) and not g["passes"](past)
    assert g["block"] in BLOCKS and name in BLOCKS[g["block"]] and g["unit"] == PINS[name][1]


# ---- the pins hold against an edit of the csv alone (on a copy of spec/) -----------------------

def edited_spec(tmp_path, monkeypatch, table, name, field, value):
    """A copy of spec/ with one field of one row changed, read by the flow in place of spec/
    (spec._rows's folder default is pointed at the copy too, in case it binds spec.SPEC at import)."""
    d = tmp_path / "spec"
    shutil.copytree(spec.SPEC, d)
    with open(d / f"{table}.csv", newline="") as f:
        rd = csv.DictReader(f)
        fields, rows = rd.fieldnames, list(rd)
    hit = [r for r in rows if r["name"] == name]
    assert len(hit) == 1
    if field is not None:
        hit[0][field] = value
    with open(d / f"{table}.csv", "w", newline="") as f:
        w = csv.DictWriter(f, fields, lineterminator="\n")
        w.writeheader()
        w.writerows(rows)
    monkeypatch.setattr(spec, "SPEC", str(d))
    monkeypatch.setattr(spec._rows, "__defaults__", (str(d),))
    return d


@pytest.mark.parametrize("table,name,field,value", [
    ("limits", "vco_startup_periods", "value", "50"),        # the issue's careless edit
    ("limits", "vco_startup_periods", "kind", "min"),
    ("limits", "vco_startup_periods", "unit", "s"),
    ("limits", "iref_settle_time", "value", "40e-6"),
    ("limits", "mod_balanced_line", "value", "59"),
    ("layout_rules", "guard_ring_min_distance", "value", "1.0"),
    ("layout_rules", "centroid_max_offset", "value", "0.3"),
    ("layout_rules", "pex_cap_mismatch_x", "value", "2")])
def test_an_edit_of_the_csv_alone_fails_the_pins(tmp_path, monkeypatch, table, name, field, value, startup_wave):
    edited_spec(tmp_path, monkeypatch, table, name, field, value)
    with pytest.raises(AssertionError):
        test_gate_value_unit_and_sense_pinned(name)
    if name in JUDGES and field != "unit":
        # and the just-past case, judged by the flow on the edited copy, fails as well
        with pytest.raises(AssertionError):
            test_limit_gate_just_past_fails_and_just_inside_passes(name, startup_wave)


def test_an_unedited_copy_passes_the_pins(tmp_path, monkeypatch, startup_wave):
    """The check above fails because of the edit, not because of the copy."""
    edited_spec(tmp_path, monkeypatch, "limits", "vco_startup_periods", None, None)
    for name in PINS:
        test_gate_value_unit_and_sense_pinned(name)
    test_limit_gate_just_past_fails_and_just_inside_passes("vco_startup_periods", startup_wave)


def test_a_new_or_removed_gate_fails_the_name_check(tmp_path, monkeypatch):
    d = edited_spec(tmp_path, monkeypatch, "limits", "vco_startup_periods", None, None)
    test_every_gate_has_a_pin_and_every_pin_a_gate()
    limits = (d / "limits.csv").read_text()
    (d / "limits.csv").write_text(limits + 'vco_new_gate,vco,1,%,max,"a gate nobody pinned"\n')
    with pytest.raises(AssertionError, match="not pinned here: \\['vco_new_gate'\\]"):
        test_every_gate_has_a_pin_and_every_pin_a_gate()
    (d / "limits.csv").write_text(limits)
    lines = (d / "layout_rules.csv").read_text().splitlines(keepends=True)
    (d / "layout_rules.csv").write_text("".join(l for l in lines if not l.startswith("pex_cap_mismatch_x,")))
    with pytest.raises(AssertionError, match="gone from spec/: \\['pex_cap_mismatch_x'\\]"):
        test_every_gate_has_a_pin_and_every_pin_a_gate()


# ---- 3. spec/layout_rules.csv: through the rule scripts, on geometry built here ----------------

def klayout_python():
    return tc.klayout_python()


def nm(um):
    return int(round(um * 1000))


def step_nm(v_um):
    """One "just past" step in nm: REL of the value, at least the 1 nm grid."""
    return max(1, int(round(nm(v_um) * REL)))


# A square MIM (half size m), a 0.5 um wide p+ tie ring whose inner edge stands d from it, with
# Metal1 on all of it, a VSS label on it and 0.16 um contacts on its centre line: k intervals per
# side, so (2*rc/k - 0.16)/2 is the farthest any point of the ring lies from a contact. All in nm.
RING_BUILD = r'''
import json, sys
import klayout.db as db
spec = json.loads(open(sys.argv[1]).read())
L = spec["layers"]
for name, c in spec["cases"].items():
    ly = db.Layout(); ly.dbu = 0.001
    top = ly.create_cell("TOP")
    def put(k, reg):
        top.shapes(ly.layer(*L[k])).insert(reg)
    m, d, k = c["m"], c["d"], c["k"]
    ri = m + d; rc = ri + 250; ro = ri + 500
    ring = db.Region(db.Box(-ro, -ro, ro, ro)) - db.Region(db.Box(-ri, -ri, ri, ri))
    cont = db.Region()
    for i in range(k + 1):
        t = -rc + (2 * rc * i) // k
        for x, y in ((t, -rc), (t, rc), (-rc, t), (rc, t)):
            cont.insert(db.Box(x - 80, y - 80, x + 80, y + 80))
    cont.merge()
    put("MIM.drawing", db.Region(db.Box(-m, -m, m, m)))
    put("Activ.drawing", ring)
    put("pSD.drawing", ring.sized(100))
    put("Cont.drawing", cont)
    put("Metal1.drawing", ring)
    top.shapes(ly.layer(*L["Metal1.text"])).insert(db.Text("VSS", db.Trans(0, -rc)))
    ly.write(c["path"])
'''


def ring_case(d, half_gap=None):
    """Knobs of a ring d nm from the MIM; contacts dense (pitch at most 0.5 um), or spaced so that
    the farthest point of the ring is half_gap nm from a contact."""
    if half_gap is None:
        m = 5000
        rc = m + d + 250
        return {"m": m, "d": d, "k": 2 * math.ceil(rc / 500)}
    p = 2 * half_gap + 160
    k = 2 * math.ceil((2500 + d) / p)          # even, and the MIM at least 2 um in half size
    return {"m": k * p // 2 - 250 - d, "d": d, "k": k}


D = nm(PINS["guard_ring_min_distance"][0])
R = nm(PINS["guard_ring_cont_reach"][0])
# name: knobs, pass expected, the verdict field that fails (None: every field holds)
RING_CASES = {
    "distance_past": (ring_case(D - step_nm(D / 1000)), False, "distance_ok"),
    "distance_at": (ring_case(D), True, None),
    "distance_inside": (ring_case(D + step_nm(D / 1000)), True, None),
    "reach_inside": (ring_case(D + 500, R - step_nm(R / 1000)), True, None),
    "reach_at": (ring_case(D + 500, R), True, None),
    "reach_past": (ring_case(D + 500, R + step_nm(R / 1000)), False, "tie_layers_ok"),
}


def build_cases(d, knobs, layers, script, **files):
    """Write each case's GDS into folder d with a klayout.db script (knobs {case: dict}), beside
    any other files the judging script reads."""
    cases = {n: dict(k, path=str(d / f"{n}.gds")) for n, k in knobs.items()}
    (d / "cases.json").write_text(json.dumps({"layers": layers, "cases": cases}))
    (d / "build.py").write_text(script)
    for name, text in files.items():
        (d / name).write_text(text)
    p = subprocess.run([klayout_python(), str(d / "build.py"), str(d / "cases.json")],
                       capture_output=True, text=True, env=kit_env())
    assert p.returncode == 0, p.stderr
    return d


@pytest.fixture(scope="module")
def ring_gds(tmp_path_factory):
    return build_cases(tmp_path_factory.mktemp("gate_pins_ring"), {n: k for n, (k, _, _) in RING_CASES.items()},
                       guard_ring.kit_layers(), RING_BUILD)


@pytest.mark.parametrize("case", list(RING_CASES))
def test_guard_ring_rules_just_past_and_just_inside(ring_gds, case):
    """flow/guard_ring.py as make runs it (its own reading of spec/layout_rules.csv): the ring one
    grid step (REL of the limit, at least 1 nm) nearer the MIM than guard_ring_min_distance fails
    on distance alone, at and beyond it passes; a ring whose farthest point lies one step beyond
    guard_ring_cont_reach from a contact fails as a tie alone (contacts_reach), at and within passes.
    The wider cases (0.05 um off, contacts on one side only) are tests/test_guard_ring.py."""
    knobs, ok, bad_field = RING_CASES[case]
    out = ring_gds / f"{case}.json"
    p = subprocess.run([klayout_python(), guard_ring.__file__, str(ring_gds / f"{case}.gds"), "TOP", str(out)],
                       capture_output=True, text=True, cwd=ROOT, env=kit_env())
    assert out.exists(), p.stdout + p.stderr
    res = json.loads(out.read_text())
    assert res["error"] == "", res
    assert res["pass"] is ok and p.returncode == (0 if ok else 1), res
    for k in ("closed", "tie_layers_ok", "distance_ok", "vss"):
        assert res[k] is (k != bad_field), (k, res)
    assert res["limit_um"] == PINS["guard_ring_min_distance"][0]
    assert res["cont_reach_um"] == PINS["guard_ring_cont_reach"][0]
    # the geometry is what the case says: the distance measured, the reach verdict on its own
    assert res["distance_um"] == pytest.approx(knobs["d"] / 1000, abs=1e-4)
    assert res["caps"][0]["tie"]["contacts_reach"] is (bad_field != "tie_layers_ok")
    if bad_field == "distance_ok":
        assert "below" in res["detail"]
    if bad_field == "tie_layers_ok":
        assert "Cont" in res["detail"]


CLIM = PINS["centroid_max_offset"][0]
CSTEP = step_nm(CLIM) / 1000
CENTROID_CASES = {
    "x_past": ({"e": CLIM + CSTEP}, False), "xneg_past": ({"e": -(CLIM + CSTEP)}, False),
    "y_past": ({"e": CLIM + CSTEP, "axis": "y"}, False),
    "x_inside": ({"e": CLIM - CSTEP}, True), "y_inside": ({"e": CLIM - CSTEP, "axis": "y"}, True),
}


@pytest.fixture(scope="module")
def centroid_gds(tmp_path_factory):
    """tests/test_centroid.py's synthetic pair (MB's fingers shifted by e), one grid step either side
    of the limit (its own cases stand 0.01 um off, and at the limit)."""
    return build_cases(tmp_path_factory.mktemp("gate_pins_centroid"), {n: k for n, (k, _) in CENTROID_CASES.items()},
                       layout_rule.kit_layers(), tc.BUILD, **{"top.spice": tc.NETLIST, "groups.csv": tc.GROUPS})


@pytest.mark.parametrize("case", list(CENTROID_CASES))
def test_centroid_rule_just_past_and_just_inside(centroid_gds, case):
    """flow/centroid.py as make runs it: a pair spread one grid step over centroid_max_offset fails,
    one under passes."""
    knobs, ok = CENTROID_CASES[case]
    rc, res = tc.run_script(centroid_gds / f"{case}.gds", centroid_gds / f"{case}.json",
                            netlist=centroid_gds / "top.spice", groups=centroid_gds / "groups.csv")
    assert res["error"] == "", res
    assert res["pass"] is ok and rc == (0 if ok else 1), res
    assert res["limit_um"] == CLIM
    g = {x["name"]: x for x in res["groups"]}
    assert g["pair"]["spread_um"] == pytest.approx(abs(knobs["e"]), abs=1e-4)
    assert g["pair"]["pass"] is ok and g["res"]["pass"]


def pex_netlist(path, outp, outn, x1, x2):
    """An extracted gilbert_pd as Magic writes it, as far as the balance check reads it: ten lower-pair
    fingers per side (V2P on X1/TAIL, V2N on X2/TAIL) and the total capacitance of each net (fF),
    part of it on a sub-node."""
    lines = ["* synthetic extraction for tests/test_gate_pins.py", ".subckt gilbert_pd OUTP OUTN V2P V2N VSS"]
    for i in range(10):
        lines.append(f"X{i} X1 V2P TAIL VSS sg13_hv_nmos w=20u l=1u" if i % 2 else
                     f"X{i} TAIL V2P X1 VSS sg13_hv_nmos w=20u l=1u")
        lines.append(f"X{10 + i} X2 V2N TAIL VSS sg13_hv_nmos w=20u l=1u")
    for k, (net, c) in enumerate((("OUTP", outp), ("OUTN", outn), ("X1", x1), ("X2", x2))):
        lines.append(f"C{2 * k} {net} VSS {0.25 * c:.12g}f")
        lines.append(f"C{2 * k + 1} {net}.t{k} TAIL {0.75 * c:.12g}f")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")


def pair_at(m, larger_first):
    """Two capacitances (fF) whose mismatch (difference over mean) is m %."""
    a, b = 20.0, 20.0 * (200 + m) / (200 - m)
    return (b, a) if larger_first else (a, b)


@pytest.mark.parametrize("key", ["pex_cap_mismatch_out", "pex_cap_mismatch_x"])
@pytest.mark.parametrize("larger_first", [True, False])
def test_extracted_balance_just_past_and_just_inside(tmp_path, monkeypatch, key, larger_first):
    """tests/test_centroid.py's own balance check (its total_caps and mismatch against
    spec/layout_rules.csv) on an extracted netlist written here: the pair of the rule REL past its
    limit fails, REL inside passes, whichever net is the larger; the other pair balanced."""
    v, _, sense = PINS[key]
    assert sense == "max"
    for m, ok in ((v * (1 - REL), True), (v * (1 + REL), False)):
        pair = pair_at(m, larger_first)
        if key == "pex_cap_mismatch_out":
            out, x = pair, (60.0, 60.0)
        else:                                  # the X nodes carry some 3x the outputs' capacitance
            out, x = (20.0, 20.0), tuple(3.0 * c for c in pair)
        path = tmp_path / f"{m}.pex.spice"
        pex_netlist(path, *out, *x)
        cap, _ = tc.total_caps(str(path))
        names = ("OUTP", "OUTN") if key == "pex_cap_mismatch_out" else ("X1", "X2")
        assert tc.mismatch(cap[names[0]], cap[names[1]]) == pytest.approx(m, rel=1e-6)
        monkeypatch.setattr(tc, "PEX", str(path))
        if ok:
            tc.test_extracted_outputs_and_x_nodes_are_balanced()
        else:
            with pytest.raises(AssertionError, match=f"{names[0]} .* fF vs {names[1]}"):
                tc.test_extracted_outputs_and_x_nodes_are_balanced()


# ---- 4. the reasons agree with the numbers they state ------------------------------------------

# name: [(words of its 'why', the number they state, "limit" (the gate's own value), or whether a
# figure of that number passes (True) or fails (False) the gate)]
WHY_NUMBERS = {
    "vco_supply_200k": [("draws at most 1 uA", 1e-6, "limit"), ("goal 0.5 uA", 0.5e-6, True)],
    "vco_period_repeat": [("repeatable to 0.1 %", 0.1, "limit")],
    "vco_hand_ratio_min": [("a factor of 2 low gives 0.6", 0.6, False)],
    "vco_hand_ratio_max": [("a factor of 2 high gives 2.5", 2.5, False), ("about 1.2-1.3x", 1.3, True),
                           ("about 1.2-1.3x", 1.2, True)],
    "iref_own_current": [("draw at most 1 uA", 1e-6, "limit"), ("goal 0.5 uA", 0.5e-6, True)],
    "iref_hand_ratio_min": [("a factor of 2 gives 0.55", 0.55, False), ("would give about 0.8", 0.8, False)],
    "iref_hand_ratio_max": [("4-8 % above", 1.08, True), ("a factor of 2 gives 2.1", 2.1, False)],
    "iref_step_max": [("a step of at most 12 %", 12, "limit")],
    "iref_law_error": [("off by 20 % or more", 20, False), ("about 2 % at the ends", 2, True)],
    "mod_feedthrough_goal": [("3 dB above the brief's 24 dB", 24 + 3, "limit"), ("puts 27 dB", 27, "limit")],
    "mod_harmonic_error": [("misses by 10 % or more", 10, False)],
    "pd_cos_ratio_min": [("a sign flip gives -1", -1, False), ("a factor of 2 gives 0.5", 0.5, False),
                         ("(-gm*R*Vi) gives 0.64", 0.64, False), ("seen 0.993-0.997", 0.993, True)],
    "pd_cos_ratio_max": [("a factor of 2 gives 2.0", 2.0, False), ("(each gate's Vi/2) 2.0", 2.0, False)],
    "pd_cos_residual": [("seen 0.5 %", 0.5, True), ("Vi = 2*n*UT gives 2.5 %", 2.5, False),
                        ("(14-20 %)", 14, False)],
    "guard_ring_min_distance": [("0.6 um of it", None, None), ("at least 1.0 um outside", 0.6 + 1.0, "limit"),
                                ("The VCO layout draws 2.6 um", 2.6, True)],
    "guard_ring_cont_reach": [("contacts at least every 2 um", 2 / 2, "limit"),
                              ("allows 6 um beyond a contact", 6, False)],
    "centroid_max_offset": [("0.2 um lies under all of them", 0.2, "limit"), ("1.38/2 = 0.69 um", 0.69, False),
                            ("6.38/10 = 0.64 um", 0.64, False), ("0.98/4 = 0.245 um", 0.245, False),
                            ("a tail finger 2.19 um", 2.19, False)],
    "pex_cap_mismatch_out": [("measured 0.94 %", 0.94, True), ("gave 10 %", 10, False),
                             ("leave about 1 %", 1, True)],
    "pex_cap_mismatch_x": [("measured 0.28 %", 0.28, True), ("1.24 % before", 1.24, False)],
    "ci_steps_cpu": [("at most 110 CPU-min", 110 * 60, "limit"), ("the 116 CPU-min the short form cost", 116 * 60, False),
                     ("75 CPU-min on two cores", 75 * 60, True), ("88 CPU-min with six jobs", 88 * 60, True)],
}


def why(name):
    rows = {r["name"]: r for r in csv_rows("limits") + csv_rows("layout_rules")}
    return rows[name]["why"]


def passes(name, x):
    if name in spec.limits():
        return spec.limit_passes(name, x)
    v = pinned(name)[0]
    return x >= v if RULE_SENSE[name] == "min" else x <= v


@pytest.mark.parametrize("case", ["inside", "past_wide", "past_narrow", "count_up", "count_down"])
def test_finger_rule_just_past_and_just_inside(case):
    """finger_width_tol through flow/fingers.py's own judging (judge_pairs, what it runs on the LVS
    database): a finger REL inside the tolerance off w/ng passes, REL past it on either side fails,
    and one finger more or fewer than ng fails whatever the widths."""
    import fingers
    tol = layout_rule.limits(layout_rules_path(), ["finger_width_tol"])["finger_width_tol"]
    assert tol == PINS["finger_width_tol"][0]
    table = {("IREF", "MPD"): (32, 64.0, 8.0)}
    off = {"inside": tol * (1 - REL), "past_wide": tol * (1 + REL), "past_narrow": -tol * (1 + REL)}.get(case, 0.0)
    n = {"count_up": 33, "count_down": 31}.get(case, 32)
    widths = [2.0] * (n - 1) + [2.0 + off]
    devices, bad = fingers.judge_pairs([("iref", "PD", "$1", widths)], table, tol)
    assert (not bad) is (case == "inside"), (case, bad)
    assert devices[0]["ok"] is (case == "inside")


@pytest.mark.parametrize("name", [n for n in PINS if n in WHY_NUMBERS])
def test_the_why_agrees_with_the_value_where_it_states_a_number(name):
    text = why(name)
    for words, x, verdict in WHY_NUMBERS[name]:
        assert words in text, f"{name}: its why no longer says '{words}' (update WHY_NUMBERS)"
        if verdict == "limit":
            assert x == pytest.approx(pinned(name)[0], rel=1e-9), (name, words)
        elif verdict is not None:
            assert passes(name, x) is verdict, (name, words, x)


def test_every_why_is_written():
    for name in PINS:
        assert len(why(name).strip()) > 40, name


def test_the_measured_balances_quoted_are_the_mismatch_of_their_capacitances():
    """pex_cap_mismatch_*: the fF pairs the reasons quote give the % they quote (test_centroid's mismatch)."""
    assert "18.13 vs 17.96 fF" in why("pex_cap_mismatch_out") and "77.71 vs 77.93 fF" in why("pex_cap_mismatch_x")
    assert tc.mismatch(18.13, 17.96) == pytest.approx(0.94, abs=0.005)
    assert tc.mismatch(77.71, 77.93) == pytest.approx(0.28, abs=0.005)
