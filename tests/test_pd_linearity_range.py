"""pd_linearity over the PD's working range (issue 25): the shared case c-pd-linearity-range.

The case (tests/fixtures/c-pd-linearity-range: points.csv and its README, copied from
../shared/cases/c-pd-linearity-range) names the bench's own point (100 kHz, 0.5 uA) and the top of
the VCO's range (200 kHz) with the tail the core gives the PD there, taken from the schematic's and
from the extracted VCO (column view). Every point runs here on the schematic and on the extracted PD
(the flow's own run/pex netlist, with its n-wells) through the row's own bench
(benches/pd_phase_sweep.spice, nominal) and is read with the row's own definition
(flow/block_gilbert_pd.py sweep). The row's figure in a view is never below the worst point whose
tail that view's VCO gives (and the bench's point), and while any such point exceeds the brief's
5 % FS the row stands unmet in the one list with its figure. A gate judged at the bench's
comfortable point alone fails this."""
import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

import block_gilbert_pd as pd
import pd_cases
import check
import spec
from conftest import MODE, RUN

CASE = "c-pd-linearity-range"
DUTS = pd_cases.DUTS
# the project's top runs take their tail from the VCO's sweep, interpolated, which the case rounds
# to 0.1 nA: the figure may sit below a point by that much of linearity alone
TOL_PCT = 0.01
BENCH_F_KHZ = 1e-3 / spec.conditions()["pd_period"]


def points():
    return pd_cases.points(CASE)


def test_fixture_is_the_shared_case():
    """The committed fixture is the case as shared (CI puts shared/ beside the repository)."""
    assert pd_cases.fixture_differs(CASE) == []


def run_point(view, p):
    """One case point through the row's bench (nominal): sweep()'s figures."""
    results = pd_cases.run_point("pd_phase_sweep", view, p)
    s = pd.sweep(pd.parse(results))
    # the bench ran the point asked for: its bias current, and the window's ends among its phases
    assert s["i_bias"] == pytest.approx(float(p["ibias_nA"]) * 1e-9, rel=1e-3)
    assert {pd.PHI_LO, pd.PHI_HI} <= set(s["phases"])
    return s


@pytest.fixture(scope="module")
def case_sweeps():
    """{(view, point index): sweep} for every case point on both views."""
    assert os.path.exists(DUTS["pex"]), f"{DUTS['pex']} missing: make (make test does) extracts the PD first"
    jobs = [(v, i, p) for v in DUTS for i, p in enumerate(points())]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as ex:
        got = list(ex.map(lambda j: run_point(j[0], j[2]), jobs))
    return {(v, i): x for (v, i, _), x in zip(jobs, got)}


def own(view, p):
    """A point holds the view's gate where its tail is the one that view's core gives (column view)
    or it is the bench's own point (both views run it)."""
    return p["view"] == view or float(p["f_kHz"]) == BENCH_F_KHZ


def test_case_points_ran(case_sweeps):
    """Every point gave a figure on both views, and the law the row's failure rests on holds: at the
    top of the range the deviation grows as the tail falls (the offset's edge term goes as f/I_tail and
    shifts the whole line by offset/90 of full scale), so at each corner and view the lower of the two
    tails the case gives is the less linear; the top is less linear than the bench's point."""
    pts = points()
    assert len(case_sweeps) == 2 * len(pts)
    for v in DUTS:
        top = [i for i, p in enumerate(pts) if float(p["f_kHz"]) != BENCH_F_KHZ]
        bench = [i for i, p in enumerate(pts) if float(p["f_kHz"]) == BENCH_F_KHZ]
        assert bench and top
        for c in {pts[i]["corner"] for i in top}:
            at = sorted((float(pts[i]["ibias_nA"]), case_sweeps[(v, i)]["pd_linearity"]) for i in top
                        if pts[i]["corner"] == c)
            assert len(at) == 2 and at[0][1] > at[1][1], (v, c, at)
        tt_top = [case_sweeps[(v, i)]["pd_linearity"] for i in top if pts[i]["corner"] == "tt"]
        assert min(tt_top) > max(case_sweeps[(v, i)]["pd_linearity"] for i in bench), v


def test_gate_covers_every_case_point(case_sweeps, measurements):
    """The row's figure in each view is at least the worst of that view's points, and while one of
    them exceeds the limit pd_linearity stands in the unmet list with that figure."""
    r = spec.row("pd_linearity")
    pts = points()
    worst = {v: max(x["pd_linearity"] for (w, i), x in case_sweeps.items() if w == v and own(v, pts[i]))
             for v in DUTS}
    got = {v: pd.figure(measurements["gilbert_pd"].get(v, {}), "pd_linearity") for v in DUTS}
    for v in DUTS:
        assert got[v] is not None, f"pd_linearity not measured on {v}"
        assert got[v] >= worst[v] - TOL_PCT, (v, got[v], worst[v])
    items = check.unmet_items(measurements)
    if any(not spec.passes(r, x) for x in worst.values()):
        assert "pd_linearity" in items, ("a case point exceeds the limit but pd_linearity is not unmet", worst)
        assert all(check.fmt(got[v], r.unit) in items["pd_linearity"] for v in DUTS), items["pd_linearity"]
    with open(os.path.join(RUN, "unmet.txt")) as f:
        printed = f.read()
    assert ("pd_linearity" in items) == bool(re.search(r"^  - pd_linearity:", printed, re.M))


def test_top_runs_hold_the_case_tails(measurements):
    """The project's own top runs (pd_phase_sweep top) sit at the tails the case names for their
    view and corner, within the case's rounding, and agree with the case's figure for it."""
    pts = points()
    for v in DUTS:
        top = measurements["gilbert_pd"].get(v, {}).get("sweep_top", {})
        for p in pts:
            if p["view"] != v or float(p["f_kHz"]) == BENCH_F_KHZ or p["corner"] not in top:
                continue
            assert top[p["corner"]]["i_bias"] * 1e9 == pytest.approx(float(p["ibias_nA"]), abs=1.0), (v, p)


def test_top_sweep_against_the_offset_bench(measurements):
    """The top sweep's linearity against another bench's figure at the same point: the offset of
    pd_offset_mc top (a zero crossing fitted at 84/90/96 deg) shifts the ideal line by 100*|offset|/90
    % FS, and the rounding at the window's ends adds a little: the linearity lies 0..0.5 % FS above
    that (seen 0.09-0.20). A 2x error, a swapped sign of the shift or the wrong end falls outside."""
    for v in DUTS:
        m = measurements["gilbert_pd"][v]
        assert set(m.get("sweep_top", {})) >= {"tt", "ss_wcs", "ff_bcs"}, v
        for c, s in m["sweep_top"].items():
            o = m["offset_top"][c]
            assert s["i_bias"] == pytest.approx(o["i_bias"], rel=1e-4), (v, c)
            excess = s["pd_linearity"] - 100.0 * abs(o["offset"]) / 90.0
            assert 0.0 <= excess <= 0.5, (v, c, s["pd_linearity"], o["offset"])


def test_top_monte_carlo_follows_the_offset_law(measurements):
    """Each Monte Carlo sample of the top sweep sits where its own offset (pd_offset_mc topmc, same
    seed and corner) puts it: 100*|offset|/90 % FS plus the nominal sweep's rounding
    (linearity_from_offset), within 5 %: the sweep and the offset bench see the same part."""
    sch = measurements["gilbert_pd"]["sch"]
    assert sch.get("sweep_top_mc"), "pd_phase_sweep topmc not measured"
    for c, e in sch["sweep_top_mc"].items():
        oc = e.get("offset_check")
        assert oc and len(oc["samples"]) == e["n"], c
        assert 0.95 <= oc["ratio_min"] <= oc["ratio_max"] <= 1.05, (c, oc["ratio_min"], oc["ratio_max"])


def test_vco_driven_top_sweeps_the_whole_window(measurements):
    """The VCO-driven top run sweeps the large-signal phases (pd_phases, the window's ends and its
    inside) on both views at tt and the two extremes: under the VCO the V1 edges through the buffer
    span tens of degrees at 200 kHz, so the worst deviation need not sit at an end (the schematic's
    was at 45 deg, the extracted view's at 10 deg), and a run of the ends alone could miss it."""
    want = sorted(float(x) for x in str(spec.runsize("pd_phases", MODE)).split())
    assert {pd.PHI_LO, pd.PHI_HI} <= set(want)
    for v in DUTS:
        top = measurements["gilbert_pd"].get(v, {}).get("vco_drive_top", {})
        assert set(top) == {"tt", "ss_wcs", "ff_bcs"}, (v, sorted(top))
        for c, e in top.items():
            assert set(want) <= set(e["intended"]) and e["pd_linearity"] is not None, (v, c, e["intended"])


def test_figure_takes_the_top_of_the_range():
    """The row's figure is the largest of the bench-point sweeps and the top of the working range:
    a top sweep, a top Monte Carlo sample or the VCO-driven top just past 5 % FS fails the row; just
    inside passes; -40 and 125 C are printed, not gated."""
    r = spec.row("pd_linearity")
    base = {"corners": {"tt": {"sweep": {"pd_linearity": 2.0}}}}
    for key, entry in (("sweep_top", {"ss_wcs": {"pd_linearity": 5.001}}),
                       ("sweep_top_mc", {"tt": {"worst": 5.001}}),
                       ("vco_drive_top", {"ff_bcs": {"pd_linearity": 5.001}})):
        view = dict(base, **{key: entry})
        assert pd.figure(view, "pd_linearity") == pytest.approx(5.001), key
        assert spec.passes(r, pd.figure(view, "pd_linearity")) is False, key
        inside = {c: {k: 4.999 for k in e} for c, e in entry.items()}
        assert spec.passes(r, pd.figure(dict(base, **{key: inside}), "pd_linearity")) is True, key
    assert pd.figure(dict(base, sweep_top={"tt_125": {"pd_linearity": 6.0}}), "pd_linearity") == pytest.approx(2.0)
