"""The VCO's figures against independent numbers: the hand law f = I1/(4*C*dV) at every corner and
point, the supply current from the netlist's mirror ratios, the linearity from a second fit, the
tuning runs against the sweep they were picked from, the drift's sense against the clamp law's
temperature dependence, the C/2 fault against the hand's 1/C; and each of the block's own gates
(spec/limits.csv) on synthetic values just inside and just past its limit."""
import math
import os
import re

import numpy as np
import pytest

import block_vco as vco
import spec
from conftest import MODE, RUN

LIM = spec.limits("vco")
COND = spec.conditions()


@pytest.fixture(scope="module")
def meas(measurements):
    """The VCO's measurements."""
    return measurements["vco"]


def corners(meas, view="sch", what="sweep"):
    return {c: e for c, e in meas[view]["corners"].items() if what in e}


# ---- the hand law ----

def test_hand_law_holds_at_every_corner_and_point(meas):
    """sim/hand inside [min, max] of spec/limits.csv everywhere: a factor of 2 either way fails."""
    n = 0
    for c, e in corners(meas).items():
        for p in e["sweep"]["points"]:
            r = p["f"] / p["f_hand"]
            assert spec.limit_passes("vco_hand_ratio_min", r) and spec.limit_passes("vco_hand_ratio_max", r), (c, p)
            # the same point with the hand off by 2 in either direction fails the gate
            assert not (spec.limit_passes("vco_hand_ratio_min", r / 2) and spec.limit_passes("vco_hand_ratio_max", r / 2))
            assert not (spec.limit_passes("vco_hand_ratio_min", r * 2) and spec.limit_passes("vco_hand_ratio_max", r * 2))
            n += 1
    assert n >= 3 * len(str(spec.runsize("vco_sweep_currents", MODE)).split())


@pytest.mark.parametrize("name,inside,past", [("vco_hand_ratio_min", 0.801, 0.799), ("vco_hand_ratio_max", 1.599, 1.601)])
def test_hand_ratio_gates_just_past_their_limits(name, inside, past):
    assert LIM[name]["value"] in (0.8, 1.6)
    assert spec.limit_passes(name, inside) and not spec.limit_passes(name, past)


def test_f_rises_with_control_current_in_sim_and_hand(meas):
    """Sense of the slope: f and the hand f both rise with I_ctl at every corner, and their log
    slopes agree (f ~ I^a with a near 1)."""
    for c, e in corners(meas).items():
        pts = sorted(e["sweep"]["points"], key=lambda p: p["i"])
        li = np.log([p["i"] for p in pts])
        a_sim = np.polyfit(li, np.log([p["f"] for p in pts]), 1)[0]
        a_hand = np.polyfit(li, np.log([p["f_hand"] for p in pts]), 1)[0]
        assert 0.8 < a_sim < 1.1 and 0.8 < a_hand < 1.1, (c, a_sim, a_hand)
        assert abs(a_sim - a_hand) < 0.05, c


def test_the_named_terms_explain_the_residual(meas):
    """The terms sized from the waveform multiply to the simulated/hand ratio at that point, and
    each term is a small correction (none hides a factor of 2)."""
    t = meas["sch"]["corners"]["tt"]["sweep"]["terms"]
    facs = [t["dv_hand"] / t["dv_d"], t["dv_d"] / t["dv_g"], t["dv_g"] / (t["vc_pp"] / 2), t["c_hand"] / t["c_eff"],
            t["vc_pp"] / t["ramp"]]
    assert math.prod(facs) == pytest.approx(t["f_sim"] / t["f_hand"], rel=0.03)
    assert all(0.8 < f < 1.35 for f in facs), facs
    # the ramp's effective capacitance is the drawn one plus a few % of parasitics, never less
    assert 1.0 <= t["c_eff"] / t["c_hand"] < 1.1


def test_clamp_law_is_weak_inversion(meas):
    """The clamp device's fitted slope factor is a weak-inversion n and the fit is good (the hand
    dV rests on it)."""
    for c, e in corners(meas, what="clamp").items():
        law = e["clamp"]
        assert 1.1 < law["n"] < 1.7 and law["fit_residual_mv"] < 10.0, (c, law)


# ---- repeatability, start-up, supply ----

@pytest.mark.parametrize("view", ["sch", "pex"])
def test_period_is_repeatable(meas, view):
    for c, e in corners(meas, view).items():
        rep = e["sweep"]["repeat"]
        assert spec.limit_passes("vco_period_repeat", rep["error_pct"]), (view, c, rep)
    assert spec.limit_passes("vco_period_repeat", 0.0999) and not spec.limit_passes("vco_period_repeat", 0.1001)


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_startup_reaches_full_swing_at_every_corner_and_both_ends(meas, view):
    got = corners(meas, view, "startup")
    assert set(got) == {c["name"] for c in spec.corners(MODE, next(b for b in spec.benches("vco") if b["bench"] == "vco_startup")[view])}
    for c, e in got.items():
        assert len(e["startup"]) == 2
        for i, r in e["startup"].items():
            assert r is not None and spec.limit_passes("vco_startup_periods", r["periods"]), (view, c, i, r)
    assert not spec.limit_passes("vco_startup_periods", None)
    lim = LIM["vco_startup_periods"]["value"]
    assert spec.limit_passes("vco_startup_periods", lim) and not spec.limit_passes("vco_startup_periods", lim + 0.01)


def test_startup_counts_periods_on_a_synthetic_waveform(tmp_path):
    """A sine whose amplitude grows to full at a known time after the ramp: the count is that time
    in periods (catches an edge swapped or a count from the wrong end)."""
    t = np.linspace(0, 200e-6, 200001)
    f, t_ramp, t_full = 100e3, 10e-6, 40e-6
    amp = np.clip((t - t_ramp) / (t_full - t_ramp), 0.05, 1.0)
    np.savetxt(tmp_path / "w", np.column_stack([t, amp * np.sin(2 * np.pi * f * t)]))
    r = vco.startup(str(tmp_path / "w"), t_ramp)
    # half periods of 5 us peak at 2.5 us into each; the amplitude reaches 90 % at 37 us, so the
    # half period 35..40 us (peak 37.5 us) is the first at full swing and the one that ends at 35 us
    # the last short of it: 25 us = 2.5 periods after the ramp
    assert r["periods"] == pytest.approx(2.5, abs=0.01) and r["period"] == pytest.approx(1 / f, rel=1e-3)


def test_supply_against_the_netlist_mirror_ratios(meas):
    """The whole VCO's current at every linearity point against I_ctl times the netlist's mirror
    ratios (flow/block_vco.py hand_supply), within 5 %; and the 200 kHz gate."""
    for c, e in corners(meas, what="linearity").items():
        for p in e["linearity"]["points"]:
            assert p["supply"] == pytest.approx(vco.hand_supply(p["i"]), rel=0.05), (c, p)
        assert spec.limit_passes("vco_supply_200k", e["linearity"]["supply_200k"]), c
    lim = LIM["vco_supply_200k"]["value"]
    assert spec.limit_passes("vco_supply_200k", lim * 0.999) and not spec.limit_passes("vco_supply_200k", lim * 1.001)


# ---- linearity, grid and trim ----

def test_linearity_grid_reaches_50_and_200_khz(meas):
    # the issue's "at least 13 points" in both forms
    assert min(spec.runsize("vco_lin_points", m) for m in ("ci", "full")) >= 13
    for view in ("sch", "pex"):
        for c, e in corners(meas, view, "linearity").items():
            li = e["linearity"]
            assert len(li["points"]) == spec.runsize("vco_lin_points", MODE)
            for f, want in ((li["f_first"], vco.F_LOW), (li["f_last"], vco.F_HIGH)):
                assert spec.limit_passes("vco_lin_grid_cover", abs(f / want - 1) * 100), (view, c, f)
            i = [p["i"] for p in li["points"]]
            assert np.allclose(np.diff(i), (i[-1] - i[0]) / (len(i) - 1), rtol=1e-3)


def test_linearity_against_a_second_fit(meas):
    """The gated deviation, recomputed with numpy's lstsq on the same points."""
    for c, e in corners(meas, what="linearity").items():
        pts = e["linearity"]["points"]
        i, f = np.array([p["i"] for p in pts]), np.array([p["f"] for p in pts])
        (b, a), *_ = np.linalg.lstsq(np.column_stack([i, np.ones_like(i)]), f, rcond=None)
        assert e["linearity"]["linearity"] == pytest.approx(np.max(np.abs(f - a - b * i) / f) * 100, rel=1e-6)


def test_linearity_of_a_known_bow():
    """f = I*(1 + 0.03*x^2) on a uniform grid: the straight line misses by a known amount."""
    i = np.linspace(20e-9, 80e-9, 13)
    x = (i - 50e-9) / 30e-9
    f = 2.5e12 * i * (1 + 0.03 * x ** 2)
    (b, a), *_ = np.linalg.lstsq(np.column_stack([i, np.ones_like(i)]), f, rcond=None)
    want = np.max(np.abs(f - a - b * i) / f) * 100
    assert vco.linearity(list(zip(i, f)))["linearity"] == pytest.approx(want) and 1.0 < want < 4.0


def test_tuning_runs_agree_with_the_sweep_they_were_picked_from(meas):
    """f at the chosen code's range ends, simulated, against the same f read off the corner's sweep
    (a second simulation at other currents): within 2 %."""
    for view in ("sch", "pex"):
        for c, e in corners(meas, view, "tuning").items():
            tu, sw = e["tuning"], e["sweep"]
            curve = [(p["i"], p["f"]) for p in sw["points"]]
            assert tu["code"] == sw["trim"]["code"]
            assert tu["i_lo"] == pytest.approx(vco.trim_k(tu["code"]) * COND["vco_i_lo"], rel=1e-4)
            assert tu["i_hi"] == pytest.approx(vco.trim_k(tu["code"]) * COND["vco_i_hi"], rel=1e-4)
            assert tu["f_lo"] == pytest.approx(vco.f_at(curve, tu["i_lo"]), rel=0.02), (view, c)
            assert tu["f_hi"] == pytest.approx(vco.f_at(curve, tu["i_hi"]), rel=0.02), (view, c)


def test_trim_procedure_on_synthetic_curves():
    """A curve 20 % fast needs a lower code, one 20 % slow a higher one; one that no code can bring
    into range says so; f_at and i_at are inverse."""
    base = [(i, 2.6e12 * i) for i in np.geomspace(5e-9, 300e-9, 12)]
    nominal = vco.trim(base)
    fast = vco.trim([(i, 1.2 * f) for i, f in base])
    slow = vco.trim([(i, f / 1.2) for i, f in base])
    assert fast["code"] < nominal["code"] < slow["code"] and nominal["ok"] and fast["ok"] and slow["ok"]
    # a curve 2.5x fast is out of reach: k(0)*I_lo still gives more than 50 kHz
    assert not vco.trim([(i, 2.5 * f) for i, f in base])["ok"]
    assert vco.trim([(i, 2.5 * f) for i, f in base])["code"] == 0
    assert vco.i_at(base, vco.f_at(base, 33e-9)) == pytest.approx(33e-9)
    assert vco.trim_k(8) == 1.0 and vco.trim_k(9) == pytest.approx(1 + COND["vco_trim_lsb"])


def test_trim_code_sense_across_corners(meas):
    """The slow corner (high C, slow devices) is trimmed up, the fast one down (min for max)."""
    sch = corners(meas, what="tuning")
    assert sch["ss_wcs"]["tuning"]["code"] >= sch["tt"]["tuning"]["code"] >= sch["ff_bcs"]["tuning"]["code"]
    assert sch["ss_wcs"]["tuning"]["code"] > sch["ff_bcs"]["tuning"]["code"]


# ---- drift, Monte Carlo, fault, extraction ----

def test_drift_sense_agrees_with_the_clamp_law(meas):
    """The clamp's dV at fixed current falls with temperature (clamp law fitted at each
    temperature): the hand f rises, and so must the simulated f; magnitudes within a factor 2."""
    cs = meas["sch"]["corners"]
    hand = {}
    for c in ("tt_m40", "tt", "tt_125"):
        hand[cs[c]["drift"]["temp"]] = vco.hand_f(COND["vco_i_drift"], spec.corner(c)["cap"], cs[c]["clamp"])["f"]
    sim = {float(k): v for k, v in meas["sch"]["drift"]["f"].items()}
    ds, dh = sim[125.0] / sim[-40.0] - 1, hand[125.0] / hand[-40.0] - 1
    assert ds * dh > 0 and 0.5 < ds / dh < 2.0, (ds, dh)


def test_monte_carlo_draws_mismatch_and_every_sample_trims(meas):
    mc = meas["sch"]["mc"]
    assert len(mc["samples"]) == spec.runsize("mc_samples", MODE) and mc["corner"] == spec.runsize("mc_corner", MODE)
    f = [s["f_mid"] for s in mc["samples"].values()]
    assert np.std(f) > 0 and mc["f_mid_sigma_pct"] > 0.05       # the kit's mismatch really drawn
    assert mc["all_trimmable"]
    assert all(0.45 < s["duty"] < 0.55 for s in mc["samples"].values())


def test_the_c_half_fault_doubles_f_as_the_hand_says(meas):
    """C_timing halved: f at the same control current about doubles (hand: f ~ 1/C; the fixed
    parasitic capacitance keeps it a little under 2)."""
    good, bad = corners(meas)["tt"], meas["fault_c_timing_half"]["corners"]["tt"]
    for p, q in zip(good["sweep"]["points"], bad["sweep"]["points"]):
        assert p["i"] == q["i"] and 1.7 < q["f"] / p["f"] < 2.1, (p["i"], q["f"] / p["f"])


def test_extracted_f_tracks_the_schematic(meas):
    """After RC extraction f moves by less than 10 % at every point (layout parasitics on ~220 fF)."""
    for c, e in corners(meas, "pex").items():
        for p, q in zip(corners(meas)[c]["sweep"]["points"], e["sweep"]["points"]):
            assert p["i"] == q["i"] and abs(q["f"] / p["f"] - 1) < 0.10, (c, p["i"])


# ---- more independent cross-checks and the remaining gates ----

def test_linearity_against_the_hand_law(meas):
    """The bow of f(I) comes from the clamp's dV growing as ln(I): the hand law on the same grid
    bows as much, within a factor 1.5 (a factor of 2 or a flat hand fails)."""
    for c, e in corners(meas, what="linearity").items():
        law = meas["sch"]["corners"][c]["clamp"]
        pts = [(p["i"], vco.hand_f(p["i"], spec.corner(c)["cap"], law)["f"]) for p in e["linearity"]["points"]]
        hand = vco.linearity(pts)["linearity"]
        assert 1 / 1.5 < e["linearity"]["linearity"] / hand < 1.5, (c, e["linearity"]["linearity"], hand)


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_settled_swing_against_the_clamp_law(meas, view):
    """The settled differential amplitude of the start-up runs is the follower swing, i.e. the
    clamp's dV at the on-side clamp current (hand: n*UT*ln(I_clamp/I0), clamp DC bench): within 15 %."""
    m = vco.mirror_ratios()
    for c, e in corners(meas, view, "startup").items():
        law = meas["sch"]["corners"][c]["clamp"]
        for i, r in e["startup"].items():
            i_clamp = float(i) * (2 * m["i1"] - m["ip"])
            dv = law["n"] * law["ut"] * math.log(i_clamp / law["i0"])
            assert r["amplitude"] == pytest.approx(dv, rel=0.15), (view, c, i, r["amplitude"], dv)


def test_linearity_grid_gate_just_past_its_limit():
    lim = LIM["vco_lin_grid_cover"]["value"]
    assert spec.limit_passes("vco_lin_grid_cover", lim - 0.01) and not spec.limit_passes("vco_lin_grid_cover", lim + 0.01)


def test_the_issue_limits_are_the_ones_in_force():
    """spec/limits.csv holds the issue's own numbers: 1 uA at 200 kHz, 0.1 % repeatability."""
    assert LIM["vco_supply_200k"]["value"] == 1e-6 and LIM["vco_supply_200k"]["kind"] == "max"
    assert LIM["vco_period_repeat"]["value"] == 0.1 and LIM["vco_period_repeat"]["kind"] == "max"
    assert LIM["vco_startup_periods"]["kind"] == "max" and LIM["vco_hand_ratio_min"]["kind"] == "min"
