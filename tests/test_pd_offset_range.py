"""pd_offset over the PD's working range (issue 20): the shared case c-pd-offset-range.

The case (tests/fixtures/c-pd-offset-range: points.csv and its README, copied from
../shared/cases/c-pd-offset-range) names operating points the core itself produces: the drive at
the ends of the VCO's range and the tail the reference gives through IPD. Each point runs here on
the schematic and on the extracted PD (the flow's own run/pex netlist, with its n-wells) through the
row's own bench (benches/pd_offset_mc.spice, nominal), and the test holds the project's gate to
them: the row's figure (flow/block_gilbert_pd.py figure, judged at the top of the working range and
over the Monte Carlo) is never below the worst case point of the same view, and while any point
exceeds the brief's 3 deg the row stands unmet in the one list with its figure. A gate judged at one
comfortable point (100 kHz with a 2 uA bench tail) fails this."""
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import block_gilbert_pd as pd
import pd_cases
import check
import spec
from conftest import RUN

CASE = "c-pd-offset-range"
DUTS = pd_cases.DUTS
# the project's figure holds MC and a lower tail than most points: it may sit below a point only by
# the zero-crossing fit's own resolution
TOL_DEG = 0.01


def points():
    return pd_cases.points(CASE)


def test_fixture_is_the_shared_case():
    """The committed fixture is the case as shared (CI puts shared/ beside the repository)."""
    assert pd_cases.fixture_differs(CASE) == []


def run_point(view, p):
    """One case point through the row's bench (nominal): its offset in degrees."""
    results = pd_cases.run_point("pd_offset_mc", view, p)
    recs = pd.parse(results)
    o = pd.offsets(recs, 1e-3 / float(p["f_kHz"]))[0]
    # the bench ran the point asked for: its bias current and period
    assert o["i_bias"] == pytest.approx(float(p["ibias_nA"]) * 1e-9, rel=1e-3)
    return o["offset"]


@pytest.fixture(scope="module")
def case_offsets():
    """{(view, point index): offset [deg]} for every case point on both views."""
    assert os.path.exists(DUTS["pex"]), f"{DUTS['pex']} missing: make (make test does) extracts the PD first"
    jobs = [(v, i, p) for v in DUTS for i, p in enumerate(points())]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as ex:
        got = list(ex.map(lambda j: run_point(j[0], j[2]), jobs))
    return {(v, i): x for (v, i, _), x in zip(jobs, got)}


def test_case_points_ran(case_offsets):
    """Every point gave an offset on both views, and the edge term's sign and scaling hold: at the
    same tail, 200 kHz sits about twice as far from the static term as 100 kHz (the offset is a
    charge per V2 edge over I*T), never less far, on each view."""
    pts = points()
    assert len(case_offsets) == 2 * len(pts)
    by = {(p["corner"], p["f_kHz"], p["ibias_nA"]): i for i, p in enumerate(pts)}
    i100, i200 = by.get(("tt", "100", "500")), by.get(("tt", "200", "500"))
    assert i100 is not None and i200 is not None
    for v in DUTS:
        a, b = case_offsets[(v, i100)], case_offsets[(v, i200)]
        assert b < a < 0.0, (v, a, b)
        assert 1.6 < b / a < 2.2, (v, a, b)


def test_gate_covers_every_case_point(case_offsets, measurements):
    """The row's figure in each view is at least the worst case point of that view, and while a
    point exceeds the limit pd_offset stands in the unmet list with that figure."""
    r = spec.row("pd_offset")
    worst = {v: max(abs(x) for (w, _), x in case_offsets.items() if w == v) for v in DUTS}
    got = {v: pd.figure(measurements["gilbert_pd"].get(v, {}), "pd_offset") for v in DUTS}
    for v in DUTS:
        assert got[v] is not None, f"pd_offset not measured on {v}"
        assert got[v] >= worst[v] - TOL_DEG, (v, got[v], worst[v])
    items = check.unmet_items(measurements)
    if any(not spec.passes(r, x) for x in worst.values()):
        assert "pd_offset" in items, ("a case point exceeds the limit but pd_offset is not unmet", worst)
        assert all(check.fmt(got[v], r.unit) in items["pd_offset"] for v in DUTS), items["pd_offset"]
    with open(os.path.join(RUN, "unmet.txt")) as f:
        printed = f.read()
    assert ("pd_offset" in items) == bool(re.search(r"^  - pd_offset:", printed, re.M))


def test_figure_takes_the_top_of_the_range():
    """The row's figure is the largest |offset| of the bench-source Monte Carlo, the top of the
    working range (nominal at every 27 C corner, Monte Carlo) and the VCO-driven runs: an offset
    just past 3 deg at the top alone, of either sign, fails the row; the same just inside passes."""
    r = spec.row("pd_offset")
    base = {"offset_mc": {"tt": {"worst": -1.2}}, "corners": {}}
    for top in (-3.001, 3.001):
        view = dict(base, offset_top={"ss_wcs": {"offset": top}})
        assert pd.figure(view, "pd_offset") == pytest.approx(3.001)
        assert spec.passes(r, pd.figure(view, "pd_offset")) is False
        view = dict(base, offset_top_mc={"tt": {"worst": top}})
        assert spec.passes(r, pd.figure(view, "pd_offset")) is False
    view = dict(base, offset_top={"tt": {"offset": -2.999}}, offset_top_mc={"tt": {"worst": -2.999}})
    assert spec.passes(r, pd.figure(view, "pd_offset")) is True
    # -40 and 125 C are printed, not gated (the matrix at 27 C is)
    view = dict(base, offset_top={"tt_125": {"offset": -3.5}})
    assert pd.figure(view, "pd_offset") == pytest.approx(1.2)


def test_top_bias_is_the_vco_current_at_the_top_times_the_mirror_ratio():
    """IBIAS at the top of the range: the VCO's control current at 200 kHz (interpolated on its
    sweep) times IPD/IHI of the reference's netlist (4/0.875): a sweep twice as fast halves it."""
    def recs(k):
        return [{"run": "sweep", "seed": 0, "i": i, "tr0": 0.0, "tr8": 8.0 / (k * i * 2.5e12), "tf0": 0.0,
                 "i_vdd": 0.0, "vhi": 1.0, "vlo": 0.0} for i in (4e-8, 6e-8, 9e-8, 1.35e-7)]
    ib, ictl, ratio = pd.top_bias(recs(1.0))
    assert ratio == pytest.approx(4.0 / 0.875)
    assert ictl == pytest.approx(pd.F_TOP / 2.5e12, rel=1e-6)
    assert ib == pytest.approx(ictl * ratio)
    assert pd.top_bias(recs(2.0))[0] == pytest.approx(ib / 2.0, rel=1e-6)
