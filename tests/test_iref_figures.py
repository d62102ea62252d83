"""The reference's figures against independent numbers: the hand law I = UT*ln(K)/R(code) at every
code, corner and temperature (and the same law with n, which must fail), the trim law code by code,
the outputs against the netlist's mirror ratios, the start-up's end against the dc operating point,
the PD's full scale and the core budget against hand sums of the blocks, the planted faults
against what they do to the circuit; each gate on synthetic values just inside and just past."""
import math
import os
import re

import numpy as np
import pytest

import block_gilbert_pd as pd
import block_iref as iref
import block_vco as vco
import kit
import netlist
import spec
from conftest import MODE, RUN
from measure import part_dirs

LIM = spec.limits("iref")
COND = spec.conditions()


@pytest.fixture(scope="module")
def meas(measurements):
    return measurements["iref"]


def corners(meas, view="sch", what="codes"):
    return {c: e for c, e in meas[view]["corners"].items() if what in e}


def ratio_passes(r):
    return spec.limit_passes("iref_hand_ratio_min", r) and spec.limit_passes("iref_hand_ratio_max", r)


# ---- the hand law ----

def test_hand_law_at_every_code_corner_and_temperature(meas):
    """Simulated core current over UT*ln(K)/R(code) inside the gates everywhere, schematic and
    extracted; the same point with the hand off by 2 either way fails."""
    n = 0
    for view in ("sch", "pex"):
        for c, e in corners(meas, view).items():
            for p in e["codes"]["points"]:
                r = p["core"] / p["hand"]
                assert ratio_passes(r), (view, c, p["code"], r)
                assert not ratio_passes(r / 2) and not ratio_passes(r * 2)
                n += 1
    assert n >= 16 * 3 * 2


def test_n_cancels_and_the_law_with_n_fails(meas, measurements):
    """Both K-pair bulks on VSS: I*R = UT*ln(K), not n*UT*ln(K). With n of the same hv nmos (fitted
    by the VCO's clamp bench at that corner) the hand would be n times higher and fail the gate."""
    clamp = measurements["vco"]["sch"]["corners"]
    for c, e in corners(meas).items():
        nval = clamp[c]["clamp"]["n"]
        assert 1.2 < nval < 1.6
        for p in e["codes"]["points"]:
            assert ratio_passes(p["core"] / p["hand"])
            assert not ratio_passes(p["core"] / (nval * p["hand"])), (c, p["code"])


def test_the_netlist_walk_finds_the_cell():
    """K from the widths, 27 equal strips, bits 0..3 shorting 1, 2, 4, 8 of them: R(code) is then
    (27 - code) strips, whatever order the netlist lists them in."""
    st = iref.structure()
    assert st["K"] == pytest.approx(8.0)
    assert len(st["chain"]) == 27
    assert [len(st["switches"][b]["strips"]) for b in range(4)] == [1, 2, 4, 8]
    one = kit.rppd_resistance(0.5e-6, 56e-6, "res_typ")
    for code in iref.codes():
        assert iref.hand_r(code, "res_typ") == pytest.approx((27 - code) * one, rel=1e-9)
    assert iref.codes() == list(range(16)) and iref.trim_bits() == ["T0", "T1", "T2", "T3"]


def test_trim_law_code_by_code(meas):
    """I(code)/I(8) simulated against R(8)/R(code) by hand within the gate; with bits 0 and 1
    swapped in the hand law the error is far past it (the check can tell a swapped bit)."""
    def swapped(code):
        b0, b1 = code & 1, (code >> 1) & 1
        return (code & ~3) | (b0 << 1) | b1
    for view in ("sch", "pex"):
        for c, e in corners(meas, view).items():
            cs = e["codes"]
            assert spec.limit_passes("iref_law_error", cs["law_err_max"]), (view, c)
            corner = spec.corner(c)
            nom = iref.hand_current(8, corner["res"], float(corner["temp"]))
            worst = max(abs(p["law_sim"] / (iref.hand_current(swapped(p["code"]), corner["res"],
                                                              float(corner["temp"])) / nom) - 1) * 100
                        for p in cs["points"])
            assert not spec.limit_passes("iref_law_error", worst), (view, c, worst)


# ---- steps, range, outputs, own current ----

def test_every_code_step_is_monotonic_and_resolves(meas):
    for view in ("sch", "pex"):
        for c, e in corners(meas, view).items():
            cs = e["codes"]
            assert spec.limit_passes("iref_step_min", cs["step_min"]), (view, c)
            assert spec.limit_passes("iref_step_max", cs["step_max"]), (view, c)
            # the range by hand: R(0)/R(15) = 27/12, the K pair's I*R rising with current adds a little
            assert cs["range"]["ihi"] == pytest.approx(27 / 12, rel=0.06), (view, c)
    mcs = meas["sch"].get("codes_mc")
    assert mcs and all(spec.limit_passes("iref_step_min", mc["step_min"]) and spec.limit_passes("iref_step_max", mc["step_max"])
                       for mc in mcs.values())


def test_outputs_follow_the_netlist_mirror_ratios(meas):
    """ILO, IHI, IPD, IVB over the core branch against the pmos W/L ratios of the netlist, within 6 %
    (each output sits at its input's voltage, the diode at its own Vsg)."""
    m = iref.mirror()
    assert iref.OUTPUTS == ("ilo", "ihi", "ipd", "ivb")
    assert (m["ilo"], m["ihi"], m["ipd"], m["ivb"]) == pytest.approx((1 / 8, 7 / 8, 4.0, 1 / 4))
    for c, e in corners(meas).items():
        for p in e["codes"]["points"]:
            for k in iref.OUTPUTS:
                assert p[k] / p["core"] == pytest.approx(m[k], rel=0.06), (c, p["code"], k)


def test_own_current_is_its_branches_and_the_vco_outputs(meas):
    """The cell's own current (VDD less what IPD and IVB deliver to the PD and the VCO buffer)
    against the hand sum of its paths: the two core branches, the cascode's bias leg, ILO and IHI,
    each at the netlist's mirror ratio of IPD (which the codes bench measures apart), within 6 %,
    and within the gate (MVB, an output, is not an inner branch). The start-up adds
    nothing: its KICK node sits at VSS, so MS1 (gate on KICK) is off."""
    m = iref.mirror()
    assert m["inner"] == pytest.approx(2 + 1 / 8)
    for view in ("sch", "pex"):
        for c, e in corners(meas, view).items():
            for p in e["codes"]["points"]:
                assert p["own"] == pytest.approx((m["inner"] + m["ilo"] + m["ihi"]) / m["ipd"] * p["ipd"], rel=0.06), (view, c)
                if view == "sch":
                    assert abs(p["vkick"]) < 0.01, (c, p["code"], p["vkick"])
            assert spec.limit_passes("iref_own_current", e["codes"]["own_max"]), (view, c)


# ---- start-up ----

def test_startup_settles_and_ends_on_the_operating_point(meas):
    """Every ramp and code settles within the gate, and the transient's end value is the dc
    operating point of the codes bench (a second simulation) within 1 %."""
    n = 0
    for view in ("sch", "pex"):
        for c, e in corners(meas, view, "startup").items():
            for r in e["startup"]:
                assert spec.limit_passes("iref_settle_time", r["settle"]), (view, c, r)
                assert r["i_end"] == pytest.approx(r["target"], rel=0.01)
                n += 1
    assert n >= 4 * 3


def test_settle_on_synthetic_waveforms(tmp_path):
    """A first-order rise from t0 with time constant tau enters the 1 % band tau*ln(100) later; a
    reference that never starts never settles."""
    t = np.linspace(0, 60e-6, 60001)
    t0, tau, target, ramp = 12e-6, 2e-6, 14e-9, 10e-6
    i = np.where(t < t0, 0.0, target * (1 - np.exp(-(t - t0) / tau)))
    path = tmp_path / "w.txt"
    np.savetxt(path, np.column_stack([t, i, np.full_like(t, 3.3)]))
    s = iref.settle(str(path), ramp, target)
    assert s["settle"] == pytest.approx(t0 + tau * math.log(100) - ramp, rel=1e-3)
    assert s["t_start"] == pytest.approx(t0 + tau * math.log(2), rel=1e-3)
    np.savetxt(path, np.column_stack([t, np.full_like(t, 1e-13), np.full_like(t, 3.3)]))
    assert math.isinf(iref.settle(str(path), ramp, target)["settle"])


def test_without_its_start_up_the_reference_stays_at_zero(measurements):
    """The start-up removed: at some corner and ramp the reference stays in its zero-current state
    (the state exists: the start-up is needed)."""
    runs = [r for e in measurements["iref"]["fault_iref_startup_removed"]["corners"].values() for r in e.get("startup", [])]
    assert runs and any(abs(r["i_end"]) < 0.01 * r["target"] for r in runs)


# ---- line and temperature ----

def test_line_and_temperature_sweeps_agree_with_the_codes_bench(meas):
    """The temperature sweep's 27 C point and the codes bench at code 8 are the same operating point
    from two decks; the line sensitivity is a few %/V, not a sign error of tens."""
    for c, e in corners(meas, what="temp").items():
        nom = next(p for p in e["codes"]["points"] if p["code"] == iref.code_nom())
        t = e["temp"]
        i27 = float(np.interp(27.0, [p["temp"] for p in t["points"]], [p["ilo"] for p in t["points"]]))
        assert i27 == pytest.approx(nom["ilo"], rel=0.01), c
    for c, e in corners(meas, what="line").items():
        for k, v in e["line"].items():
            assert 0 < v < 10, (c, k, v)
    for view in ("sch", "pex"):
        for c, e in corners(meas, view, "line").items():
            nom = next(p for p in e["codes"]["points"] if p["code"] == iref.code_nom())
            assert e["line_mid"]["ilo"] == pytest.approx(nom["ilo"], rel=1e-3), (view, c)
            # the figure (end points of three operating points) against the slope fitted to the
            # same span's dc sweep (13 points): a factor 2 or a sign flip in the figure fails
            assert e["line_fit"]["points"] >= 13
            assert e["line"]["ilo"] == pytest.approx(e["line_fit"]["ilo"], rel=0.10), (view, c)


def test_temperature_is_ptat_like_the_hand(meas):
    """The current rises with temperature in simulation and by hand (UT*ln(K)/R with rppd's tempco),
    and the two rises agree within 10 %."""
    for c, e in corners(meas, what="temp").items():
        t = e["temp"]
        assert t["ratio_hot_cold"] > 1 and t["hand_ratio_hot_cold"] > 1
        assert t["ratio_hot_cold"] == pytest.approx(t["hand_ratio_hot_cold"], rel=0.10), c
    tt = {c: e["codes"]["points"][8]["core"] for c, e in corners(meas).items() if c in ("tt_m40", "tt", "tt_125")}
    assert tt["tt_m40"] < tt["tt"] < tt["tt_125"]


# ---- the PD from the reference, the core budget ----

def test_pd_full_scale_against_the_hand(meas):
    """From the reference: 2*IPD (the PD's 1:2 tail mirror from its netlist) times its loads by hand;
    from the bench source: the PD's own hand full scale. Within 3 %, and the reference's spread over
    the corners is a fraction of the source's."""
    insts = netlist.instances(pd.SCH, pd.CELL)
    for c, e in corners(meas, what="pd_fs").items():
        res = spec.corner(c)["res"]
        r = 0.5 * (pd.load_resistance(insts, "OUTP", res) + pd.load_resistance(insts, "OUTN", res))
        x = e["pd_fs"]
        assert x["ref"] == pytest.approx(x["ipd"] * pd.mirror_ratio(insts) * r, rel=0.03), c
        assert x["src"] == pytest.approx(pd.hand_full_scale(res)["full_scale"], rel=0.03), c
    s = meas["sch"]["pd_fs_spread"]
    assert s["ref"]["spread_pct"] < s["src"]["spread_pct"] / 4


def test_core_budget_against_the_blocks_by_hand(meas):
    """Each block's part of the core current against a hand sum: the PD takes IPD and its tail
    (1 + the netlist's mirror ratio times IPD); the VCO its hand supply at its control current
    (flow/block_vco.py hand_supply); the VCO buffer its hand supply at IVB (block_iref's
    buffer_hand_supply: 10 x IVB from its netlist); the reference its own current less IHI from the
    codes bench (a second simulation) at the same corner and code. And the total is the four."""
    ratio = pd.mirror_ratio(netlist.instances(pd.SCH, pd.CELL))
    n = 0
    for view in ("sch", "pex"):
        for c, e in corners(meas, view, "core").items():
            # the reference's part: its own current less IHI, which the VCO part counts
            own = {p["code"]: p["own"] - p["ihi"] for p in (e.get("codes") or {}).get("points", [])}
            for code, p in e["core"].items():
                assert p["total"] == pytest.approx(p["pd"] + p["vco"] + p["buf"] + p["iref"], rel=1e-9)
                assert p["buf"] == pytest.approx(iref.buffer_hand_supply(p["ivb"]), rel=0.05), (view, c, code)
                assert p["pd"] == pytest.approx((1 + ratio) * p["ipd"], rel=0.03), (view, c, code)
                assert p["vco"] == pytest.approx(vco.hand_supply(p["ihi"]), rel=0.05), (view, c, code)
                if own:
                    assert p["iref"] == pytest.approx(own[int(code)], rel=0.03), (view, c, code)
                n += 1
    assert n >= 2 * 3


def test_core_bench_runs_the_highest_current_code():
    """core_current is gated at the code with every trim bit high (the most current any trim gives),
    read from the netlist's trim pins, and the bench runs it."""
    assert int(COND["core_code"]) == max(iref.codes()) == 2 ** len(iref.trim_bits()) - 1
    deck = open(os.path.join(RUN, "sch", "core_current.tt.nom", "deck.cir")).read()
    assert re.search(rf"^\s*foreach code {max(iref.codes())} {iref.code_nom()}$", deck, re.M)


MC_CORNERS = str(spec.runsize("mc_corners", MODE)).split()


def test_codes_monte_carlo_draws_mismatch_and_stays_monotonic(meas):
    """At every Monte Carlo corner (tt in CI, tt and the two extremes in the full form): the form's
    samples, every sample monotonic, each output's sigma at every code inside a sane band, the gates."""
    mcs = meas["sch"]["codes_mc"]
    assert sorted(mcs) == sorted(MC_CORNERS)
    for c, mc in mcs.items():
        assert mc["n"] == spec.runsize("mc_samples", MODE) and mc["monotonic"] == mc["n"], c
        assert mc["seeds"] == list(range(int(spec.runsize("mc_seed0", MODE)), int(spec.runsize("mc_seed0", MODE)) + mc["n"]))
        assert all(0.2 < s < 10 for o in iref.OUTPUTS for s in mc["sigma_pct"][o].values()), c
        assert spec.limit_passes("iref_step_min", mc["step_min"]) and spec.limit_passes("iref_own_current", mc["own_max"])
        assert mc["step_min"] == min(s["step_min"] for s in mc["samples"].values())


def test_core_monte_carlo_draws_mismatch(meas):
    cms = meas["sch"]["core_mc"]
    assert sorted(cms) == sorted(MC_CORNERS)
    for c, cm in cms.items():
        assert cm["n"] == spec.runsize("mc_samples", MODE), c
        assert cm["worst"]["total"] == max(cm["totals"].values()) > cm["mean_top"], c
    assert iref.figure(meas["sch"], "core_current") >= max(cm["worst"]["total"] for cm in cms.values()) * 1e6


# ---- the Monte Carlo sigma against its Pelgrom estimate (issue 13) ----

def band_holds(ratio, band):
    return ratio is not None and band[0] <= ratio <= band[1]


def test_ratio_band_catches_a_factor_two_from_forty_samples():
    """The band of sim/Pelgrom: with 40 samples a factor 2 either way falls outside it (so the full
    form catches a Monte Carlo sigma off by 2); with CI's 8 it does not, which is why CI holds the
    hand coefficients sample by sample (slope) and the draws against the kit's sigma instead."""
    lo, hi = iref.sigma_ratio_band(40)
    assert 0.5 < lo < 0.7 and 1.4 < hi < 2.0
    lo8, hi8 = iref.sigma_ratio_band(8)
    assert lo8 < 0.5 and hi8 > 2.0
    assert iref.SLOPE_BAND[0] > 0.5 and iref.SLOPE_BAND[1] < 2.0
    # 40-sample sigmas of a true sigma 1 land in the band; one whose true sigma is 2 or 0.5 (a
    # Monte Carlo off by a factor 2) falls outside it in at least 9 of 10 sets (and every output at
    # every corner is held: the three outputs and three corners rarely all miss)
    rng = np.random.default_rng(13)
    r = np.array([np.std(rng.normal(0.0, 1.0, 40), ddof=1) for _ in range(2000)])
    assert np.mean([band_holds(x, (lo, hi)) for x in r]) > 0.995
    assert np.mean([band_holds(2.0 * x, (lo, hi)) for x in r]) < 0.1
    assert np.mean([band_holds(0.5 * x, (lo, hi)) for x in r]) < 0.1
    # a slope of 2 (every coefficient twice the truth) is caught, a slope of 1 passes
    pred = rng.normal(0.0, 0.02, 8)
    assert iref.sample_slope(pred, pred)["slope"] == pytest.approx(1.0)
    assert not band_holds(iref.sample_slope(2.0 * pred, pred)["slope"], iref.SLOPE_BAND)
    assert not band_holds(iref.sample_slope(0.5 * pred, pred)["slope"], iref.SLOPE_BAND)


def test_pelgrom_terms_follow_the_kit_and_the_netlist():
    """The hand sigma's inputs: each device's sigma(VT) is the kit's delvto_mm over sqrt(W*L) of the
    netlist (MN1 16x4 um: 7 mV/8 = 0.875 mV), the resistor's the rppd card's three terms over the
    strips in the path (fewer strips at a higher code: larger), and in weak inversion the pair's
    coefficient is 1/(n*UT*ln K) (a synthetic op with g1 = g2 = 1/(n*UT), gs2 = 1/UT, VS = UT*ln K)."""
    d = iref.pelgrom_devices()
    assert iref.sigma_vt(d["n1"]) == pytest.approx(kit.mos_mismatch("sg13_hv_nmos")["delvto"] / 8.0)
    assert iref.sigma_r(15) > iref.sigma_r(8) > iref.sigma_r(0) > 0
    ut, n, K = 0.02585, 1.34, iref.structure()["K"]
    op = {}
    for k, i in d.items():
        key = iref.probe_key(i)
        op[f"gm_{key}"], op[f"id_{key}"] = 1e-7 / (n * ut), 1e-7
    k2 = iref.probe_key(d["n2"])
    op[f"gmb_{k2}"], op[f"gds_{k2}"] = 1e-7 / ut - 1e-7 / (n * ut), 0.0
    t = iref.pelgrom_terms(op, ut * math.log(K), 8)
    assert t["core"]["n1"] == pytest.approx(1.0 / (n * ut * math.log(K)))
    assert t["ihi"]["ihi"] == pytest.approx(-1.0 / (n * ut))          # the output device's own draw


def test_codes_sigma_against_pelgrom(meas):
    """Issue 13: the sigma of ILO, IHI, IPD and IVB at code 0, 8 and 15 over the Monte Carlo against the
    Pelgrom sum from the kit's mismatch parameters at every Monte Carlo corner, inside the band of
    its sample count (full form: a factor 2 is outside); the draws' scale against the kit's sigma
    (pooled over the devices: tight even with 8 samples) and IHI's deviation sample by sample
    against the hand coefficients times the sample's own draws (slope within SLOPE_BAND)."""
    for c, mc in meas["sch"]["codes_mc"].items():
        for o in iref.OUTPUTS:
            for code, r in mc["ratio"][o].items():
                assert band_holds(r, mc["band"]), (c, o, code, r, mc["band"])
        dr = mc["draws"]
        assert dr["repeated"] == 0 and band_holds(dr["z_rms"], iref.sigma_ratio_band(dr["count"], 1.0)), (c, dr)
        assert band_holds(mc["per_sample"]["slope"], iref.SLOPE_BAND), (c, mc["per_sample"])
        assert mc["per_sample"]["residual"] < 0.3, (c, mc["per_sample"])
        if mc["n"] >= 30:
            assert mc["band"][0] > 0.5 and mc["band"][1] < 2.0


def test_core_sigma_against_pelgrom(meas):
    """The core current's sigma at its worst code against the Pelgrom sum, at every Monte Carlo
    corner; sample by sample against the measured reference currents and the tail's and VCO's draws."""
    for c, cm in meas["sch"]["core_mc"].items():
        assert band_holds(cm["ratio"], cm["band"]), (c, cm["ratio"], cm["band"])
        assert band_holds(cm["per_sample"]["slope"], iref.SLOPE_BAND), (c, cm["per_sample"])


def test_two_seeds_give_different_operating_points(meas):
    """The kit's mismatch is really drawn, per seed: samples 1 and 2 differ in IHI at code 8 by more
    than 0.1 % (sigma is about 2 %), no two samples of a corner share IHI or their draws, and the
    Monte Carlo parts' decks split the seeds without overlap (each part's setseed list, rendered by
    flow/sim.tcl, is its own share of mc_seed0 .. mc_seed0 + n - 1, seeded with reset)."""
    c8 = iref.code_nom()
    for c, mc in meas["sch"]["codes_mc"].items():
        s = mc["samples"]
        a, b = s[str(mc["seeds"][0])][f"ihi{c8}"], s[str(mc["seeds"][1])][f"ihi{c8}"]
        assert abs(a / b - 1.0) > 1e-3, (c, a, b)
        v = sorted(x[f"ihi{c8}"] for x in s.values())
        assert all(q / p - 1.0 > 1e-7 for p, q in zip(v[:-1], v[1:])), c
        assert mc["draws"]["repeated"] == 0
        seen = []
        for part in part_dirs(RUN, "sch", "iref_codes", c, "mc"):
            deck = open(os.path.join(part, "deck.cir")).read()
            m = re.search(r"^foreach seed (.+)$", deck, re.M)
            assert m and re.search(r"setseed \$seed\s+reset", deck), part
            seen += [int(x) for x in m.group(1).split()]
        assert sorted(seen) == mc["seeds"], c


# ---- the planted faults do what they say ----

def test_half_resistor_doubles_the_current(measurements):
    good = measurements["iref"]["sch"]["corners"]["tt"]["codes"]["points"]
    bad = measurements["iref"]["fault_iref_r_half"]["corners"]["tt"]["codes"]["points"]
    for p, q in zip(good, bad):
        assert q["core"] / p["core"] == pytest.approx(2.0, rel=0.08), p["code"]


def test_stuck_bit_repeats_the_lower_codes(measurements):
    """Bit 2 stuck low: codes 4..7 give the currents of 0..3, so the step 3 -> 4 falls."""
    pts = measurements["iref"]["fault_iref_bit2_stuck"]["corners"]["tt"]["codes"]["points"]
    for c in range(4, 8):
        assert pts[c]["ihi"] == pytest.approx(pts[c - 4]["ihi"], rel=0.005)
    assert pts[4]["ihi"] < pts[3]["ihi"]
