"""The PD driven as the loop drives it (issue 8): the VCO cell's outputs through the level shift
cells/vco_buffer/vco_buffer.spice into the quad, V2 a bench square locked to the VCO
(benches/pd_vco_drive.spice, flow/block_gilbert_pd.py vco_drive ...).

1. The measurement code on synthetic records: a known offset, a known bow, the phase that really
   came out (not the one asked for), a swapped phase sense and a swapped output polarity fail.
2. The measured figures (measurements fixture, key ["gilbert_pd"][view]["vco_drive"]) against
   independent numbers, tightly enough to catch a factor of 2, a sign and min for max: the offset
   against a second PD in the same deck on ideal ramps that reproduce the measured V1 edges, and
   against the ideal-square bench's offset at the same corner plus a hand estimate of the V1
   edges' term; the full scale against hand_full_scale; the unloaded VCO against the VCO's own
   sweep bench; the buffer's current against its netlist's mirror ratios; the half-width quad
   device's offset shift against its threshold shift over V1's slew.
3. The buffer netlist: sg13_hv devices only, no ideal element, followers with bulk on source."""
import math
import os
import re

import numpy as np
import pytest

import block_gilbert_pd as pd
import block_vco
import netlist
import spec
from conftest import MODE, ROOT

COND = spec.conditions()
SECTION = {c["name"]: c["res"] for c in spec.corners("full", "all") + spec.corners("full", "temps")}
BUF = os.path.join(ROOT, "cells", "vco_buffer", "vco_buffer.spice")
UT27 = 1.380649e-23 * 300.15 / 1.602176634e-19
N_SLOPE = 1.34           # nmos weak-inversion slope factor at tt (shared/notes/toolchain.md)


@pytest.fixture(scope="module")
def meas(measurements):
    """The phase detector's measurements."""
    return measurements["gilbert_pd"]


def driven(meas, view="sch"):
    vd = meas.get(view, {}).get("vco_drive")
    if not vd:
        pytest.fail(f"no VCO-driven runs in view {view} (benches/pd_vco_drive.spice)")
    return vd


# ---- 1. the measurement code on synthetic records ----

GRID = (84.0, 96.0, 0.0, 10.0, 20.0, 45.0, 90.0, 135.0, 160.0, 170.0, 180.0)


def tri(a, i, r):
    """The switched transfer for any phase a (deg): even and 360-periodic, eq. (9-39) on 0..180."""
    return pd.ideal_line(abs(((a + 180.0) % 360.0) - 180.0), i, r)


def synth(vav_of_true, sense=1.0, shift=0.0, i=2e-6, r=1e5, per=10e-6, t0=7.5e-6, grid=GRID):
    """Records as benches/pd_vco_drive.spice prints them. V2 really sits at sense*phi + shift
    (deg) after V1D's crossings; the bench finds V2D's crossings from a quarter period before V1D's
    (-90..270 deg); the PD averages vav_of_true(true phase)."""
    w = COND["pd_vco_window"]
    recs = [{"seed": 0.0, "state": "A", "i_tail": i, "i_bias": i / 4, "r_a": r},
            {"seed": 0.0, "state": "B", "i_tail": i, "r_b": r},
            {"seed": 0.0, "run": "timing", "t0": t0, "t0_vco": t0 - 50e-9, "tper": per, "tf": t0 + per / 2,
             "p_first": per, "p_eighth": per, "f_loaded": 1 / per, "f_unloaded": 1.007 / per,
             "f_vco_out": 1 / per, "i_buf": -233e-9, "i_pin": -25e-9, "i_vco": -286e-9},
            {"seed": 0.0, "run": "levels", "p_lo": 1.6, "p_hi": 2.1, "n_lo": 1.6, "n_hi": 2.1,
             "pr10": t0 - 200e-9, "pr50": t0 + 20e-9, "pr90": t0 + 200e-9,
             "pf90": t0 + per / 2 - 120e-9, "pf50": t0 + per / 2 - 20e-9, "pf10": t0 + per / 2 + 120e-9,
             "nf90": t0 - 120e-9, "nf50": t0 - 20e-9, "nf10": t0 + 120e-9,
             "nr10": t0 + per / 2 - 200e-9, "nr50": t0 + per / 2 + 20e-9, "nr90": t0 + per / 2 + 200e-9,
             "o_lo": 0.5, "o_hi": 1.0, "or10": 0.0, "or90": 350e-9, "w_lo": 0.5, "w_hi": 1.0,
             "wr10": 0.0, "wr90": 300e-9}]
    for p in grid:
        true = sense * p + shift
        seen = ((true + 90.0) % 360.0) - 90.0
        dt = seen / 360.0 * per
        ta, tl = t0, t0 + (w - 1) * per
        recs.append({"seed": 0.0, "phase": p, "vav": vav_of_true(true), "vav_edges": vav_of_true(true),
                     "ta": ta, "tb": t0 + w * per, "tl": tl, "t2a": ta + dt, "t2l": tl + dt,
                     "tfa": ta + per / 2, "tfl": tl + per / 2, "t2fa": ta + per / 2 + dt, "t2fl": tl + per / 2 + dt,
                     "tea": ta, "tef": ta + per / 2, "toa": ta - 50e-9, "tof": ta + per / 2 - 50e-9})
    return recs


def test_known_offset_is_found():
    """The PD answering as if the phase were 1.5 deg more: zero crossing at 88.5 -> -1.5 deg, and a
    flat 1.5/90 of full scale off the line inside the window."""
    i, r = 2e-6, 1e5
    s = pd.vco_drive(synth(lambda a: tri(a + 1.5, i, r)))[0]
    assert s["offset"] == pytest.approx(-1.5, abs=1e-6)
    assert s["offset_edges"] == pytest.approx(-1.5, abs=1e-6)
    assert s["pd_linearity"] == pytest.approx(100 * 1.5 / 90, rel=1e-6)
    assert s["phase_error"] == pytest.approx(0.0, abs=1e-6)
    # the VCO-referenced offset carries the buffer's 50 ns delay (1.8 deg of 10 us) on top
    assert s["offset_vco_ref"] - s["offset"] == pytest.approx(360 * 50e-9 / 10e-6, rel=1e-6)
    assert s["buffer_delay_deg"] == pytest.approx(1.8, rel=1e-6)


def test_known_bow_is_found():
    """The ideal line plus a 4 % FS bow peaking at 90 deg: 4.000 % at 90 deg."""
    i, r = 2e-6, 1e5
    s = pd.vco_drive(synth(lambda a: tri(a, i, r) + 0.04 * i * r * math.sin(math.radians(a))))[0]
    assert s["pd_linearity"] == pytest.approx(4.0, rel=1e-6) and s["worst_phase"] == 90.0
    assert s["sim_full_scale"] == pytest.approx(i * r, rel=1e-9)


def test_the_phase_that_came_out_is_used():
    """V2 sits 2 deg later than asked at every point and the PD answers to where it really is: no
    offset, no deviation, and the 2 deg show as the phase error (using the asked-for phases would
    have read -2 deg of offset)."""
    i, r = 2e-6, 1e5
    s = pd.vco_drive(synth(lambda a: tri(a, i, r), shift=2.0))[0]
    assert s["offset"] == pytest.approx(0.0, abs=1e-6)
    assert s["pd_linearity"] == pytest.approx(0.0, abs=1e-6)
    assert s["phase_error"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("edge", [10.0, 170.0])
def test_window_ends_count_by_the_asked_phase(edge):
    """A 6 % FS error at the window's end counts though the phase came out 0.01 deg outside it."""
    i, r = 2e-6, 1e5
    f = lambda a: tri(a, i, r) + (0.06 * i * r if abs(a - (edge - 0.01)) < 1e-6 else 0.0)
    s = pd.vco_drive(synth(f, shift=-0.01))[0]
    assert s["pd_linearity"] == pytest.approx(6.0, abs=0.01) and s["worst_phase"] == edge


def test_swapped_phase_sense_fails():
    """V2 leading where it should lag: the triangle is even, so the average output alone cannot see
    it; the measured crossings do (phases -phi), and the transfer against them fails the row."""
    i, r = 2e-6, 1e5
    s = pd.vco_drive(synth(lambda a: tri(a, i, r), sense=-1.0))[0]
    assert s["phase_error"] > 100
    assert not spec.passes(spec.row("pd_linearity"), s["pd_linearity"])


def test_swapped_output_polarity_fails():
    """OUTP and OUTN swapped: +I*R at 0 deg, about 200 % FS off the line: fails."""
    i, r = 2e-6, 1e5
    s = pd.vco_drive(synth(lambda a: -tri(a, i, r)))[0]
    assert s["pd_linearity"] > 150
    assert not spec.passes(spec.row("pd_linearity"), s["pd_linearity"])


def test_row_figures_take_the_vco_drive():
    """pd_offset and pd_linearity take the worst of the ideal-square benches and this one: the
    nominal runs over the 27 C matrix (125 C printed, not gated) and the Monte Carlo."""
    base = {"offset_mc": {"tt": {"worst": -1.0}}, "corners": {"tt": {"sweep": {"pd_linearity": 1.0}}}}
    v = dict(base, vco_drive={"tt": {"offset": -1.4, "pd_linearity": 1.6},
                              "ss_wcs": {"offset": -3.01, "pd_linearity": 5.01},
                              "tt_125": {"offset": -9.0, "pd_linearity": 9.0}})
    assert pd.figure(v, "pd_offset") == pytest.approx(3.01)
    assert pd.figure(v, "pd_linearity") == pytest.approx(5.01)
    for rid in ("pd_offset", "pd_linearity"):
        assert not spec.passes(spec.row(rid), pd.figure(v, rid)), rid
    v = dict(base, vco_drive_mc={"tt": {"worst": -3.2}})
    assert pd.figure(v, "pd_offset") == pytest.approx(3.2)
    assert pd.figure(base, "pd_offset") == pytest.approx(1.0)


def test_hand_edge_term_on_known_numbers():
    """vd_hand_offset: C_X = 100 fF, V1 1.6..2.1 V crossing at 1.85 V (symmetric ramps), I = 2 uA,
    T = 10 us: Q_vco = 100f*0.25 = 25 fC, Q_sq = I*t_edge/2 = 10 fC (10 ns edges: X cannot follow),
    term = -360*15f/(2u*10u) = -0.27 deg on top of the square's offset scaled by T_sq/T."""
    lv = {"p_lo": 1.6, "p_hi": 2.1, "n_lo": 1.6, "n_hi": 2.1, "pr10": -200e-9, "pr50": 0.0,
          "pr90": 200e-9, "nf90": -200e-9, "nf50": 0.0, "nf10": 200e-9}
    s = {"hand_edge": {"c_x": 100e-15}, "i_tail": 2e-6, "period": 10e-6, "levels_raw": lv, "hand_offset": 0.0}
    h = pd.vd_hand_offset(s, {"offset": -1.0, "hand": 0.0}, sq_period=10e-6, t_edge=10e-9)
    assert h["dip"] == pytest.approx(0.25)
    assert h["v1_term"] == pytest.approx(-360 * 15e-15 / 20e-12)
    assert h["offset"] == pytest.approx(-1.0 - 0.27)


# ---- 2. the measured figures against independent numbers ----

def bench_row(tag="nom"):
    return next(b for b in spec.benches("gilbert_pd") if b["bench"] == "pd_vco_drive" and b["tag"] == tag)


def test_runs_at_the_corners_its_row_names(meas):
    want = {c["name"] for c in spec.corners(MODE, bench_row()["sch"])}
    assert set(driven(meas)) == want
    for f in spec.bench_faults(bench_row()):
        assert set(driven(meas, f"fault_{f['name']}")) == {c["name"] for c in spec.corners(MODE, bench_row()["fault"])}


def all_driven(meas):
    """Every VCO-driven run: the nominal (pd_vco_ictl, the bench's bias) and the top of the working
    range (200 kHz with the core's own biases, tag top) of every view."""
    for view in [v for v in meas if v in ("sch", "pex") or v.startswith("fault_")]:
        for key in ("vco_drive", "vco_drive_top"):
            for corner, s in meas[view].get(key, {}).items():
                yield view, corner, s


def test_offset_against_the_ideal_edge_simulation(meas):
    """The second PD in the deck, driven by ideal ramps with the measured V1 levels and 10-90 %
    edges and the same V2: the same offset within 0.1 deg (seen: 0.01 on the nominal cell, 0.04
    with the half-width quad device; a phase error of 2x or a sign would be off by 1.4 deg)."""
    n = 0
    for view, corner, s in all_driven(meas):
        if abs(s["offset"]) > 10:          # the half-length load's -30 deg: its own test
            continue
        assert s["offset"] == pytest.approx(s["offset_edges"], abs=0.1), (view, corner)
        assert s["offset"] < 0, (view, corner)
        n += 1
    assert n >= len(driven(meas))


def test_offset_against_the_ideal_square_and_the_hand(meas):
    """The ideal-square bench's nominal offset at the same corner, scaled to this run's period (its
    terms are edge charges over I*T), plus the hand term of the V1 edges' X-node dip (vd_hand_offset).
    The slower V1 edges only add a negative term: the VCO-driven offset lies below the scaled square.
    The hand takes X to follow V1's high side all the way down to the crossing; the quad's share
    of Vgs at the crossing (about n*UT*ln 2) and X's lag leave the simulated term smaller: it must
    come out between 0.3 and 1.05 of the hand term (seen 0.45..0.65)."""
    for corner, s in driven(meas).items():
        h = s["hand"]
        assert h is not None, corner
        sim_term = s["offset"] - h["sq_scaled"]
        assert h["v1_term"] < 0 and sim_term < 0, (corner, sim_term, h)
        assert 0.3 <= sim_term / h["v1_term"] <= 1.05, (corner, sim_term, h)
        assert s["offset"] == pytest.approx(h["offset"], abs=0.7 * abs(h["v1_term"]) + 0.05), corner


def test_full_scale_against_hand_analysis(meas):
    """I*R from the run's op states and half the swing from 0 to 180 deg against hand_full_scale
    (IBIAS x the netlist's mirror ratio x the kit's loads at the corner's temperature): 5 %
    (the finite edges take 2-3 % off the simulated swing); slope 2*FS/180 per degree, rising."""
    driven(meas)
    for view, corner, s in all_driven(meas):
        if view.startswith("fault_"):
            continue
        # the hand at the run's own bias (the top of the working range takes the core's, not the bench's)
        h = pd.hand_full_scale(SECTION[corner], temp=float(spec.corner(corner)["temp"]))["full_scale"] \
            * s["i_bias"] / COND["pd_ibias"]
        assert s["full_scale"] == pytest.approx(h, rel=0.05), (view, corner)
        # the finite V1 edges take part of each half period off the 0..180 swing: at most the longest
        # edge's share of the period (edge_pct; measured 0.37-0.40 of it at 100 kHz, 0.50-0.61 at the
        # top of the range, where the VCO's edges through the buffer are 5-12 % of T)
        loss = 1.0 - s["sim_full_scale"] / s["full_scale"]
        assert -0.001 <= loss <= s["edge_pct"] / 100.0, (view, corner, loss, s["edge_pct"])
        assert s["sim_full_scale"] == pytest.approx(h, rel=0.05 + s["edge_pct"] / 100.0), (view, corner)
        assert s["sim_slope"] == pytest.approx(2 * s["full_scale"] / 180.0, rel=0.05), (view, corner)
        assert s["vav"][s["intended"].index(0.0)] < 0 < s["vav"][s["intended"].index(180.0)]


def test_linearity_within_the_row(meas):
    for corner, s in driven(meas).items():
        assert spec.passes(spec.row("pd_linearity"), s["pd_linearity"]), corner
        assert s["pd_linearity"] == pytest.approx(s["linearity_edges"], abs=0.6), corner


def test_linearity_against_the_ideal_edge_simulation(meas):
    """Every VCO-driven run that sweeps the phase (the top of the working range too, where the row
    is unmet): its linearity against the second PD's on ideal ramps with the measured V1 edges, within
    0.6 % FS (seen at most 0.23 at the top; a 2x error or the mean for the max is off by 2-7)."""
    n = 0
    for view, corner, s in all_driven(meas):
        if view.startswith("fault_") or s.get("pd_linearity") is None:
            continue
        assert s["pd_linearity"] == pytest.approx(s["linearity_edges"], abs=0.6), (view, corner)
        n += 1
    assert n >= 6, n


def test_unloaded_vco_against_the_vco_bench(measurements, meas):
    """The unloaded VCO in the deck against the VCO block's own sweep at the same control current
    (an independent run of the same cell): 0.2 %. The buffer's load can only slow the VCO: the
    loaded f lies below, by less than 3 %."""
    vco = measurements["vco"]["sch"]["corners"]
    n = 0
    for corner, s in driven(meas).items():
        assert -3.0 < s["f_shift_pct"] < 0.0, corner
        if "sweep" in vco.get(corner, {}):
            curve = [(p["i"], p["f"]) for p in vco[corner]["sweep"]["points"]]
            assert s["f_unloaded"] == pytest.approx(block_vco.f_at(curve, COND["pd_vco_ictl"]), rel=0.002), corner
            n += 1
    assert n >= 1


def test_settling_drift_and_phase_placement(meas):
    """The VCO's period from the window's start and seven periods on agree to 100 ppm (the window
    starts after the drift is gone); V1's duty stays 50 %; V2's crossings land within 3 deg of the
    asked phases (the rest is V2 kicking V1's slewing edge through the quad: the measured phase is
    what the figures use)."""
    driven(meas)
    for view, corner, s in all_driven(meas):
        assert abs(s["drift_ppm"]) < 100, (view, corner)
        assert 0.495 < s["duty_min"] <= s["duty_max"] < 0.505, (view, corner)
        assert s["phase_error"] < 3.0, (view, corner)


def test_levels_edges_and_headroom(meas):
    """The buffer shifts the VCO's swing up by 0.9..1.3 V at gain 0.9..1.02; V1's edges are no
    faster than the VCO's own (a buffer cannot sharpen them) and under 8 % of the period at
    I_ctl = pd_vco_ictl; inside the PD the tail, the lower pair and the quad keep their
    drain-source voltage above 0.2, 0.15 (> 4 UT at 125 C) and 0.3 V."""
    for corner, s in driven(meas).items():
        shift = s["v1p_lo"] - s["vco_lo"]
        gain = (s["v1p_hi"] - s["v1p_lo"]) / (s["vco_hi"] - s["vco_lo"])
        assert 0.9 < shift < 1.3 and 0.9 < gain < 1.02, (corner, shift, gain)
        assert s["v1p_rise"] >= 0.95 * s["vco_rise_unloaded"], corner
        assert s["edge_pct"] < 8.0, corner
        hr = s["headroom"]
        assert hr["tail"] > 0.2 and hr["lower"] > 0.15 and hr["quad"] > 0.3, (corner, hr)


def test_buffer_current_against_its_netlist(meas):
    """The buffer draws pin + copy + two pull-ups: I_in*(1 + k_n + 2*k_n*k_p) from the netlist's
    W/L ratios (250 nA at 25 nA in): 5 %."""
    h = pd.vbuf_hand_current()
    assert h["i_total"] == pytest.approx(10 * COND["vbuf_ibias"])
    for corner, s in driven(meas).items():
        assert s["i_buffer"] == pytest.approx(h["i_total"], rel=0.05), corner
        assert s["i_pin"] == pytest.approx(COND["vbuf_ibias"], rel=1e-3), corner


def test_quad_half_offset_shift_against_its_threshold(meas):
    """MQ3 at half width moves the MQ3/MQ4 pair's switching point by n*UT*ln 2 of V1D; over V1D's
    slew at the crossing (from the measured 10-90 % edges) that is a time dt, at the one V1 edge of
    a period that the X1 pair switches near quadrature: the zero crossing moves by -180*dt/T. The
    simulated shift against the nominal cell at the same corner: 0.6..1.4 of it (seen 0.97..1.0;
    square edges of 10 ns make it 0.005 deg, which is why the ideal-square benches cannot see it)."""
    view = "fault_quad_half"
    assert view in meas, "make test runs every planted netlist fault: the quad_half view is missing"
    for corner, f in driven(meas, view).items():
        s = driven(meas)[corner]
        slew = 0.8 * ((s["v1p_hi"] - s["v1p_lo"]) / s["v1p_rise"] + (s["v1n_hi"] - s["v1n_lo"]) / s["v1n_fall"])
        dt = N_SLOPE * UT27 * math.log(2) / slew
        hand = -180.0 * dt / s["period"]
        assert 0.6 <= (f["offset"] - s["offset"]) / hand <= 1.4, (corner, f["offset"] - s["offset"], hand)


def test_row_figures_hold_the_vco_drive(meas):
    n = 0
    for view in ("sch", "pex"):
        vd = pd.matrix_corners(meas.get(view, {}).get("vco_drive", {}))
        top = pd.matrix_corners(meas.get(view, {}).get("vco_drive_top", {}))
        if top:
            n += 1
            assert pd.figure(meas[view], "pd_offset") >= max(abs(c["offset"]) for c in top.values())
        if not vd:
            continue
        assert pd.figure(meas[view], "pd_offset") >= max(abs(c["offset"]) for c in vd.values())
        assert pd.figure(meas[view], "pd_linearity") >= max(c["pd_linearity"] for c in vd.values())
    assert n == 2, "the VCO-driven run at the top of the working range runs on both views"


def test_top_of_range_drive_is_the_cores_own(meas):
    """The VCO-driven run at the top: the VCO at the control current of its own sweep's 200 kHz
    (loaded by the buffer it runs within 3 % of it), the PD's IBIAS at IPD/IHI times that current
    (the reference's netlist), and V2 at the loaded VCO's period."""
    import block_iref
    m = block_iref.mirror()
    for view in ("sch", "pex"):
        for corner, s in meas[view]["vco_drive_top"].items():
            assert 0.97 * pd.F_TOP < s["f_loaded"] < 1.01 * pd.F_TOP, (view, corner, s["f_loaded"])
            o = meas[view]["offset_top"][corner]
            assert s["i_bias"] == pytest.approx(o["i_bias"], rel=1e-4), (view, corner)
            assert s["i_tail"] / s["i_bias"] == pytest.approx(4.0, rel=0.05)
    assert m["ipd"] / m["ihi"] == pytest.approx(4.571, rel=1e-3)


# ---- 3. the buffer netlist ----

def test_buffer_is_hv_devices_only():
    """Every element of the cell is an sg13_hv nmos or pmos instance: no ideal source, resistor,
    capacitor or controlled source anywhere in the file."""
    lines = [l.strip() for l in open(BUF).read().replace("\n+", " ").splitlines()]
    body = [l for l in lines if l and not l.startswith("*") and not l.startswith(".")]
    assert body
    for l in body:
        tok = l.split()
        assert tok[0][0].upper() == "X", l
        model = [t for t in tok[1:] if "=" not in t][-1]
        assert model in ("sg13_hv_nmos", "sg13_hv_pmos"), l
    assert [l.split()[:2] for l in lines if l.startswith(".subckt")] == [[".subckt", "vco_buffer"]]


def test_buffer_followers_and_pins():
    """Pins VDD VSS IB INP INN OUTP OUTN; each output is a pmos follower's source with its bulk
    on it (no body effect) and its drain on VSS, gated by its input, pulled up by a pmos from VDD."""
    pins = next(l.split()[2:] for l in open(BUF) if l.startswith(".subckt"))
    assert pins == ["VDD", "VSS", "IB", "INP", "INN", "OUTP", "OUTN"]
    insts = netlist.instances(BUF, "vco_buffer")
    for inp, out in (("INP", "OUTP"), ("INN", "OUTN")):
        fol = [i for i in insts if i["nodes"][1] == inp]
        assert len(fol) == 1 and fol[0]["model"] == "sg13_hv_pmos", inp
        d, g, src, b = fol[0]["nodes"]
        assert (d, src, b) == ("VSS", out, out), fol
        up = [i for i in insts if i["nodes"][0] == out and i["nodes"][2] == "VDD"]
        assert len(up) == 1 and up[0]["model"] == "sg13_hv_pmos", out
    # the two sides are one size
    f1, f2 = (next(i for i in insts if i["nodes"][1] == p) for p in ("INP", "INN"))
    assert f1["params"] == f2["params"]


def test_bench_holds_the_buffer_and_both_vcos():
    deck = open(os.path.join(ROOT, "benches", "pd_vco_drive.spice")).read()
    assert re.findall(r"^\.include (\S+)$", deck, re.M) == ["@DUT@", "@DUT_VCO@",
                                                           "@ROOT@/cells/vco_buffer/vco_buffer.spice"]
    assert len(re.findall(r"^X\w+ \S+ 0 \S+ \S+ \S+ vco$", deck, re.M)) == 2
    assert "@ROOT@" in open(os.path.join(ROOT, "flow", "sim.tcl")).read()
