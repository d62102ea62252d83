"""The VCO's period jitter (stretch row vco_jitter, benches/vco_jitter.spice, issue 13 item 5).

Printed, not gated: these tests hold what the issue asks of the bench. On the run's measurements:
the simulated rms period jitter within a factor of 2 of the hand estimate from the noise charge at
every point run, the noise-off (numerical) jitter at least 10x smaller, at least 200 periods, the
density the deck injected equal to the one recomputed here from the spectrum it wrote, and the row
measured on the schematic and the extracted view. On synthetic inputs: the period extraction
against a waveform of known jitter, the hand formula against a Monte Carlo of the noise charge, the
checks just past their limits (a factor-2 error fails), the figure taking the worst point."""
import math

import numpy as np
import pytest

import block_vco as vco
import spec
from conftest import MODE


@pytest.fixture(scope="module")
def meas(measurements):
    return measurements["vco"]


def points(view, key="jitter"):
    return [(c, p) for c, e in sorted(view.get("corners", {}).items()) for p in (e.get(key) or {}).get("points", [])]


def bench_rows():
    return {b["tag"]: b for b in spec.benches("vco") if b["bench"] == "vco_jitter"}


# ---- synthetic: period extraction, hand formula, checks, figure ----------------------------------

def synthetic_wave(periods, spp=150, seed=3):
    """V(OUTP)-V(OUTN)-like: tanh(4*sin(phase)), the phase rising 2*pi over each period of the list,
    sampled on an uneven grid (about spp points per period, each step drawn between 0.5x and 1.5x)
    as a variable-step simulator leaves it. Its rising zero crossings are the periods' boundaries."""
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    rng = np.random.default_rng(seed)
    h = np.mean(periods) / spp
    t = np.cumsum(rng.uniform(0.5 * h, 1.5 * h, int(edges[-1] / h * 1.1) + 10))
    t = np.concatenate([[0.0], t[t < edges[-1]]])
    k = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, len(periods) - 1)
    phase = 2 * np.pi * (k + (t - edges[k]) / np.asarray(periods)[k])
    # start just after a crossing, so the first rising crossing is the end of period 0
    return t, np.tanh(4 * np.sin(phase + 1e-3))


def test_period_extraction_recovers_a_known_jitter():
    """250 periods of 10 us with 14 ns rms Gaussian jitter, the one between the 1st and 2nd rising
    crossings 30 % long (a start-up): from the 3rd crossing on, the extraction returns every period
    to well under the jitter (so the jitter within 1 %), and skips the start-up."""
    rng = np.random.default_rng(11)
    per = 10e-6 + 14e-9 * rng.standard_normal(250)
    per[1] *= 1.3
    t, v = synthetic_wave(per)
    tc = vco.rising_crossings(t, v)
    got = np.diff(tc[2:])
    want = per[3:3 + len(got)]
    assert len(got) >= 240
    assert np.max(np.abs(got - want)) < 0.05 * 14e-9
    s = vco.period_stats(t, v, 3)
    assert s["periods"] == len(got)
    assert s["jitter"] == pytest.approx(np.std(want, ddof=1), rel=0.01)
    assert s["period"] == pytest.approx(np.mean(want), rel=1e-6)
    # counting from the 1st crossing takes the long start-up period in: a different (wrong) answer
    assert vco.period_stats(t, v, 1)["jitter"] > 10 * s["jitter"]


def test_period_extraction_of_a_clean_wave_has_no_jitter():
    """Equal periods on the uneven grid: what is left is the straight-line interpolation between two
    samples of a curved edge (about 0.13 ns here, part of what the bench's noise-off run measures as
    its floor), under 1 % of the noise jitter."""
    t, v = synthetic_wave(np.full(120, 10e-6))
    s = vco.period_stats(t, v, 3)
    assert s["jitter"] < 0.01 * 14e-9 and s["period"] == pytest.approx(10e-6, rel=1e-6)


def test_crossings_interpolate_between_the_samples():
    """A ramp through zero between two samples: the crossing is where the straight line crosses."""
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-3.0, -1.0, 3.0, 5.0])
    assert vco.rising_crossings(t, v) == pytest.approx([1.25])
    assert len(vco.rising_crossings(t, -v)) == 0     # a falling crossing is not a period boundary


def test_hand_formula_against_a_monte_carlo_of_the_noise_charge():
    """The plate's charge I1*t plus white current noise (one-sided density S, so samples of variance
    S/(2*dt)) reaches the switching charge I1*T/2: the std of two successive half periods against
    jitter_hand(S, I1, T). A two-sided/one-sided slip (x sqrt 2) or a period taken as one half
    period (/ sqrt 2) would be 41 % off; the Monte Carlo holds it to a few %."""
    rng = np.random.default_rng(5)
    i1, T, S = 40e-9, 10e-6, 6e-26
    n, m = 4000, 1100                      # half periods, steps per half period (plus 10 % room)
    dt = T / 2 / 1000
    q = np.cumsum(i1 * dt + math.sqrt(S / (2 * dt)) * dt * rng.standard_normal((n, m)), axis=1)
    k = np.argmax(q >= i1 * T / 2, axis=1)
    # linear interpolation inside the step that crosses
    q0 = np.where(k > 0, q[np.arange(n), k - 1], 0.0)
    th = (k + (i1 * T / 2 - q0) / (q[np.arange(n), k] - q0)) * dt
    periods = th[0::2] + th[1::2]
    hand = vco.jitter_hand(S, i1, T)
    assert np.std(periods, ddof=1) == pytest.approx(hand, rel=0.06)
    assert hand == pytest.approx(math.sqrt(S * T / 2) / i1)


def test_window_density_of_white_noise_is_its_level():
    f = 100e3
    freq = np.logspace(math.log10(f / 200), math.log10(2 * f), 50)
    assert vco.window_density(freq, np.full_like(freq, 5e-26), f) == pytest.approx(5e-26)
    # a flicker rise at the low end lifts it, the half-period weighting keeps it moderate
    s = 5e-26 * (1 + 1e3 / freq)
    assert 5e-26 < vco.window_density(freq, s, f) < 5e-26 * (1 + 1e3 / (f / 200))


def point(ratio=1.0, floor=50.0, periods=202, jitter=14e-9):
    return {"ratio": ratio, "jitter": jitter, "jitter_off": jitter / floor, "periods": periods}


def test_the_checks_pinned():
    assert (vco.JIT_HAND_FACTOR, vco.JIT_FLOOR_RATIO, vco.JIT_MIN_PERIODS) == (2.0, 10.0, 200)


@pytest.mark.parametrize("kw,check,ok", [
    ({"ratio": 1.99}, "hand", True), ({"ratio": 2.01}, "hand", False),
    ({"ratio": 0.501}, "hand", True), ({"ratio": 0.499}, "hand", False),
    ({"floor": 10.01}, "floor", True), ({"floor": 9.99}, "floor", False),
    ({"periods": 200}, "periods", True), ({"periods": 199}, "periods", False)])
def test_checks_just_inside_and_just_past(kw, check, ok):
    got = vco.jitter_checks(point(**kw))
    assert got[check] is ok and all(v for k, v in got.items() if k != check)


def test_a_factor_2_error_in_the_hand_fails():
    """Points as measured (sim/hand 0.90 to 1.01) pass; the same points with the hand a factor of 2
    off (sigma_T taken as sigma_Q/I1 over a whole period without the sqrt 2 and S two-sided, say)
    fail on the side the error pushes them: too small a hand doubles the ratio of the 1.01 point,
    too large a hand halves that of the 0.90 point."""
    for r in (1.01, 0.9):
        assert vco.jitter_checks(point(ratio=r))["hand"]
    assert not vco.jitter_checks(point(ratio=1.01 * 2))["hand"]
    assert not vco.jitter_checks(point(ratio=0.9 / 2))["hand"]


def test_figure_takes_the_worst_seeded_point():
    view = {"corners": {
        "tt": {"jitter": {"points": [{"jitter": 5e-9}, {"jitter": 14e-9}]},
               "jitter_trnoise": {"points": [{"jitter": 40e-9}]}},
        "ss_wcs": {"jitter": {"points": [{"jitter": 9e-9}]}}}}
    assert vco.figure(view, "vco_jitter") == pytest.approx(14.0)
    # the max, not the min or the first
    view["corners"]["ss_wcs"]["jitter"]["points"].append({"jitter": 20e-9})
    assert vco.figure(view, "vco_jitter") == pytest.approx(20.0)
    assert vco.figure({"corners": {"tt": {}}}, "vco_jitter") is None


def test_shot_bound_from_the_netlist():
    """1 + 2*b + a*b with the netlist's mirrors (a = 1/2 feed, b = 2 pmos): 6."""
    assert vco.jitter_shot_bound() == pytest.approx(6.0)


# ---- where it runs ------------------------------------------------------------------------------

def test_ci_runs_mid_range_at_tt_on_both_views_and_the_full_form_the_three_points():
    rows = bench_rows()
    nom = rows["nom"]
    for view in ("sch", "pex"):
        assert [c["name"] for c in spec.corners("ci", nom[view])] == ["tt"], view
        assert [c["name"] for c in spec.corners("full", nom[view])] == ["tt", "ss_wcs", "ff_bcs"], view
    assert vco.jitter_targets("ci") == [100e3]
    assert vco.jitter_targets("full") == [50e3, 100e3, 200e3]
    assert nom["needs"] == "vco_sweep.nom" and not nom["fault"].strip()
    assert spec.runsize("vco_jit_periods", "ci") >= vco.JIT_MIN_PERIODS
    assert spec.row("vco_jitter").bench == "vco_jitter" and not spec.row("vco_jitter").binding


# ---- the run's measurements -----------------------------------------------------------------------

def test_row_measured_on_both_views(meas):
    """A stretch row counts as built when measured on the schematic and the extracted view."""
    for view in ("sch", "pex"):
        assert vco.figure(meas[view], "vco_jitter") is not None, view


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_every_point_run_is_there(meas, view):
    for tag, key in (("nom", "jitter"), ("trnoise", "jitter_trnoise")):
        sel = bench_rows()[tag][view]
        want = {c["name"] for c in spec.corners(MODE, sel)} if sel.strip() else set()
        got = {}
        for c, p in points(meas[view], key):
            got.setdefault(c, []).append(p)
        assert set(got) == want, (view, tag)
        assert all(len(v) == len(vco.jitter_targets(MODE)) for v in got.values()), (view, tag)


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_sim_within_2x_of_hand_floor_10x_below_200_periods(meas, view):
    n = 0
    for key in ("jitter", "jitter_trnoise"):
        for c, p in points(meas[view], key):
            got = vco.jitter_checks(p)
            assert all(got.values()), (view, c, key, p["f"], got, p["ratio"], p["floor_ratio"], p["periods"])
            assert p["ratio"] == pytest.approx(p["jitter"] / vco.jitter_hand(p["s_i"], p["i1"], p["period"]))
            n += 1
    assert n


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_density_injected_is_the_one_the_noise_analysis_wrote(meas, view):
    """The deck's nutmeg weighting (which sized the sources) against numpy's on the spectrum it
    wrote; the rms per sample against sqrt(S/(2*TS)); the density between the charging source's own
    shot noise and the whole chain's (jitter_shot_bound), in units of 2*q*I1; and the .noise taken in
    the state asked for: the held plate delivers the charging current I1 into the hold (a hold on
    a node that is not the plate carries about nothing; a plate whose switch is on sinks the
    current itself)."""
    for c, p in points(meas[view]) + points(meas[view], "jitter_trnoise"):
        assert 0.9 < p["i_hold"] / p["i1"] < 1.1, (c, p["f"], p["i_hold"], p["i1"])
        assert p["s_i_spectrum"] == pytest.approx(p["s_i"], rel=1e-4), (c, p["f"])
        assert p["na"] == pytest.approx(math.sqrt(p["s_i"] / (2 * p["ts"])), rel=1e-4)
        assert 1.0 < p["s_i_shot"] < vco.jitter_shot_bound(), (c, p["f"], p["s_i_shot"])


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_points_land_near_their_target_f(meas, view):
    """The control currents come from the corner's own sweep: f within 5 % of 50/100/200 kHz."""
    for c in {c for c, _ in points(meas[view])}:
        fs = sorted(p["f"] for cc, p in points(meas[view]) if cc == c)
        for f, want in zip(fs, vco.jitter_targets(MODE)):
            assert f == pytest.approx(want, rel=0.05), (view, c)
