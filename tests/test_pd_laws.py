"""The phase detector's three cases of ref 000 9.5 (issue 8 item 2): case 1, both inputs large
squares, is tests/test_pd_figures.py (eq. 9-39); here cases 2 and 3, a small sine on the lower pair
against a square (mode sinesq) or a sine (mode sine) on the quad, whose average output follows
A*cos(phi) + B with A = -(c1/2)*gm*R*Vi (eq. 9-41 for the square, c1 = 4/pi).

First the measurement code on synthetic inputs (the fit, the hand, the wiring of measure_view),
then the gates of spec/limits.csv pinned with just-inside and just-past cases, then the measured
figures (make's measurements) against hand values computed here from the operating point the
bench printed: tight enough that a factor of 2 or a sign flip fails."""
import math
import os

import numpy as np
import pytest

import block_gilbert_pd as pd
import spec
from conftest import MODE

UT27 = 8.617333262e-5 * 300.15
GATES = {"pd_cos_ratio_min": (0.97, "min"), "pd_cos_ratio_max": (1.02, "max"), "pd_cos_residual": (2.0, "max")}
GRIDS = [np.array([float(p) for p in spec.runsize("pd_phases", m).split()]) for m in ("ci", "full")]


# ---- synthetic inputs ----

def op_recs(gm=26e-6, i_tail=2e-6, r=1e5, n_q=1.43, ut=UT27, vdd=3.3, drive="sinesq", quad=True):
    """The op records pd_cos_op_sch.ctl prints: load drops of R each at half the tail, the lower
    pair's gm and Id, the quad's gm and Id at its crossing (a quarter of the tail each)."""
    v_out = vdd - r * i_tail / 2
    recs = [{"drive": drive, "op": "lower", "i_tail": i_tail, "v_outp": v_out, "v_outn": v_out, "vdd": vdd,
             "gm1": gm, "gm2": gm, "id1": i_tail / 2, "id2": i_tail / 2}]
    if quad:
        gmq = (i_tail / 4) / (n_q * ut)
        recs.append({"drive": drive, "op": "quad", "i_tail": i_tail, "gmq3": gmq, "gmq4": gmq,
                     "idq3": i_tail / 4, "idq4": i_tail / 4})
    return recs


def phase_recs(vav_of_phi, phases=GRIDS[0], drive="sinesq"):
    return [{"drive": drive, "phase": float(p), "vav": float(vav_of_phi(p))} for p in phases]


def test_hand_amplitude_square_is_eq_9_41():
    """Square quad drive: A = -2*gm*R*Vi/pi (the steering's tanh at a1 = 0.4 V is 1 to 1e-4)."""
    gm, r = 26e-6, 1e5
    a = pd.hand_cos_amplitude("sinesq", gm, r, n_q=1.43, ut=UT27)
    assert a == pytest.approx(-2 * gm * r * pd.VI / math.pi, rel=1e-4)
    assert pd.steering_c1("sinesq") == pytest.approx(4 / math.pi, rel=1e-6)


def test_steering_c1_of_a_sine():
    """Sine quad drive: c1 = 2*<tanh(a1*sin/(2*n*UT))*sin>: a few % under 4/pi at the bench's a1 and n,
    the slope a1/(2*n*UT) when a1 is small (the quad then a linear multiplier, eq. 9-32), and 4/pi
    for an ideal switch."""
    c1 = pd.steering_c1("sine", 1.43, UT27)
    assert 0.97 * 4 / math.pi < c1 < 0.995 * 4 / math.pi
    k = 1e-3 / (2 * 1.43 * UT27)
    assert pd.steering_c1("sine", 1.43, UT27, a1=1e-3) == pytest.approx(k, rel=1e-4)
    assert pd.steering_c1("sine") == pytest.approx(4 / math.pi, rel=1e-6)


@pytest.mark.parametrize("grid", GRIDS, ids=["ci", "full"])
def test_cos_fit_on_a_known_bow(grid):
    """A cos with a bow that is even about 90 deg (orthogonal to cos on the grid, which is symmetric
    about 90) and of zero mean on the grid: the fit returns A and B exactly and the residual is the
    bow's largest excursion over |A|."""
    a, b, eps = -16e-3, 0.05e-3, 0.2e-3
    bow = np.sin(np.radians(grid))
    bow = eps * (bow - bow.mean())
    f = pd.cos_fit(grid, a * np.cos(np.radians(grid)) + b + bow)
    assert f["A"] == pytest.approx(a, rel=1e-9) and f["B"] == pytest.approx(b, rel=1e-6)
    assert f["residual"] == pytest.approx(100 * np.max(np.abs(bow)) / abs(a), rel=1e-6)


def test_cos_fit_of_a_phase_lag():
    """cos(phi + delta) fitted by A*cos + B leaves about 1.08*delta[deg] % (the named term of the
    residual gate): the 2 % gate allows about 1.9 deg."""
    for delta, lo, hi in ((0.45, 0.45, 0.52), (1.0, 1.0, 1.15), (2.0, 2.0, 2.3)):
        f = pd.cos_fit(GRIDS[0], -np.cos(np.radians(GRIDS[0] + delta)))
        assert lo < f["residual"] < hi, (delta, f["residual"])


def test_triangle_of_case_1_fails_the_residual_gate():
    """The square-square law of eq. 9-39 is no cos: fitted by one it leaves 14-20 % (ci, full grid)."""
    for grid in GRIDS:
        f = pd.cos_fit(grid, pd.ideal_line(grid, 2e-6, 1e5))
        assert not spec.limit_passes("pd_cos_residual", f["residual"])
        assert f["residual"] > 10


def gilbert_vav(phi, drive, i_tail=2e-6, r=1e5, n=1.46, n_q=1.43, ut=UT27, vi=pd.VI, a1=pd.A1, m=8192):
    """V_av of the tanh-law cell (eq. 9-31 with n*UT): vod = -R*I*tanh(V1d/(2*n_q*UT))*tanh(V2d/(2*n*UT)),
    V2d = vi*sin(theta - phi) PEAK DIFFERENTIAL, averaged over a period (bench sign: in phase negative)."""
    th = np.linspace(0, 2 * math.pi, m, endpoint=False)
    v1 = pd.carrier_wave(th, "square" if drive == "sinesq" else "sine", a1)
    s = np.tanh(v1 / (2 * n_q * ut))
    return float(np.mean(-r * i_tail * s * np.tanh(vi * np.sin(th - math.radians(phi)) / (2 * n * ut))))


@pytest.mark.parametrize("drive", pd.COS_DRIVES)
def test_cos_law_on_the_tanh_cell(drive):
    """The hand on the tanh-law cell with gm = (I/2)/(n*UT) per device: the ratio is the pair's
    compression 1 - x^2/4, x = Vi/(2*n*UT) (a gm taken for the whole tail or a Vi taken per side
    would give 2 or 0.5); the compression's cos(3*phi) leaves a tiny residual and B, both gates pass."""
    i, n, r = 2e-6, 1.46, 1e5
    gm = (i / 2) / (n * UT27)
    recs = op_recs(gm=gm, i_tail=i, r=r, n_q=1.43, drive=drive) + phase_recs(lambda p: gilbert_vav(p, drive), drive=drive)
    e = pd.cos_law(recs, drive, 27.0)
    x = pd.VI / (2 * n * UT27)
    assert e["r_load"] == pytest.approx(r) and e["gm"] == pytest.approx(gm) and e["n_q"] == pytest.approx(1.43)
    assert e["n_pair"] == pytest.approx(n)
    assert e["ratio"] == pytest.approx(1 - x * x / 4, abs=5e-4)
    assert e["residual"] < 0.1 and abs(e["B"]) < 1e-3 * abs(e["A"])
    assert e["A"] < 0 and e["A_hand"] < 0
    for g in ("pd_cos_ratio_min", "pd_cos_ratio_max", "pd_cos_residual"):
        assert spec.limit_passes(g, pd.cos_figure({"cos_law": {drive: {"tt": e}}}, g)), g


@pytest.mark.parametrize("scale,fails", [(-1.0, "pd_cos_ratio_min"), (2.0, "pd_cos_ratio_max"),
                                         (0.5, "pd_cos_ratio_min")])
def test_sign_flip_and_factor_two_fail(scale, fails):
    """The simulated law scaled against an exact hand: a sign flip gives ratio -1, a factor 2 gives
    2, a half 0.5: each fails its side of the ratio gate (the other side passes)."""
    gm, r = 26e-6, 1e5
    a_hand = pd.hand_cos_amplitude("sinesq", gm, r, 1.43, UT27)
    recs = op_recs(gm=gm, r=r) + phase_recs(lambda p: scale * a_hand * math.cos(math.radians(p)) + 1e-5)
    e = pd.cos_law(recs, "sinesq", 27.0)
    assert e["ratio"] == pytest.approx(scale, rel=1e-9)
    view = {"cos_law": {"sinesq": {"tt": e}}}
    assert not spec.limit_passes(fails, pd.cos_figure(view, fails))
    other = "pd_cos_ratio_max" if fails == "pd_cos_ratio_min" else "pd_cos_ratio_min"
    assert spec.limit_passes(other, pd.cos_figure(view, other))


def write_run(root, view, corner, drive, recs):
    d = root / view / f"pd_cos_law.{corner}.{drive}"
    d.mkdir(parents=True)
    lines = ["# bench=pd_cos_law"] + ["RESULT " + " ".join(f"{k}={v}" for k, v in r.items()) for r in recs]
    (d / "results.txt").write_text("\n".join(lines) + "\n")


def test_measure_view_takes_the_extracted_hand_from_the_schematic(tmp_path):
    """measure_view files each run under cos_law[drive][corner]; an extracted run (no device names,
    only its load drop) takes gm and n_q from the schematic run of its corner and R from its own op;
    an extracted run without that schematic run has no hand (ratio None), which fails both ratio gates."""
    gm, r_sch, r_pex = 26e-6, 1e5, 1.02e5
    law = lambda p: pd.hand_cos_amplitude("sine", gm, r_pex, 1.43, UT27) * math.cos(math.radians(p))
    write_run(tmp_path, "sch", "tt", "sine", op_recs(gm=gm, r=r_sch, drive="sine") + phase_recs(law, drive="sine"))
    pex_op = [{k: v for k, v in op_recs(r=r_pex, drive="sine")[0].items() if k[:2] not in ("gm", "id")}]
    write_run(tmp_path, "pex", "tt", "sine", pex_op + phase_recs(law, drive="sine"))
    write_run(tmp_path, "pex", "ss_wcs", "sine", pex_op + phase_recs(law, drive="sine"))
    sch = pd.measure_view(str(tmp_path), "sch")["cos_law"]["sine"]["tt"]
    pex = pd.measure_view(str(tmp_path), "pex")["cos_law"]["sine"]
    assert sch["hand_from"] == "own" and sch["r_load"] == pytest.approx(r_sch)
    assert pex["tt"]["hand_from"] == "sch" and pex["tt"]["gm"] == pytest.approx(gm)
    assert pex["tt"]["r_load"] == pytest.approx(r_pex) and pex["tt"]["ratio"] == pytest.approx(1.0, rel=1e-9)
    assert pex["ss_wcs"]["ratio"] is None
    view = {"cos_law": {"sine": pex}}
    assert not spec.limit_passes("pd_cos_ratio_min", pd.cos_figure(view, "pd_cos_ratio_min"))
    assert not spec.limit_passes("pd_cos_ratio_max", pd.cos_figure(view, "pd_cos_ratio_max"))
    assert pd.measure_view(str(tmp_path), "fault_x").get("cos_law") is None


# ---- the gates of spec/limits.csv: values and senses pinned, just inside and just past ----

@pytest.mark.parametrize("gate", list(GATES))
def test_cos_gates_pinned(gate):
    value, kind = GATES[gate]
    lim = spec.limits("gilbert_pd")[gate]
    assert (lim["value"], lim["kind"], lim["block"]) == (value, kind, "gilbert_pd")
    assert lim["why"].strip()


@pytest.mark.parametrize("gate,key,ok,bad", [
    ("pd_cos_ratio_min", "ratio", 0.971, 0.969), ("pd_cos_ratio_max", "ratio", 1.019, 1.021),
    ("pd_cos_residual", "residual", 1.99, 2.01)])
def test_cos_gates_just_past_their_limits(gate, key, ok, bad):
    """Through cos_figure: one corner of one drive just inside passes, just past fails, whatever the
    other (good) entries hold: the worst over drives and corners is judged."""
    good = {"ratio": 0.996, "residual": 0.5}
    for value, passes in ((ok, True), (bad, False)):
        view = {"cos_law": {"sinesq": {"tt": dict(good), "ss_wcs": dict(good)},
                            "sine": {"tt": dict(good), "ff_bcs": dict(good, **{key: value})}}}
        assert pd.cos_figure(view, gate) == pytest.approx(value)
        assert spec.limit_passes(gate, pd.cos_figure(view, gate)) is passes, (gate, value)
    assert pd.cos_figure({}, gate) is None


def test_pd_vi_small_is_small():
    """The condition the hand relies on: Vi well below 2*n*UT (n >= 1.2), so the compression of the
    fundamental, x^2/4, stays under 1 %."""
    x = spec.conditions()["pd_vi_small"] / (2 * 1.2 * UT27)
    assert x * x / 4 < 0.01


# ---- the measured figures (make's measurements) against the hand ----

@pytest.fixture(scope="module")
def cos(measurements):
    return {v: measurements["gilbert_pd"][v].get("cos_law", {}) for v in ("sch", "pex")}


def test_measured_runs_cover_their_corners(cos):
    """Both drives at every corner of the rows (spec/benches.csv) in both views."""
    for b in spec.benches("gilbert_pd"):
        if b["bench"] != "pd_cos_law":
            continue
        drive = b["tag"]
        for view, col in (("sch", "sch"), ("pex", "pex")):
            want = {c["name"] for c in spec.corners(MODE, b[col])} if b[col].strip() else set()
            assert set(cos[view].get(drive, {})) == want, (view, drive)


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_measured_amplitude_against_hand(cos, view):
    """A of every run against a hand computed here from the op the run printed (gm per device, the
    mean load, n_q; the extracted view with the schematic's gm and n_q): sign equal (negative: in
    phase gives -), within the ratio gates (a factor 2 or a sign flip fails), the stored hand equal
    to this one, and the residual under its gate."""
    assert cos[view], f"no cos-law runs in view {view}"
    for drive, cs in cos[view].items():
        for corner, e in cs.items():
            where = (view, drive, corner)
            th = np.linspace(0, 2 * math.pi, 8192, endpoint=False)
            ut = 8.617333262e-5 * (float(spec.corner(corner)["temp"]) + 273.15)
            v1 = pd.A1 * (np.sign(np.sin(th)) if drive == "sinesq" else np.sin(th))
            c1 = 2 * np.mean(np.tanh(v1 / (2 * e["n_q"] * ut)) * np.sin(th))
            hand = -c1 / 2 * e["gm"] * e["r_load"] * spec.conditions()["pd_vi_small"]
            if drive == "sinesq":
                assert hand == pytest.approx(-2 * e["gm"] * e["r_load"] * pd.VI / math.pi, rel=1e-3), where
            assert e["A_hand"] == pytest.approx(hand, rel=1e-6), where
            assert e["A"] < 0 and e["ratio"] > 0, where
            assert e["A"] / hand == pytest.approx(1.0, abs=0.03), where
            for g in GATES:
                assert spec.limit_passes(g, pd.cos_figure({"cos_law": {drive: {corner: e}}}, g)), (g, where)
            assert e["hand_from"] == ("own" if view == "sch" else "sch"), where


def test_measured_operating_point_is_plausible(cos):
    """The op figures the hand takes: the pair in weak to moderate inversion (n = Id/(gm*UT) between
    1.2 and 1.8; the kit's weak-inversion n is 1.3-1.43), the quad likewise, R within 15 % of the
    kit's loads, and the tail within 5 % of IBIAS x the netlist's mirror ratio."""
    for drive, cs in cos["sch"].items():
        for corner, e in cs.items():
            h = pd.hand_full_scale(spec.corner(corner)["res"], temp=float(spec.corner(corner)["temp"]))
            assert 1.2 < e["n_pair"] < 1.8 and 1.2 < e["n_q"] < 1.8, (drive, corner)
            assert e["r_load"] == pytest.approx(h["r_load"], rel=0.15), (drive, corner)
            assert e["i_tail"] == pytest.approx(h["i_tail"], rel=0.05), (drive, corner)


def test_measured_sine_against_square_by_c1(cos):
    """Independent of gm and R: at one corner the two drives differ only by the quad's steering, so
    A(sine)/A(sinesq) = c1(sine)/(4/pi) from n_q: 0.5 % (c1(sine) is 1-2.5 % under 4/pi from -40 to
    125 C, so a sine taken for a square is caught; a sign error in either, far more)."""
    for view in ("sch", "pex"):
        sq, si = cos[view].get("sinesq", {}), cos[view].get("sine", {})
        for corner in set(sq) & set(si):
            want = si[corner]["c1"] / (4 / math.pi)
            assert si[corner]["A"] / sq[corner]["A"] == pytest.approx(want, abs=0.005), (view, corner)
            assert want < 0.995
