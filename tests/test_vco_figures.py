"""The VCO's figures against independent numbers: the hand law f = I1/(4*C*dV) at every corner and
point, the supply current from the netlist's mirror ratios, the linearity from a second fit, the
tuning on the real chain against the VCO alone, the trim procedure, the drift's sense against the clamp law's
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


def test_tuning_on_the_chain_agrees_with_the_vco_alone(meas):
    """f at the trimmed range's ends on the chain, at the control current the reference really
    delivered, against the same f read off the corner's sweep of the VCO alone on a bench source (a
    second simulation): within 2 %. The second pass ran the code the procedure picked from the
    first, its currents are the first pass's table at that code (within 3 %: there the ends sat on
    a sink at the ICTL pin's voltage), and the procedure's prediction (f taken proportional to the
    end's current from the untrimmed code) is off by what the sweep's own curve says f departs from
    proportionality between those two currents, within 2 % (the extracted curve with the n-wells
    bends by some 6 % over the range: a prediction 7 codes away is 5 % off, as the curve says)."""
    n = 0
    for view in ("sch", "pex"):
        for c, e in corners(meas, view, "tuning").items():
            tu, t8, sw = e["tuning"], e["tuning_untrimmed"], e["sweep"]
            curve = [(p["i"], p["f"]) for p in sw["points"]]
            assert tu["code"] == t8["trim"]["code"], (view, c)
            assert tu["f_lo"] == pytest.approx(vco.f_at(curve, tu["i_lo"]), rel=0.02), (view, c)
            assert tu["f_hi"] == pytest.approx(vco.f_at(curve, tu["i_hi"]), rel=0.02), (view, c)
            tab = t8["codes"][str(tu["code"])]
            assert tu["i_lo"] == pytest.approx(tab["i_lo"], rel=0.03) and tu["i_hi"] == pytest.approx(tab["i_hi"], rel=0.03)
            for end in ("lo", "hi"):
                i0, i1 = t8[f"i_{end}"], tu[f"i_{end}"]
                bend = vco.f_at(curve, i1) / vco.f_at(curve, i0) / (i1 / i0)
                got = tu[f"f_{end}"] / t8["trim"][f"f_{end}"]
                assert got == pytest.approx(bend, abs=0.02), (view, c, end, got, bend)
            n += 1
    assert n >= 6


def table(scale=1.0):
    """A reference's range ends per code like the cell's: I ~ 1/(27 - code) strips."""
    return {c: (scale * 14e-9 * 19 / (27 - c), scale * 98e-9 * 19 / (27 - c)) for c in range(16)}


def test_trim_procedure_on_synthetic_chains():
    """A chain 20 % fast needs a lower code, one 20 % slow a higher one; one 2.5x fast cannot be
    brought into range and says so at code 0; the picked code's predicted ends scale with its
    currents."""
    t = table()
    f_per_a = 2.9e12
    lo8, hi8 = t[8]

    def pick(k):
        return vco.trim(t, k * f_per_a * lo8, k * f_per_a * hi8, 8)
    nominal, fast, slow = pick(1.0), pick(1.2), pick(1 / 1.2)
    assert fast["code"] < nominal["code"] < slow["code"] and nominal["ok"] and fast["ok"] and slow["ok"]
    assert nominal["code"] in nominal["cover"] and len(nominal["cover"]) >= 4
    assert not pick(2.5)["ok"] and pick(2.5)["code"] == 0 and not pick(2.5)["cover"]
    c = nominal["code"]
    assert nominal["f_lo"] == pytest.approx(f_per_a * t[c][0]) and nominal["f_hi"] == pytest.approx(f_per_a * t[c][1])
    assert vco.i_at([(i, f_per_a * i) for i in (1e-8, 1e-7)], vco.f_at([(i, f_per_a * i) for i in (1e-8, 1e-7)], 33e-9)) \
        == pytest.approx(33e-9)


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


def test_monte_carlo_draws_mismatch(meas):
    """The VCO's linearity Monte Carlo at every corner of it (tt in CI, tt and the two extremes in
    the full form): every sample run, the mismatch really drawn, the duty cycle near half."""
    mcs = meas["sch"]["lin_mc"]
    assert sorted(mcs) == sorted(str(spec.runsize("mc_corners", MODE)).split())
    for c, mc in mcs.items():
        assert len(mc["samples"]) == spec.runsize("mc_samples", MODE) and mc["corner"] == c
        f = [s["f_mid"] for s in mc["samples"].values()]
        assert np.std(f) > 0 and mc["f_mid_sigma_pct"] > 0.05       # the kit's mismatch really drawn
        assert all(0.45 < s["duty"] < 0.55 for s in mc["samples"].values())


def test_linearity_row_takes_the_worst_sample_of_every_monte_carlo_corner():
    view = {"corners": {"tt": {"linearity": {"linearity": 2.0}}},
            "lin_mc": {"tt": {"linearity_worst": 3.0}, "ff_bcs": {"linearity_worst": 5.2}}}
    assert vco.figure(view, "vco_linearity") == 5.2 and not spec.passes(spec.row("vco_linearity"), 5.2)
    assert vco.mc_row(view, "vco_linearity") == 5.2
    del view["lin_mc"]["ff_bcs"]
    assert vco.figure(view, "vco_linearity") == 3.0


def test_every_monte_carlo_chain_is_trimmed_into_range(meas):
    """The chain over the Monte Carlo at every corner of it (tt in CI, tt and the two extremes in the
    full form): each sample trimmed by the procedure from its own first pass (the same sample in
    both passes: its code-8 currents agree with the second pass's table), and every sample covers
    50..200 kHz; the worst margins, the codes' histogram and the samples' spread agree with the
    samples."""
    tms = meas["sch"]["tuning_mc"]
    assert sorted(tms) == sorted(str(spec.runsize("mc_corners", MODE)).split())
    for c, tm in tms.items():
        assert tm["n"] == len(tm["samples"]) == spec.runsize("mc_samples", MODE), c
        assert tm["f_lo8_sigma_pct"] > 0.3, c
        for s, x in tm["samples"].items():
            assert x["trimmed"]["code"] == x["trim"]["code"], (c, s)
            assert x["trimmed"]["i_lo"] == pytest.approx(x["codes"][str(x["trimmed"]["code"])]["i_lo"], rel=0.03), (c, s)
            assert x["trimmed"]["f_lo"] <= vco.F_LOW and x["trimmed"]["f_hi"] >= vco.F_HIGH, (c, s)
        assert tm["in_range"] == tm["n"]
        assert tm["f_lo_worst"] == max(x["trimmed"]["f_lo"] for x in tm["samples"].values())
        assert tm["f_hi_worst"] == min(x["trimmed"]["f_hi"] for x in tm["samples"].values())
        assert tm["margin_lo_khz"] == pytest.approx((vco.F_LOW - tm["f_lo_worst"]) * 1e-3) and tm["margin_lo_khz"] >= 0
        assert tm["margin_hi_khz"] == pytest.approx((tm["f_hi_worst"] - vco.F_HIGH) * 1e-3) and tm["margin_hi_khz"] >= 0
        assert sum(tm["codes"].values()) == tm["n"]
        assert tm["codes"] == {k: sum(1 for x in tm["samples"].values() if str(x["trimmed"]["code"]) == k) for k in tm["codes"]}
    assert vco.figure(meas["sch"], "vco_f_low") >= max(tm["f_lo_worst"] for tm in tms.values()) * 1e-3
    assert vco.figure(meas["sch"], "vco_f_high") <= min(tm["f_hi_worst"] for tm in tms.values()) * 1e-3


def test_chain_sigma_against_pelgrom(meas):
    """Issue 13: sigma of f at the range's low end at the untrimmed code over the chain's Monte Carlo
    against its Pelgrom sum (the reference's ILO by hand, the VCO's control mirror, the clamps and
    the timing capacitor from the kit's mismatch cards and the netlist's sizes) at every corner,
    inside the band of its sample count; sample by sample, f's deviation against the hand
    coefficients times the sample's own VCO draws plus its measured I_lo (slope within the band);
    the VCO's draws at the kit's scale, no seed repeating another's."""
    import block_iref as iref
    for c, tm in meas["sch"]["tuning_mc"].items():
        assert iref.sigma_ratio_band(tm["n"]) == pytest.approx(tuple(tm["band"]))
        assert tm["band"][0] <= tm["ratio"] <= tm["band"][1], (c, tm["ratio"], tm["band"])
        assert iref.SLOPE_BAND[0] <= tm["per_sample"]["slope"] <= iref.SLOPE_BAND[1], (c, tm["per_sample"])
        dr = tm["draws"]
        lo, hi = iref.sigma_ratio_band(dr["count"], 1.0)
        assert dr["repeated"] == 0 and lo <= dr["z_rms"] <= hi, (c, dr)


def test_the_c_half_fault_doubles_f_as_the_hand_says(meas):
    """C_timing halved: f at the same control current about doubles (hand: f ~ 1/C; the fixed
    parasitic capacitance keeps it a little under 2)."""
    good, bad = corners(meas)["tt"], meas["fault_c_timing_half"]["corners"]["tt"]
    for p, q in zip(good["sweep"]["points"], bad["sweep"]["points"]):
        assert p["i"] == q["i"] and 1.7 < q["f"] / p["f"] < 2.1, (p["i"], q["f"] / p["f"])


def test_extracted_f_tracks_the_schematic(meas):
    """After RC extraction f moves by less than 10 % at every point from the layout's own parasitics
    (on ~220 fF), beside what the n-well junctions take (the extraction carries them since issue 14:
    their own shift at the corner, benches/vco_wells, is taken off first; it is about -3.5 %, within
    1 % of it at every corner: CI runs that bench at tt alone, and a corner without it takes tt's)."""
    wells = meas["pex"]["wells"]
    for c, e in corners(meas, "pex").items():
        w = np.mean([p["shift_pct"] for p in wells.get(c, wells["tt"])]) / 100.0
        assert -0.06 < w < 0, (c, w)
        for p, q in zip(corners(meas)[c]["sweep"]["points"], e["sweep"]["points"]):
            assert p["i"] == q["i"] and abs(q["f"] / p["f"] - 1 - w) < 0.10, (c, p["i"], q["f"] / p["f"] - 1, w)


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


def test_startup_currents_bracket_the_reference_range(measurements):
    """The start-up bench runs at the sweep grid's ends: below the lowest I_lo and above the highest
    I_hi the reference delivers at any code of any 27 C corner it ran (its codes bench)."""
    grid = [float(x) for x in str(spec.runsize("vco_sweep_currents", MODE)).split()]
    pts = [p for c, e in measurements["iref"]["sch"]["corners"].items() if "codes" in e
           and float(spec.corner(c)["temp"]) == 27.0 for p in e["codes"]["points"]]
    assert pts
    assert grid[0] < min(p["ilo"] for p in pts) and grid[-1] > max(p["ihi"] for p in pts)

