"""The spec table against the brief, the corner and run sets against the spec, and the gate itself."""
import glob
import os
import re

import pytest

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


def test_kinds_follow_the_brief_wording():
    for r in spec.rows():
        if not r.binding:
            continue
        p = r.brief_phrase
        if "<=" in p or "within" in p or "deviates" in p:
            assert r.kind == "max", r.id
        elif ">=" in p:
            assert r.kind == "min", r.id
    # 'covers 50 to 200 kHz': the low end must reach down (max), the high end up (min)
    assert spec.row("vco_f_low").kind == "max" and spec.row("vco_f_high").kind == "min"


def test_limits_in_force_equal_the_brief_or_a_reasoned_revision_within_2x():
    for r in spec.rows():
        if r.limit is None:
            continue
        if r.limit == r.brief_value:
            continue
        assert r.revision_reason.strip(), f"{r.id}: limit changed without a written reason"
        if r.unit == "dB":
            assert abs(r.limit - r.brief_value) <= 6.0, r.id
        else:
            assert 0.5 <= r.limit / r.brief_value <= 2.0, r.id


@pytest.mark.parametrize("r", [r for r in spec.rows() if r.binding], ids=lambda r: r.id)
def test_gate_just_past_the_limit_fails_and_just_inside_passes(r):
    inside, past = inside_and_past(r)
    assert spec.passes(r, inside) is True
    assert spec.passes(r, past) is False
    assert spec.passes(r, r.limit) is True       # the limit itself is met (<= / >=)
    assert spec.passes(r, None) is None


def synthetic_view(rid, v):
    """Measurements of one view where row rid reads v and the other PD rows pass."""
    return {"corners": {"tt": {"sweep": {"pd_linearity": v if rid == "pd_linearity" else 0.0}}},
            "offset_mc": {"worst": v if rid == "pd_offset" else 0.0},
            "modulator": {"square": {"mc": {"worst": v if rid == "mod_feedthrough" else 99.0}}}}


def inside_and_past(r):
    eps = 1e-3 * r.limit
    return (r.limit - eps, r.limit + eps) if r.kind == "max" else (r.limit + eps, r.limit - eps)


@pytest.mark.parametrize("rid", ["pd_linearity", "pd_offset", "mod_feedthrough"])
def test_unmet_list_through_the_same_checker(rid):
    """A synthetic measurement just past a PD limit lands in the unmet list, just inside leaves it."""
    inside, past = inside_and_past(spec.row(rid))
    for value, listed in ((past, True), (inside, False)):
        view = synthetic_view(rid, value)
        lines = check.unmet_list({"sch": view, "pex": view})
        assert any(l.startswith(rid + ":") for l in lines) == listed, (rid, value, lines)


@pytest.mark.parametrize("rid", ["pd_linearity", "pd_offset", "mod_feedthrough"])
def test_post_extraction_gate(rid):
    """Met on the schematic, just past the limit after extraction: the row is unmet ('fails on pex')."""
    inside, past = inside_and_past(spec.row(rid))
    ev = {"sch": synthetic_view(rid, inside), "pex": synthetic_view(rid, past)}
    status = {e[0].id: e for e in check.evaluate(ev)}[rid]
    assert status[2] == "unmet" and "fails on pex" in status[3]
    ev["pex"] = synthetic_view(rid, inside)
    status = {e[0].id: e for e in check.evaluate(ev)}[rid]
    assert status[2] == "met"


def test_offset_gate_takes_the_magnitude():
    """A negative offset past the limit must fail too (min for max / sense check)."""
    view = {"offset_mc": {"worst": -3.01}}
    assert check.figure(view, "pd_offset") == pytest.approx(3.01)
    assert not spec.passes(spec.row("pd_offset"), check.figure(view, "pd_offset"))


def test_release_turns_the_unmet_list_into_a_failure(tmp_path, monkeypatch):
    import json
    (tmp_path / "measurements.json").write_text(json.dumps({"sch": {}, "pex": {}}))
    monkeypatch.setattr(spec, "released", lambda: False)
    assert check.main(str(tmp_path)) == 0
    monkeypatch.setattr(spec, "released", lambda: True)
    assert check.main(str(tmp_path)) == 1
    assert "UNMET LIST" in (tmp_path / "unmet.txt").read_text()


def test_corner_sets_in_force():
    ci = {c["name"]: c for c in spec.corners("ci")}
    full = {c["name"]: c for c in spec.corners("full")}
    assert "tt" in ci and set(ci) <= set(full)
    # typical plus at least two extremes, slow and fast, at 3.3 V and 27 C (the brief's binding rows)
    assert any(c["mos"] == "mos_ss" for c in ci.values()) and any(c["mos"] == "mos_ff" for c in ci.values())
    for c in full.values():
        assert c["mos"].startswith("mos_") and c["res"].startswith("res_") and c["cap"].startswith("cap_")
        assert float(c["vdd"]) == 3.3 and float(c["temp"]) == 27.0
    assert spec.runsize("pd_phases", "ci") >= 7 and spec.runsize("pd_phases", "full") == 19
    assert spec.runsize("mc_samples", "ci") >= 8 and spec.runsize("mc_samples", "full") == 40


def test_rendered_decks_use_the_spec_corners_and_seeds():
    """What the simulator actually got: each run folder's deck against spec/corners.csv and runs.csv."""
    run = os.path.join(ROOT, "run", os.environ.get("MODE", "ci"), "sch")
    decks = glob.glob(os.path.join(run, "*", "deck.cir"))
    assert decks, "no rendered decks: run make first"
    corners = {c["name"]: c for c in spec.corners("full")}
    seen = set()
    for d in decks:
        bench, corner, tag = os.path.basename(os.path.dirname(d)).split(".", 2)
        c = corners[corner]
        text = open(d).read()
        common = open(os.path.join(os.path.dirname(d), "pd_common.inc")).read()
        mm = "_mismatch" if ".mc" in "." + tag or tag.startswith("mc") else ""
        assert f".lib cornerMOShv.lib {c['mos']}{mm}\n" in text, d
        assert f".lib cornerRES.lib {c['res']}{mm}\n" in text, d
        assert f".lib cornerCAP.lib {c['cap']}{mm}\n" in text, d
        assert f".temp {c['temp']}" in common and f"VDD  vdd 0 {c['vdd']}" in common
        seen.add(corner)
        if mm:
            seeds = re.search(r"foreach seed ([\d ]+)\n", text).group(1).split()
            assert all(1 <= int(s) <= spec.runsize("mc_samples", os.environ.get("MODE", "ci")) for s in seeds)
    assert seen == {c["name"] for c in spec.corners(os.environ.get("MODE", "ci"))}
