"""The spec table against the brief, the corner and run sets against the spec, and the gate itself."""
import glob
import os
import re

import pytest

import block_gilbert_pd as pd
import block_vco
import check
import spec

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))


def bullets(brief, heading):
    part = brief.split(heading, 1)[1]
    out = []
    for line in part.splitlines()[1:]:
        if line.startswith("- "):
            out.append(line[2:].rstrip(";.").strip())
        elif out:
            break
    return out


def test_every_brief_row_is_in_the_spec(brief):
    rows = spec.rows()
    for heading, cls in (("Binding rows", "binding"), ("Stretch rows", "stretch")):
        items = bullets(brief, heading)
        assert len(items) >= 4, heading
        for item in items:
            hits = [r for r in rows if r.brief_phrase and r.brief_phrase in item]
            assert hits, f"brief row not in spec/spec.csv: {item}"
            assert all(r.cls == cls for r in hits), item


def test_spec_phrases_are_verbatim_and_values_match(brief):
    for r in spec.rows():
        assert r.brief_phrase in brief, r.id
        assert r.kind in ("min", "max"), r.id
        if r.binding:
            assert r.brief_value is not None and r.limit is not None, r.id
            # the brief's number stands in its own phrase (catches a retyped value)
            nums = [float(x) for x in re.findall(r"\d+(?:\.\d+)?", r.brief_phrase)]
            assert r.brief_value in nums, (r.id, r.brief_value, nums)
        else:
            assert r.limit is None, f"{r.id}: a stretch row gates nothing"


def brief_kind(phrase, rid):
    """The sense the brief's words give a binding row: '<=', 'deviates <=' and 'within' are a max,
    '>=' a min, and 'covers 50 to 200' is two rows, the low end a max and the high end a min."""
    if "covers" in phrase:
        lo, hi = (float(x) for x in re.search(r"covers (\d+) to (\d+)", phrase).groups())
        return {"vco_f_low": ("max", lo), "vco_f_high": ("min", hi)}[rid]
    if ">=" in phrase:
        return "min", float(re.search(r">= (\d+(?:\.\d+)?)", phrase).group(1))
    m = re.search(r"(?:<=|within) (\d+(?:\.\d+)?)", phrase)
    assert m, f"{rid}: no sense in the brief's words '{phrase}'"
    return "max", float(m.group(1))


def test_kinds_follow_the_brief_wording():
    """Every binding row's kind and limit are the brief's words and figure, row by row; none falls
    through the rules."""
    rows = [r for r in spec.rows() if r.binding]
    assert len(rows) == 7
    for r in rows:
        kind, value = brief_kind(r.brief_phrase, r.id)
        assert (r.kind, r.limit, r.brief_value) == (kind, value, value), r.id
    assert spec.row("vco_f_low").kind == "max" and spec.row("vco_f_high").kind == "min"


def test_the_sense_reader_sees_a_flipped_kind():
    assert brief_kind("x is >= 24 dB below", "r") == ("min", 24.0)
    assert brief_kind("stays within 5 % of full scale", "r") == ("max", 5.0)
    assert brief_kind("covers 50 to 200 kHz", "vco_f_high") == ("min", 200.0)
    assert brief_kind("covers 50 to 200 kHz", "vco_f_low") == ("max", 50.0)


def test_limits_never_change_and_the_revision_machinery_is_unused():
    """A limit never changes: every binding row's limit is the brief's figure and no revision reason
    is written; the loader stops on a row that differs (the machinery stays only as this test)."""
    for r in spec.rows():
        assert not r.revision_reason.strip(), r.id
        if r.binding:
            assert r.limit == r.brief_value, r.id
    assert not hasattr(spec.Row, "revised")


def test_a_revised_limit_stops_the_loader(tmp_path, monkeypatch):
    import shutil
    for f in os.listdir(spec.SPEC):
        shutil.copy(os.path.join(spec.SPEC, f), tmp_path / f)
    text = (tmp_path / "spec.csv").read_text()
    line = next(x for x in text.splitlines() if x.startswith("pd_offset,"))
    bad = line.replace(",3,3,max,", ",3,6,max,")
    assert bad != line
    (tmp_path / "spec.csv").write_text(text.replace(line, bad))
    monkeypatch.setattr(spec, "SPEC", str(tmp_path))
    with pytest.raises(ValueError, match="a limit never changes"):
        spec.rows()
    # the same limit with a revision reason written: stopped too
    reasoned = line.replace("over the Monte Carlo,,gilbert_pd", "over the Monte Carlo,hand analysis,gilbert_pd")
    assert reasoned != line
    (tmp_path / "spec.csv").write_text(text.replace(line, reasoned))
    with pytest.raises(ValueError, match="a limit never changes"):
        spec.rows()
    (tmp_path / "spec.csv").write_text(text)
    assert len(spec.rows()) == len(text.splitlines()) - 1


@pytest.mark.parametrize("r", [r for r in spec.rows() if r.binding], ids=lambda r: r.id)
def test_gate_just_past_the_limit_fails_and_just_inside_passes(r):
    inside, past = inside_and_past(r)
    assert spec.passes(r, inside) is True
    assert spec.passes(r, past) is False
    assert spec.passes(r, r.limit) is True       # the limit itself is met (<= / >=)
    assert spec.passes(r, None) is None


def synthetic_view(rid, v):
    """Measurements of one view of the row's block where row rid reads v and the block's other rows pass."""
    if spec.row_block(spec.row(rid)) == "iref":
        return {"iref": {"corners": {"tt": {"core": {15: {"total": v * 1e-6}}}}}}
    if spec.row(rid).block == "vco":
        return {"vco": {"corners": {"tt": {
            "tuning": {"f_lo": (v if rid == "vco_f_low" else 40.0) * 1e3, "f_hi": (v if rid == "vco_f_high" else 240.0) * 1e3},
            "linearity": {"linearity": v if rid == "vco_linearity" else 1.0}}}}}
    return {"gilbert_pd": {"corners": {"tt": {"sweep": {"pd_linearity": v if rid == "pd_linearity" else 0.0}}},
                           "offset_mc": {"tt": {"worst": v if rid == "pd_offset" else 0.0}},
                           "modulator": {"square": {"mc": {"tt": {"worst": v if rid == "mod_feedthrough" else 99.0}}}}}}


def views(sch, pex):
    """{block: {"sch": ..., "pex": ...}} from two synthetic views of one block."""
    (block, a), = sch.items()
    return {block: {"sch": a, "pex": pex[block]}}


GATED = ["pd_linearity", "pd_offset", "mod_feedthrough", "vco_f_low", "vco_f_high", "vco_linearity", "core_current"]


def inside_and_past(r):
    eps = 1e-3 * r.limit
    return (r.limit - eps, r.limit + eps) if r.kind == "max" else (r.limit + eps, r.limit - eps)


def test_every_binding_row_of_a_built_block_has_its_synthetic_gate_case():
    assert set(GATED) == {r.id for r in spec.rows() if r.binding and spec.row_block(r) in spec.blocks()}


@pytest.mark.parametrize("rid", GATED)
def test_unmet_list_through_the_same_checker(rid):
    """A synthetic measurement just past a limit lands in the unmet list, just inside leaves it."""
    inside, past = inside_and_past(spec.row(rid))
    for value, listed in ((past, True), (inside, False)):
        view = synthetic_view(rid, value)
        items = check.unmet_items(views(view, view))
        assert (rid in items) == listed, (rid, value, items)


@pytest.mark.parametrize("rid", GATED)
def test_post_extraction_gate(rid):
    """Met on the schematic, just past the limit after extraction: the row is unmet ('fails on pex')."""
    inside, past = inside_and_past(spec.row(rid))
    ev = views(synthetic_view(rid, inside), synthetic_view(rid, past))
    status = {e[0].id: e for e in check.evaluate(ev)}[rid]
    assert status[2] == "unmet" and "fails on pex" in status[3]
    ev = views(synthetic_view(rid, inside), synthetic_view(rid, inside))
    status = {e[0].id: e for e in check.evaluate(ev)}[rid]
    assert status[2] == "met"


def test_offset_gate_takes_the_magnitude():
    """A negative offset past the limit must fail too (min for max / sense check)."""
    view = {"offset_mc": {"tt": {"worst": -3.01}}}
    assert pd.figure(view, "pd_offset") == pytest.approx(3.01)
    assert not spec.passes(spec.row("pd_offset"), pd.figure(view, "pd_offset"))


def test_pd_rows_take_the_worst_monte_carlo_corner_and_the_27c_matrix():
    """Offset and feedthrough: the worst over every Monte Carlo corner run (an extreme that fails
    while tt passes must fail the row); linearity: the worst over the 27 C matrix only (-40 and
    125 C are printed beside it)."""
    view = {"offset_mc": {"tt": {"worst": 1.0}, "ss_wcs": {"worst": -3.01}, "ff_bcs": {"worst": 2.0}},
            "modulator": {"square": {"mc": {"tt": {"worst": 30.0}, "ff_bcs": {"worst": 23.9}}}},
            "corners": {"tt": {"sweep": {"pd_linearity": 1.0}}, "ss_wcs": {"sweep": {"pd_linearity": 5.01}},
                        "tt_125": {"sweep": {"pd_linearity": 9.0}}}}
    assert pd.figure(view, "pd_offset") == pytest.approx(3.01)
    assert pd.figure(view, "mod_feedthrough") == pytest.approx(23.9)
    assert pd.figure(view, "pd_linearity") == pytest.approx(5.01)
    for rid in ("pd_offset", "mod_feedthrough", "pd_linearity"):
        assert not spec.passes(spec.row(rid), pd.figure(view, rid)), rid


def test_corner_sets_in_force():
    ci = {c["name"]: c for c in spec.corners("ci")}
    full = {c["name"]: c for c in spec.corners("full")}
    assert "tt" in ci and set(ci) <= set(full)
    # typical plus at least two extremes, slow and fast, at 3.3 V and 27 C (the brief's binding rows)
    assert any(c["mos"] == "mos_ss" for c in ci.values()) and any(c["mos"] == "mos_ff" for c in ci.values())
    for c in full.values():
        assert float(c["vdd"]) == 3.3 and float(c["temp"]) == 27.0
    assert spec.runsize("mc_samples", "ci") >= 8 and spec.runsize("mc_samples", "full") == 40
    assert spec.runsize("mc_corner", "ci") in ci
    # the three-corner Monte Carlo: tt and the two extremes of the matrix in the full form, tt in CI
    assert str(spec.runsize("mc_corners", "full")).split() == ["tt", "ss_wcs", "ff_bcs"] == list(ci)
    assert str(spec.runsize("mc_corners", "ci")).split() == ["tt"]
    assert [c["name"] for c in spec.corners("full", "mcs")] == ["tt", "ss_wcs", "ff_bcs"]


def sections_of(name):
    """A corner's name says its sections: <mos>[_<res and cap>], tt = all typical; ss pairs with
    wcs and ff with bcs only by the name's own second part."""
    mos, _, rc = name.partition("_")
    rc = rc or "typ"
    return {"mos": f"mos_{mos}", "res": f"res_{rc}", "cap": f"cap_{rc}"}


def test_corner_names_agree_with_their_sections():
    for c in spec.corners("full", "all temps"):
        want = sections_of(c["name"].replace("_m40", "").replace("_125", ""))
        assert {k: c[k] for k in want} == want, c["name"]


def test_corner_name_check_sees_a_changed_section():
    assert sections_of("ss_wcs")["res"] == "res_wcs" and sections_of("tt")["cap"] == "cap_typ"
    assert sections_of("ss_wcs") != {"mos": "mos_ss", "res": "res_typ", "cap": "cap_wcs"}


def test_sweep_phases_hold_the_window_ends():
    """The linearity window of the brief (10..170 deg) with its edges and their neighbours in both forms."""
    nums = [float(x) for x in re.findall(r"\d+", spec.row("pd_linearity").brief_phrase)]
    assert (pd.PHI_LO, pd.PHI_HI) == (10.0, 170.0) and 10.0 in nums and 170.0 in nums
    cond = spec.conditions()
    assert (cond["pd_phi_lo"], cond["pd_phi_hi"]) == (pd.PHI_LO, pd.PHI_HI)
    for mode in ("ci", "full"):
        phases = [float(x) for x in str(spec.runsize("pd_phases", mode)).split()]
        assert {0.0, 10.0, 20.0, 90.0, 160.0, 170.0, 180.0} <= set(phases), mode
    assert len(str(spec.runsize("pd_phases", "full")).split()) == 19


def test_every_run_size_item_is_used():
    """Each item of spec/runs.csv is read by the flow (Makefile or flow/), none is decoration."""
    text = open(os.path.join(ROOT, "Makefile")).read()
    for f in glob.glob(os.path.join(ROOT, "flow", "*.*")) + glob.glob(os.path.join(ROOT, "benches", "*")):
        text += open(f).read()
    for r in spec._rows("runs"):
        # the flow names it, or a bench takes it as its placeholder @ITEM@ (flow/sim.tcl fills every item)
        assert re.search(rf"\b{r['item']}\b", text) or f"@{r['item'].upper()}@" in text, \
            f"spec/runs.csv item {r['item']} is used nowhere"


def test_every_condition_is_used():
    """Each row of spec/conditions.csv is read by a bench (@NAME@, in a deck or as a run's argument in
    spec/benches.csv) or by the flow's code."""
    text = ""
    for f in (glob.glob(os.path.join(ROOT, "flow", "*.py")) + glob.glob(os.path.join(ROOT, "benches", "*"))
              + [os.path.join(ROOT, "spec", "benches.csv")]):
        text += open(f).read()
    for name in spec.conditions():
        assert f"@{name.upper()}@" in text or f'"{name}"' in text, f"spec/conditions.csv {name} is used nowhere"


def test_each_block_runs_its_whole_corner_matrix_in_the_full_form():
    """The full form holds every combination of the kit axes a block's devices depend on (mos x res for
    the PD and the reference, mos x cap for the VCO) at 27 C, and the short form tt and a slow and a
    fast extreme."""
    for name, b in spec.blocks().items():
        axes = b["axes"].split()
        got = {tuple(c[a] for a in axes) for c in spec.corners("full", "all")}
        want = 1
        # res and cap share a matrix row's bcs/typ/wcs (spec/corners.csv): a block on both (the
        # core) spans them as one axis
        for a in [x for x in axes if not (x == "cap" and "res" in axes)]:
            want *= len({c[a] for c in spec.corners("full", "all")})
        assert len(got) == want == 15, name
    ci = spec.corners("ci", "all")
    assert [c["name"] for c in ci] == ["tt", "ss_wcs", "ff_bcs"]
    assert {c["name"] for c in spec.corners("ci", "temps")} == {"tt", "tt_m40", "tt_125"}
    assert sorted(float(c["temp"]) for c in spec.corners("ci", "temps")) == [-40.0, 27.0, 125.0]


def test_modulator_window_is_coherent():
    """fc is a whole multiple of fm, so the 1/fm..3/fm window holds whole periods of both tones."""
    ratio = pd.FC / pd.FM
    assert ratio == pytest.approx(round(ratio)) and round(ratio) == 8


# ---- each row's conditions live beside it in spec/ and are what its bench reads ----

@pytest.mark.parametrize("r", spec.rows(), ids=lambda r: r.id)
def test_row_conditions_are_what_its_bench_reads(r):
    """spec/spec.csv column conditions holds every condition the row's bench reads (its placeholders
    that are names of spec/conditions.csv, through its snippets and includes), and any other name
    it holds is read by the row's block code (COND["name"]): one source, nothing left out."""
    got, bench = set(r.conditions), set(spec.bench_conditions(r.bench))
    assert bench <= got, (r.id, sorted(bench - got))
    code = open(os.path.join(ROOT, "flow", f"block_{spec.row_block(r)}.py")).read() if spec.row_block(r) in spec.blocks() else ""
    for name in got - bench:
        assert f'COND["{name}"]' in code, (r.id, name)
    assert got <= set(spec.conditions()), (r.id, sorted(got - set(spec.conditions())))


def test_bench_condition_reader_sees_snippets_and_includes():
    """pd_modulator reads the drive levels through pd_levels.ctl pasted from the carrier snippet
    (a file name with a placeholder) and the bias through pd_common.inc: a reader that stops at the
    deck would miss them."""
    got = set(spec.bench_conditions("pd_modulator"))
    assert {"pd_v1_lo", "pd_period", "pd_t_edge", "pd_ibias", "mod_vm", "mod_fm"} <= got
    assert spec.bench_conditions("no_such_bench") == []


def test_gated_amplitude_is_stated_and_small_signal():
    """The feedthrough row is gated at mod_vm (spec/conditions.csv): at most 50 mV peak differential
    (small against 2*n*UT, the brief's balanced-modulator condition), with the printed amplitudes a
    half and twice it."""
    c = spec.conditions()
    assert "mod_vm" in spec.row("mod_feedthrough").conditions
    assert c["mod_vm"] <= 0.05 and c["mod_vm_low"] == c["mod_vm"] / 2 and c["mod_vm_high"] == 2 * c["mod_vm"]


def test_full_only_selector():
    """full:<selector> names that selector's corners in the full form and none in CI's short form
    (printed figures and second cross-checks that CI's time on 2 cores cannot carry)."""
    assert spec.corners("ci", "full:mc") == []
    assert [c["name"] for c in spec.corners("full", "full:mc")] == [str(spec.runsize("mc_corner", "full"))]
    assert [c["name"] for c in spec.corners("ci", "mc full:ci")] == ["tt"]
    assert [c["name"] for c in spec.corners("full", "mc full:ci")] == ["tt", "ss_wcs", "ff_bcs"]
    assert {c["name"] for c in spec.corners("full", "all full:temps")} == \
        {c["name"] for c in spec.corners("full", "all temps")}
    assert [c["name"] for c in spec.corners("ci", "all full:temps")] == ["tt", "ss_wcs", "ff_bcs"]


def test_short_form_only_selector():
    """ci:<selector> names that selector's corners in CI's short form and none in the full form."""
    assert [c["name"] for c in spec.corners("ci", "ci:mc")] == ["tt"]
    assert spec.corners("full", "ci:mc") == []
    # the VCO-driven bench on the extracted view: CI runs the top of the working range alone (the
    # gated worst point: the edge terms go as f/I_tail), at tt and the two extremes as every gated
    # nominal run (issue 26); the full form the nominal sweep at tt too
    rows = {b["tag"]: b for b in spec.benches("gilbert_pd") if b["bench"] == "pd_vco_drive"}
    pex = {mode: {t: [c["name"] for c in spec.corners(mode, b["pex"])] for t, b in rows.items()
                  if b["pex"].strip() and spec.corners(mode, b["pex"])} for mode in ("ci", "full")}
    assert pex["ci"] == {"top": ["tt", "ss_wcs", "ff_bcs"]}, pex
    assert pex["full"] == {"nom": ["tt"], "top": ["tt", "ss_wcs", "ff_bcs"]}, pex


# Nominal runs CI makes at fewer than its three corners (tt and the two extremes) in a view: none of
# them feeds a binding row's figure. The brief's check holds each measured figure at typical and at
# least two extreme corners, so a run a binding figure reads must run at all three in every view CI
# runs it (issue 26: the extracted VCO-driven top of the range was at tt alone, and the row's
# extracted figure missed its worst corner by 0.8 deg). A run added here must say why it is not gated.
NOT_GATED_SHORT = {
    ("gilbert_pd", "pd_modulator", "square.vos", "sch"): "the hand analysis of feedthrough (a known 1 mV offset), printed",
    ("gilbert_pd", "pd_cos_law", "sinesq", "pex"): "the cos law of ref 000 9.5, printed",
    ("gilbert_pd", "pd_cos_law", "sine", "pex"): "the cos law of ref 000 9.5, printed",
    ("vco", "vco_startup", "nom", "pex"): "start-up periods to full swing: a layout gate, no row of the brief",
    ("vco", "vco_jitter", "nom", "sch"): "vco_jitter is a stretch row, printed",
    ("vco", "vco_jitter", "nom", "pex"): "vco_jitter is a stretch row, printed",
    ("vco", "vco_jitter", "trnoise", "sch"): "a printed cross-check of the seeded jitter",
    ("vco", "vco_drift", "nom", "sch"): "vco_drift is a stretch row over temperature at tt",
    ("vco", "vco_drift", "nom", "pex"): "vco_drift is a stretch row over temperature at tt",
    ("vco", "vco_wells", "nom", "pex"): "what the n-well junctions do to f, printed",
    ("iref", "iref_startup", "nom", "pex"): "the reference's settling: a gate of spec/limits.csv, no row of the brief",
    ("core", "core_check", "nom", "sch"): "the core's first post-layout check, printed beside the cells' figures",
    ("core", "core_check", "nom", "pex"): "the core's first post-layout check, printed beside the cells' figures",
}


def test_gated_nominal_runs_cover_tt_and_both_extremes_in_ci():
    """Every nominal run CI makes (schematic and extracted) runs at tt and the two extreme corners of
    the matrix, except the printed ones above; the list holds exactly those, so it cannot go stale,
    and a gated run cut to tt (as pd_vco_drive top once was on the extracted view) fails here."""
    ci = [c["name"] for c in spec.corners("ci") if spec.corner(c["name"])["set"] == "matrix"]
    assert ci == ["tt", "ss_wcs", "ff_bcs"]
    short = set()
    for b in spec.blocks():
        for r in spec.benches(b):
            if r["mc"] == "1":
                continue
            for v in ("sch", "pex"):
                got = [c["name"] for c in spec.corners("ci", r[v])] if r[v].strip() else []
                if got and [c for c in got if spec.corner(c)["set"] == "matrix"] != ci:
                    short.add((b, r["bench"], r["tag"], v))
    assert short == set(NOT_GATED_SHORT), (sorted(short - set(NOT_GATED_SHORT)), sorted(set(NOT_GATED_SHORT) - short))


@pytest.mark.parametrize("rid", ["pd_offset", "mod_feedthrough"])
def test_pd_monte_carlo_rows_run_at_three_corners_in_the_full_form(rid):
    """Issue 8: the Monte Carlo that gates pd_offset and mod_feedthrough runs at tt and both extremes
    in the full form, schematic and extracted (CI's short form keeps tt); a selector edited to the
    one-corner mc would pass CI unseen, so the full form's corner set is held here."""
    r = spec.row(rid)
    gated = [b for b in spec.benches("gilbert_pd") if b["bench"] == r.bench and b["mc"] == "1"
             and b["tag"] in ("mc", "square.mc")]
    assert len(gated) == 1, gated
    for view in ("sch", "pex"):
        assert [c["name"] for c in spec.corners("full", gated[0][view])] == ["tt", "ss_wcs", "ff_bcs"], view
    assert spec.row_corners(r, "full")["mc"] == ["tt", "ss_wcs", "ff_bcs"]


@pytest.mark.parametrize("block,bench,tag", [("iref", "iref_codes", "mc"), ("iref", "core_current", "mc"),
                                             ("vco", "vco_tuning", "untrimmedmc"), ("vco", "vco_tuning", "trimmc")])
def test_reference_and_chain_monte_carlo_run_at_three_corners_in_the_full_form(block, bench, tag):
    """Issue 13: the reference's codes, the core current and the VCO's trim chain run their Monte
    Carlo at tt and the two extreme corners of the block's matrix in the full form (tt in CI), on
    the schematic. The extremes: the reference's matrix is mos x res, the VCO's mos x cap (its chain
    adds the reference's res); ss_wcs and ff_bcs are the slow-slow corner with the high resistor and
    high capacitor and the fast-fast with the low ones, so both matrices' ends (the lowest and the
    highest current and f of the nominal runs)."""
    row = [b for b in spec.benches(block) if b["bench"] == bench and b["tag"] == tag]
    assert len(row) == 1 and row[0]["mc"] == "1"
    assert [c["name"] for c in spec.corners("full", row[0]["sch"])] == ["tt", "ss_wcs", "ff_bcs"]
    assert [c["name"] for c in spec.corners("ci", row[0]["sch"])] == ["tt"]
    axes = spec.blocks()[block]["axes"].split()
    assert axes == (["mos", "res"] if block == "iref" else ["mos", "cap"])
    ss, ff = spec.corner("ss_wcs"), spec.corner("ff_bcs")
    assert (ss["mos"], ss["res"], ss["cap"]) == ("mos_ss", "res_wcs", "cap_wcs")
    assert (ff["mos"], ff["res"], ff["cap"]) == ("mos_ff", "res_bcs", "cap_bcs")
