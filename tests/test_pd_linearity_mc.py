"""pd_linearity over the Monte Carlo: benches/pd_phase_sweep.spice at the fixed seeds of every Monte
Carlo corner (spec/benches.csv, tag mc), read part by part, judged by its worst sample, and held
sample by sample against an independent figure: the phase offset of the same seed and corner from
another bench (pd_offset_mc). A crossing moved by delta deg moves the line I*R*(2*phi/pi - 1) by
delta/90 of full scale at every phase, so a sample's linearity is 100*|delta|/90 plus what the
nominal sweep has beside its own offset (r0)."""

import numpy as np
import pytest

import block_gilbert_pd as pd
import measure
import spec
from conftest import MODE


@pytest.fixture(scope="module")
def sch(measurements):
    return measurements["gilbert_pd"]["sch"]


def mc_bench_corners(view="sch"):
    """The corners spec/benches.csv runs the phase sweep's Monte Carlo at in this form."""
    b = next(b for b in spec.benches("gilbert_pd") if b["bench"] == "pd_phase_sweep" and b["tag"] == "mc")
    return [c["name"] for c in spec.corners(MODE, b[view])] if b[view].strip() else []


# ---- on the runs make left ----

def test_monte_carlo_parts_are_read_at_every_corner(sch):
    """Every part of every Monte Carlo corner is read: CI 8 samples at tt, the full form 40 at tt and
    the two extremes; the seeds are mc_seed0..mc_seed0+n-1 once each."""
    mcs = sch["sweep_mc"]
    assert sorted(mcs) == sorted(mc_bench_corners()) == sorted(str(spec.runsize("mc_corners", MODE)).split())
    n, s0 = spec.runsize("mc_samples", MODE), spec.runsize("mc_seed0", MODE)
    want = [float(x) for x in str(spec.runsize("pd_phases", MODE)).split()]
    for corner, e in mcs.items():
        assert sorted(int(k) for k in e["samples"]) == list(range(s0, s0 + n)), corner
        assert e["n"] == n and e["phases"] == want, corner
        for s in e["samples"].values():
            assert len(s["vav"]) == len(want)


def test_worst_sample_is_the_largest_and_the_row_takes_it(sch):
    """pd_linearity is a max row: the corner's worst is its largest sample (not the largest
    magnitude of a signed figure, not the mean), and the row's figure is at least every sample's."""
    allv = []
    for corner, e in sch["sweep_mc"].items():
        v = {int(k): s["pd_linearity"] for k, s in e["samples"].items()}
        assert e["worst"] == max(v.values()) and v[e["worst_seed"]] == e["worst"], corner
        assert e["worst_phase"] == e["samples"][str(e["worst_seed"])]["worst_phase"]
        assert e["mean"] == pytest.approx(np.mean(list(v.values()))) and e["sigma"] > 0
        allv += list(v.values())
    nominal = [c["sweep"]["pd_linearity"] for c in pd.matrix_corners(sch["corners"]).values() if "sweep" in c]
    vd = [c["pd_linearity"] for k in ("vco_drive", "vco_drive_top") for c in pd.matrix_corners(sch.get(k, {})).values()
          if c.get("pd_linearity") is not None]
    # and the top of the working range (issue 25): its sweep per corner and over the Monte Carlo
    top = [c["pd_linearity"] for c in pd.matrix_corners(sch.get("sweep_top", {})).values()]
    top += [e["worst"] for e in sch.get("sweep_top_mc", {}).values()]
    assert top and vd
    assert pd.figure(sch, "pd_linearity") == max(nominal + allv + vd + top)
    assert pd.figure(sch, "pd_linearity") >= max(allv)


def test_two_seeds_give_different_sweeps(sch):
    """Mismatch is really drawn: at every Monte Carlo corner a sample's sweep differs from the
    nominal sweep and from another sample by more than 0.05 % of full scale somewhere, and the
    samples' linearities are not all one value."""
    for corner, e in sch["sweep_mc"].items():
        nom = sch["corners"][corner]["sweep"]
        fs = nom["full_scale"]
        smp = list(e["samples"].values())
        diff = lambda a, b: max(abs(x - y) for x, y in zip(a, b)) / fs
        assert e["phases"] == nom["phases"]
        assert diff(smp[0]["vav"], nom["vav"]) > 5e-4, corner
        assert diff(smp[0]["vav"], smp[1]["vav"]) > 5e-4, corner
        assert len({round(s["pd_linearity"], 6) for s in smp}) > 1, corner


def offset_check(sch, corner, per_deg=1.0 / 90.0):
    """(sample linearity, 100*per_deg*|offset of the same seed| + r0, nominal) per seed at a corner,
    computed here from the two benches' records (not by the module's linearity_from_offset)."""
    nom_lin = sch["corners"][corner]["sweep"]["pd_linearity"]
    nom_off = sch["corners"][corner]["offset_nominal"]["offset"]
    r0 = nom_lin - 100.0 * per_deg * abs(nom_off)
    om = sch["offset_mc"][corner]["samples"]
    out = {}
    for seed, s in sch["sweep_mc"][corner]["samples"].items():
        o = om[seed]
        # the same seed is the same mismatch draw in both benches: the same tail current
        assert s["i_tail"] == pytest.approx(o["i_tail"], rel=1e-5), (corner, seed)
        out[seed] = (s["pd_linearity"], 100.0 * per_deg * abs(o["offset"]) + r0,
                     s["pd_linearity"] - nom_lin, 100.0 * per_deg * (abs(o["offset"]) - abs(nom_off)))
    return out


def test_linearity_of_each_sample_against_its_offset(sch):
    """Every sample's linearity against 100*|delta|/90 + r0, delta the pd_offset_mc sample of the
    same seed and corner: within 10 %, and the spread itself (each sample's move from the nominal
    against the move its offset predicts) with a fitted slope within 0.8..1.25 and no sample more
    than 0.03 % FS off. A law of delta/45 (a factor 2) fails both; so does delta/180."""
    for corner in sch["sweep_mc"]:
        chk = offset_check(sch, corner)
        for seed, (lin, pred, _, _) in chk.items():
            assert 0.9 <= lin / pred <= 1.1, (corner, seed, lin, pred)
        dl = [c[2] for c in chk.values()]
        dp = [c[3] for c in chk.values()]
        assert np.std(dp) > 0.02, "the offsets do not spread: the check would hold nothing"
        slope = np.polyfit(dp, dl, 1)[0]
        assert 0.8 <= slope <= 1.25, (corner, slope)
        assert max(abs(a - b) for a, b in zip(dl, dp)) < 0.03, corner
        # the same check with a factor 2 in the law must fail
        for per_deg in (1.0 / 45.0, 1.0 / 180.0):
            bad = offset_check(sch, corner, per_deg)
            s2 = np.polyfit([c[3] for c in bad.values()], [c[2] for c in bad.values()], 1)[0]
            assert not 0.8 <= s2 <= 1.25, (corner, per_deg, s2)
        # and the module's own check, as the report prints it, agrees
        oc = sch["sweep_mc"][corner]["offset_check"]
        assert oc["ratio_min"] == pytest.approx(min(c[0] / c[1] for c in chk.values()))
        assert oc["ratio_max"] == pytest.approx(max(c[0] / c[1] for c in chk.values()))


def test_sweep_own_crossing_agrees_with_the_offset_bench(sch):
    """The sweep's own zero crossing (45..135 deg) of a sample against pd_offset_mc's (84/90/96 deg)
    of the same seed: 0.05 deg (seen: under 0.01 deg)."""
    for corner, e in sch["sweep_mc"].items():
        om = sch["offset_mc"][corner]["samples"]
        for seed, s in e["samples"].items():
            assert s["offset_sweep"] == pytest.approx(om[seed]["offset"], abs=0.05), (corner, seed)


# ---- the measurement code on synthetic runs ----

def sweep_lines(seed, offset_deg, i=2e-6, r=1e5, phases=(0, 10, 20, 45, 90, 135, 160, 170, 180)):
    """RESULT lines of one sample of benches/pd_phase_sweep.spice: the ideal line moved by offset_deg."""
    t = f"run=sweep seed={seed}"
    out = [f"RESULT {t} state=A i_tail={i} i_bias={i/4} r_a={r} v_outp=3.1 v_outn=3.3",
           f"RESULT {t} state=B i_tail={i} r_b={r} v_outp=3.3 v_outn=3.1"]
    out += [f"RESULT {t} phase={p} vav={pd.ideal_line(p - offset_deg, i, r)}" for p in phases]
    return out


def write_run(folder, lines):
    folder.mkdir(parents=True)
    (folder / "results.txt").write_text("# synthetic\n" + "\n".join(lines) + "\n")


def test_a_monte_carlo_sample_alone_fails_the_row(tmp_path):
    """The nominal sweep passes (1 deg: 1.11 % FS); the Monte Carlo in two parts (seeds 1,3 and 2,4)
    passes too until one sample moves 4.6 deg (5.11 % FS): then the row fails on that sample alone,
    read through measure_view from its part folder. A folder of another tag that starts alike
    (mc2b) is no part and is never read."""
    sch = tmp_path / "sch"
    write_run(sch / "pd_phase_sweep.tt.nom", sweep_lines(0, 1.0))
    offs = {1: 1.2, 2: 0.8, 3: 1.4, 4: 1.0}
    write_run(sch / "pd_phase_sweep.tt.mc1", sum((sweep_lines(s, offs[s]) for s in (1, 3)), []))
    write_run(sch / "pd_phase_sweep.tt.mc2", sum((sweep_lines(s, offs[s]) for s in (2, 4)), []))
    write_run(sch / "pd_phase_sweep.tt.mc2b", sweep_lines(9, 30.0))
    v = pd.measure_view(str(tmp_path), "sch")
    e = v["sweep_mc"]["tt"]
    assert sorted(e["samples"]) == [1, 2, 3, 4] and e["worst_seed"] == 3 and e["n"] == 4
    assert e["worst"] == pytest.approx(100 * 1.4 / 90)
    assert v["corners"]["tt"]["sweep"]["pd_linearity"] == pytest.approx(100 / 90)
    assert e["samples"][2]["offset_sweep"] == pytest.approx(0.8, abs=1e-6)
    assert pd.figure(v, "pd_linearity") == pytest.approx(100 * 1.4 / 90)
    assert spec.passes(spec.row("pd_linearity"), pd.figure(v, "pd_linearity"))
    offs[4] = 4.6
    (sch / "pd_phase_sweep.tt.mc2" / "results.txt").write_text(
        "\n".join(sum((sweep_lines(s, offs[s]) for s in (2, 4)), [])) + "\n")
    v = pd.measure_view(str(tmp_path), "sch")
    assert v["sweep_mc"]["tt"]["worst_seed"] == 4 and v["sweep_mc"]["tt"]["worst"] == pytest.approx(100 * 4.6 / 90)
    assert v["corners"]["tt"]["sweep"]["pd_linearity"] < 5.0          # the nominal alone passes
    assert pd.figure(v, "pd_linearity") == pytest.approx(100 * 4.6 / 90)
    assert not spec.passes(spec.row("pd_linearity"), pd.figure(v, "pd_linearity"))


def test_row_takes_the_worst_monte_carlo_corner():
    """An extreme's Monte Carlo over 5 % fails the row while every nominal corner and tt's Monte
    Carlo pass; a Monte Carlo under the nominal leaves the nominal the figure."""
    view = {"corners": {"tt": {"sweep": {"pd_linearity": 1.3}}, "ss_wcs": {"sweep": {"pd_linearity": 1.3}}},
            "sweep_mc": {"tt": {"worst": 1.5}, "ss_wcs": {"worst": 5.01}}}
    assert pd.figure(view, "pd_linearity") == pytest.approx(5.01)
    assert not spec.passes(spec.row("pd_linearity"), pd.figure(view, "pd_linearity"))
    view["sweep_mc"] = {"tt": {"worst": 1.0}}
    assert pd.figure(view, "pd_linearity") == pytest.approx(1.3)


def test_offset_check_on_known_offsets():
    """linearity_from_offset on the synthetic law: the ratio is exactly 1 when every sample is the
    ideal line moved by its offset (r0 = 0), and a linearity twice its offset's is seen as 2."""
    nom = pd.sweep(measure.records(sweep_lines(0, 1.0)))
    mc = pd.sweep_mc(measure.records(sweep_lines(1, 1.5) + sweep_lines(2, 0.5)))
    offs = {1: {"offset": 1.5, "i_tail": 2e-6}, 2: {"offset": 0.5, "i_tail": 2e-6}}
    oc = pd.linearity_from_offset(mc, offs, nom, {"offset": 1.0})
    assert oc["rounding"] == pytest.approx(0.0, abs=1e-9)
    assert oc["ratio_min"] == pytest.approx(1.0) and oc["ratio_max"] == pytest.approx(1.0)
    offs[2]["offset"] = 0.25
    assert pd.linearity_from_offset(mc, offs, nom, {"offset": 1.0})["ratio_max"] == pytest.approx(2.0)
