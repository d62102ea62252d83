"""Each reported PD figure against an independent hand analysis, tightly enough to catch a factor
of 2, a swapped sense and min for max; and the measurement code on synthetic inputs.

Independent means: the hand values take the bias from spec/conditions.csv, sizes from the cell
netlist and resistor values from the kit's model files (flow/kit.py), or quasi-static DC transfers
(a different analysis than the transient they check). The extracted view is held against the
SCHEMATIC's hand values, so a layout that is not the schematic fails here even without LVS."""
import math
import os
import subprocess

import numpy as np
import pytest

import check
import kit
import block_gilbert_pd as pd
import netlist
import spec
from conftest import MODE, ROOT, RUN, kit_env


@pytest.fixture(scope="module")
def meas(measurements):
    """The phase detector's measurements."""
    return measurements["gilbert_pd"]

SECTION = {c["name"]: c["res"] for c in spec.corners("full", "all temps")}


# ---- the measurement code on synthetic inputs ----

def sweep_recs(vav_of_phi, phases=np.arange(0, 181, 10.0), i=1e-6, r=1e5):
    recs = [{"state": "A", "i_tail": i, "i_bias": i / 2, "r_a": r}, {"state": "B", "i_tail": i, "r_b": r}]
    return recs + [{"phase": p, "vav": vav_of_phi(p)} for p in phases]


def test_linearity_measure_on_a_known_bow():
    """The ideal line plus a 4 % FS bow peaking at 90 deg -> 4.000 % at 90 deg."""
    i, r = 1e-6, 1e5
    s = pd.sweep(sweep_recs(lambda p: pd.ideal_line(p, i, r) + 0.04 * i * r * math.sin(math.radians(p))))
    assert s["pd_linearity"] == pytest.approx(4.0, rel=1e-6) and s["worst_phase"] == 90.0


@pytest.mark.parametrize("edge", [10.0, 170.0])
def test_linearity_window_reaches_its_ends(edge):
    """A 6 % FS error at exactly 10 or 170 deg counts (a narrowed window would miss it); the same
    error at 0 or 180 deg, outside the brief's 10..170, does not."""
    i, r = 1e-6, 1e5
    bump = lambda at: (lambda p: pd.ideal_line(p, i, r) + (0.06 * i * r if p == at else 0.0))
    s = pd.sweep(sweep_recs(bump(edge)))
    assert s["pd_linearity"] == pytest.approx(6.0) and s["worst_phase"] == edge
    assert pd.sweep(sweep_recs(bump(0.0 if edge == 10.0 else 180.0)))["pd_linearity"] == pytest.approx(0.0, abs=1e-9)


def test_ideal_line_sense():
    """Eq. (9-39): -I*R at 0 deg (inputs in phase), 0 at 90, +I*R at 180."""
    assert pd.ideal_line(np.array([0.0, 90.0, 180.0]), 1e-6, 1e5) == pytest.approx([-0.1, 0.0, 0.1])


def synthetic_modulator(carrier, n_slope=1.35, gain=2.0, vos=1e-3, a1=pd.A1):
    """DC transfers of a tanh-law quad and a linear lower pair, and the spectrum lines a product
    of the two must give: checks spectrum() and hand_modulator() on known numbers."""
    nvt = n_slope * 0.025852
    recs = [{"seed": 0.0, "vos": vos, "vm": pd.VM}]
    for c in (-1.0, 1.0):
        recs += [{"seed": 0.0, "port": "v2", "c": c, "x": x, "vod": c * gain * x} for x in np.linspace(-0.2, 0.2, 201)]
        recs += [{"seed": 0.0, "port": "v1", "c": c, "x": x, "vod": c * math.tanh(x / (2 * nvt))}
                 for x in np.linspace(-0.6, 0.6, 241)]
    th = np.linspace(0, 2 * math.pi, 20000, endpoint=False)
    v1 = a1 * (np.sign(np.sin(th)) if carrier == "square" else np.sin(th))
    g = np.tanh(v1 / (2 * nvt)) / math.tanh(a1 / (2 * nvt))
    c1, c3, c5 = (2 * np.mean(g * np.sin(k * th)) for k in (1, 3, 5))
    sb = {n: abs(c) / 2 * gain * pd.VM for n, c in ((1, c1), (3, c3), (5, c5))}
    car = abs(c1) * gain * vos
    fc, fm = pd.FC, pd.FM
    lines = [(fm, 0.0), (fc, car), (2 * fc - fm, 0.0), (2 * fc, 0.0), (2 * fc + fm, 0.0)]
    lines += [(n * fc + s * fm, sb[n]) for n in (1, 3, 5) for s in (-1, 1)]
    for f, a in lines:
        recs.append({"seed": 0.0, "f": f, "amp": a})
    return recs, c3 / c1


@pytest.mark.parametrize("carrier", ["square", "sine"])
def test_modulator_hand_on_known_transfers(carrier):
    recs, ratio = synthetic_modulator(carrier)
    s = pd.spectrum(recs, carrier)[0]
    h = s["hand"]
    assert s["third_to_first"] == pytest.approx(abs(ratio), rel=1e-3)
    assert h["third_to_first"] == pytest.approx(abs(ratio), rel=1e-3)
    assert h["sideband1"] == pytest.approx(s["sideband1"], rel=1e-3)
    assert h["feedthrough_db"] == pytest.approx(s["feedthrough_db"], abs=0.01)
    if carrier == "square":
        assert h["carrier"] == pytest.approx(pd.square_harmonic(1) * 2.0 * 1e-3, rel=1e-3)
        assert abs(ratio) == pytest.approx(1 / 3, rel=1e-3)
    else:                       # a sine carrier of the same swing is not a square: third/first < 1/3
        assert 0.25 < abs(ratio) < 0.32


def test_sine_carrier_hand_sees_a_quarter_amplitude():
    """Driven at a quarter of the spec amplitude, the quad no longer switches: the hand (spec
    amplitude) and the lines (what was driven) disagree by far more than the tests allow."""
    recs, _ = synthetic_modulator("sine", a1=pd.A1 / 4)
    s = pd.spectrum(recs, "sine")[0]
    assert s["third_to_first"] < 0.5 * s["hand"]["third_to_first"]


def test_square_harmonics_formula():
    """Ref 000 eq. (9-34): A_n = sin(n*pi/2)/(n*pi/4): 4/pi, 0, -4/(3 pi)."""
    assert [pd.square_harmonic(n) for n in (1, 2, 3)] == pytest.approx([4 / math.pi, 0.0, -4 / (3 * math.pi)], abs=1e-12)


# ---- full scale, tail and supply against the hand values ----

def test_hand_values_read_the_netlist_and_the_kit():
    insts = netlist.instances(pd.SCH, pd.CELL)
    assert pd.mirror_ratio(insts) == pytest.approx(4.0)
    # a res corner moves R by its sheet: wcs/typ = 286/260 on the body, heads unchanged
    h = {s: pd.hand_full_scale(s)["r_load"] for s in ("res_typ", "res_wcs", "res_bcs")}
    assert h["res_wcs"] / h["res_typ"] == pytest.approx(kit.rppd_sheet("res_wcs") / kit.rppd_sheet("res_typ"), rel=0.01)
    assert h["res_bcs"] < h["res_typ"] < h["res_wcs"]


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_full_scale_against_hand_analysis(meas, view):
    """Simulated full scale (half the swing of the sweep from 0 to 180 deg) against IBIAS x mirror
    ratio x kit loads, at every corner: 3 % (a tail at 2x or 0.5x, a load at 2x, a swapped sense
    or a wrong res section all fail)."""
    corners = meas[view]["corners"]
    assert corners, f"no sweeps in view {view}"
    for corner, c in corners.items():
        temp = float(spec.corner(corner)["temp"])
        s, h = c["sweep"], pd.hand_full_scale(SECTION[corner], temp=temp)
        assert s["sim_full_scale"] == pytest.approx(h["full_scale"], rel=0.03), corner
        assert s["i_tail"] == pytest.approx(h["i_tail"], rel=0.03), corner
        for side, node in (("r_a", "OUTP"), ("r_b", "OUTN")):
            hand_r = pd.load_resistance(netlist.instances(pd.SCH, pd.CELL), node, SECTION[corner], temp=temp)
            assert s[side] == pytest.approx(hand_r, rel=0.01 if view == "sch" else 0.03), (corner, side)
        assert s["vav"][0] < 0 < s["vav"][-1], corner
        assert s["sim_slope"] == pytest.approx(2 * h["full_scale"] / 180.0, rel=0.03), corner


def test_supply_current_against_hand_analysis(meas):
    """Supply = IBIAS + tail: the bias of spec/conditions.csv times (1 + mirror ratio), 3 %."""
    for corner, c in meas["sch"]["corners"].items():
        h = pd.hand_full_scale(SECTION[corner])
        assert c["sweep"]["supply"] == pytest.approx(h["supply"], rel=0.03), corner
        assert c["sweep"]["i_bias"] == pytest.approx(spec.conditions()["pd_ibias"], rel=1e-3), corner


# ---- static phase offset ----

def edge_terms(meas):
    return {k: c["offset_nominal"]["hand_edge"] for k, c in meas["sch"]["corners"].items()}


def test_offset_against_hand_analysis_per_corner(meas):
    """Nominal offset at every corner against the static term of the load drops plus the edge term
    estimated from the operating point's capacitances: the estimate leaves out the tail node's
    excursion while both gates cross, so it is allowed to fall short by 35 % of itself."""
    for corner, c in meas["sch"]["corners"].items():
        o, e = c["offset_nominal"], c["offset_nominal"]["hand_edge"]
        assert e is not None and e["offset"] < 0, corner
        assert o["offset"] == pytest.approx(o["hand"] + e["offset"], abs=0.35 * abs(e["offset"]) + 0.05), corner


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_offset_per_sample_against_hand_analysis(meas, view):
    """Every Monte Carlo sample at every Monte Carlo corner against the hand static term of its own
    load drops: what is left (the edge term) is the same in every sample to 0.15 deg. On the
    schematic it agrees with the sample's own edge estimate; after extraction it is larger (the
    layout's junction areas and wiring add capacitance at X), between 1 and 2.5 times the
    schematic's estimate."""
    samples = []
    # the bench source's Monte Carlo (100 kHz) and the one at the top of the working range (200 kHz
    # with the core's tail there): the edge estimate is the run's own (its period and tail)
    for key, nominal in (("offset_mc", lambda c: meas["sch"]["corners"][c]["offset_nominal"]),
                         ("offset_top_mc", lambda c: meas["sch"]["offset_top"][c])):
        mcs = meas[view][key]
        assert sorted(mcs) == sorted(str(spec.runsize("mc_corners", MODE)).split()), key
        for corner, mc in mcs.items():
            res = {k: s["offset"] - s["hand"] for k, s in mc["samples"].items()}
            assert max(res.values()) - min(res.values()) < 0.15 * (2.0 if key == "offset_top_mc" else 1.0), (key, corner, res)
            for seed, s in mc["samples"].items():
                e = s["hand_edge"] or nominal(corner)["hand_edge"]
                # the edge charge over this sample's own tail and period (an extracted run at the
                # top has its own IBIAS, from the extracted VCO's sweep)
                period = pd.COND["pd_period_fast" if key == "offset_top_mc" else "pd_period"]
                i_tail = s["i_bias"] * pd.mirror_ratio(netlist.instances(pd.SCH, pd.CELL))
                edge = -180.0 * e["q_edge"] / (i_tail * period)
                if view == "sch":
                    assert res[seed] == pytest.approx(edge, abs=0.35 * abs(edge) + 0.05), (key, corner, seed)
                else:
                    assert 1.0 <= res[seed] / edge <= 2.5, (key, corner, seed, res[seed], edge)
            v = [s["offset"] for s in mc["samples"].values()]
            assert mc["worst"] == v[int(np.argmax(np.abs(v)))]
            assert len(v) == spec.runsize("mc_samples", MODE)
            samples += v
    # the row also takes the top's nominal runs at 27 C and the VCO-driven bench's offsets
    # (tests/test_pd_vco_drive.py)
    top = [abs(o["offset"]) for k in ("offset_top", "vco_drive_top") for o in pd.matrix_corners(meas[view][k]).values()]
    assert top
    vd = [abs(c["offset"]) for c in pd.matrix_corners(meas[view].get("vco_drive", {})).values()]
    vd += [abs(e["worst"]) for e in meas[view].get("vco_drive_mc", {}).values()]
    assert pd.figure(meas[view], "pd_offset") == max([abs(x) for x in samples] + top + vd)


def test_offset_of_the_load_fault_against_hand_analysis(meas):
    """Half-length OUTP load: the netlist's own loads say drop_a = drop_b/2 -> -30 deg and a
    33 % FS deviation (0.25*I*R over the 0.75*I*R full scale); the edge term rides on top."""
    f = meas["fault_rload_half"]
    insts = netlist.instances(os.path.join(ROOT, "run", "faults", "rload_half", "gilbert_pd.spice"), "gilbert_pd")
    ra, rb = (pd.load_resistance(insts, n, "res_typ") for n in ("OUTP", "OUTN"))
    hand = pd.hand_offset(ra, rb)
    assert hand == pytest.approx(-30.0, abs=0.5)
    for corner, mc in f["offset_mc"].items():
        for seed, s in mc["samples"].items():
            assert s["offset"] == pytest.approx(hand, abs=1.5), (corner, seed)
    for corner, c in f["corners"].items():
        assert c["sweep"]["pd_linearity"] == pytest.approx(100 * 0.25 / 0.75, abs=2.0), corner


def test_monte_carlo_sample_is_the_same_in_any_split(tmp_path):
    """Fixed seeds: seed 3 run alone equals seed 3 of the four-way split make ran."""
    split = [r for r in pd.load_parts(RUN, "sch", "pd_offset_mc", "tt", "mc") if r["seed"] == 3]
    out = tmp_path / "seed3"
    subprocess.run(["tclsh", "flow/sim.tcl", "pd_offset_mc", "tt", "cells/gilbert_pd/gilbert_pd.spice",
                    str(out), "mc=1", "part=3/8", "NETKIND=sch"], cwd=ROOT, env=kit_env(), check=True,
                   capture_output=True)
    alone = [r for r in pd.parse(str(out / "results.txt")) if r["seed"] == 3]
    assert alone and alone == split
    # and mismatch is really drawn: samples differ from each other
    offs = {round(s["offset"], 6) for s in pd.offsets(pd.load_parts(RUN, "sch", "pd_offset_mc", "tt", "mc")).values()}
    assert len(offs) > 1


# ---- balanced modulator ----

def all_spectra(meas, views=("sch", "pex")):
    for view in views:
        for carrier, e in meas[view].get("modulator", {}).items():
            for kind, entries in e.items():
                for corner, entry in entries.items():
                    for seed, s in entry["samples"].items():
                        yield view, carrier, f"{kind}.{corner}", seed, s


def test_feedthrough_per_sample_against_hand_analysis(meas):
    """Every sample of the schematic and extracted views, both carriers, against the hand analysis
    from that sample's own DC transfers.
    Square carrier (the output only takes the two held states, so the hand is exact), tiered in dB:
    0.1 dB where the carrier line is within 60 dB of the sideband, 1 dB to 80 dB, beyond that both
    must be past 80 dB (the nominal cell's DFT floor is about 250 dB down).
    Sine carrier (the bilinear model of the quad's transition), as carrier/sideband amplitude
    ratios: 1 % of the hand ratio plus a term the model leaves out, at most -70 dB of the sideband
    (seen: about -75 dB): 0.1 dB at the worst samples (~28 dB), 0.5 dB at 47 dB.
    A 40 dB disagreement between simulation and hand cannot pass anywhere above 70 dB."""
    n = 0
    for view, carrier, kind, seed, s in all_spectra(meas):
        sim, hand = s["feedthrough_db"], s["hand"]["feedthrough_db"]
        where = (view, carrier, kind, seed, sim, hand)
        if carrier == "sine":
            rs, rh = 10 ** (-sim / 20), 10 ** (-hand / 20)
            assert abs(rs - rh) <= 0.01 * rh + 10 ** (-70 / 20), where
        elif min(sim, hand) < 60:
            assert sim == pytest.approx(hand, abs=0.1), where
        elif min(sim, hand) < 80:
            assert sim == pytest.approx(hand, abs=1.0), where
        else:
            assert sim > 80 and hand > 80, where
        n += 1
    assert n >= 3 * spec.runsize("mc_samples", MODE)


def test_sidebands_against_hand_analysis(meas):
    """First sideband and the third- and fifth-to-first ratios of every sample (the fault views too)
    against the hand values: 1 %. The square carrier's ratios are A3/A1 = 1/3 and A5/A1 = 1/5 of
    eq. (9-34), computed by code; the sine carrier's follow from the quad's own DC transfer driven
    by the spec's sine (about 0.30 and 0.14)."""
    views = [v for v in meas if v in ("sch", "pex") or v.startswith("fault_")]
    for view, carrier, kind, seed, s in all_spectra(meas, views):
        h = s["hand"]
        where = (view, carrier, kind, seed)
        assert s["sideband1"] == pytest.approx(h["sideband1"], rel=0.01), where
        assert s["third_to_first"] == pytest.approx(h["third_to_first"], rel=0.01), where
        assert s["fifth_to_first"] == pytest.approx(h["fifth_to_first"], rel=0.02), where
        if carrier == "square":
            for n, key in ((3, "third_to_first"), (5, "fifth_to_first")):
                a = abs(pd.square_harmonic(n) / pd.square_harmonic(1))
                assert spec.limit_passes("mod_harmonic_error", 100 * abs(s[key] / a - 1)), (where, n, s[key])
        else:
            assert s["third_to_first"] < 0.32 and s["fifth_to_first"] < 0.18


def test_harmonic_gate_sees_a_swapped_n_and_its_limit():
    """A_3/A_1 = 1/3 and A_5/A_1 = 1/5; the gate (spec/limits.csv mod_harmonic_error, max 2 %)
    fails a ratio just past 2 % and one taken for the other harmonic, on both sides."""
    lim = spec.limits()["mod_harmonic_error"]
    assert (lim["value"], lim["kind"]) == (2.0, "max")
    a3 = abs(pd.square_harmonic(3) / pd.square_harmonic(1))
    assert a3 == pytest.approx(1 / 3) and abs(pd.square_harmonic(5) / pd.square_harmonic(1)) == pytest.approx(1 / 5)
    for err in (1.99, -1.99):
        assert spec.limit_passes("mod_harmonic_error", abs(100 * ((1 + err / 100) * a3 / a3 - 1)))
    for err in (2.01, -2.01):
        assert not spec.limit_passes("mod_harmonic_error", abs(100 * ((1 + err / 100) * a3 / a3 - 1)))
    assert not spec.limit_passes("mod_harmonic_error", 100 * abs((1 / 5) / a3 - 1))


def test_known_offset_feedthrough_against_hand(meas):
    """A known V2 offset, by the tanh law of the lower pair: the carrier line is
    (4/pi)*I*R*mean(tanh((vos + vm*sin)/(2*n*VT))) with I*R the hand full scale and n from the DC
    transfer's slope at zero (between 1.2 and 1.8 in weak inversion): 5 %."""
    vos = meas["sch"]["modulator"]["square"]["vos"]["tt"]["samples"]["0"]
    assert vos["vos"] == pytest.approx(1e-3)
    fs = pd.hand_full_scale("res_typ")["full_scale"]
    n = fs / abs(vos["hand"]["gain_at_zero"]) / (2 * 0.025852)
    assert 1.2 < n < 1.8
    th = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    line = 4 / math.pi * fs * abs(np.mean(np.tanh((vos["vos"] + pd.VM * np.sin(th)) / (2 * n * 0.025852))))
    assert vos["carrier"] == pytest.approx(line, rel=0.05)
    assert vos["sideband1"] == pytest.approx(
        2 / math.pi * fs * 2 * abs(np.mean(np.tanh(pd.VM * np.sin(th) / (2 * n * 0.025852)) * np.sin(th))), rel=0.05)


def test_nominal_cell_has_no_carrier_and_no_even_lines(meas):
    """The balanced cell without mismatch: no line at fc and none at 2*fc +- fm, at every corner of
    both views and both carriers, each at least mod_balanced_line (spec/limits.csv) below the first
    sideband."""
    n = 0
    for view in ("sch", "pex"):
        for carrier, e in meas[view]["modulator"].items():
            for corner, nom in e.get("nominal", {}).items():
                s = nom["samples"]["0"]
                for key in ("feedthrough_db", "second_db"):
                    assert spec.limit_passes("mod_balanced_line", s[key]), (view, carrier, corner, key, s[key])
                n += 1
    assert n >= 2 * len(spec.corners(MODE, "all"))


def test_balanced_line_gate_value_and_sense():
    lim = spec.limits()["mod_balanced_line"]
    assert (lim["value"], lim["kind"]) == (60.0, "min")
    assert spec.limit_passes("mod_balanced_line", 60.01) and not spec.limit_passes("mod_balanced_line", 59.99)
    assert pd.db_below(1.0, 1e-3) == pytest.approx(60.0) and pd.db_below(1.0, 0.0) == math.inf


def test_feedthrough_worst_is_the_minimum_at_every_monte_carlo_corner(meas):
    for view in ("sch", "pex"):
        mcs = meas[view]["modulator"]["square"]["mc"]
        assert sorted(mcs) == sorted(str(spec.runsize("mc_corners", MODE)).split()), view
        for corner, mc in mcs.items():
            v = [s["feedthrough_db"] for s in mc["samples"].values()]
            assert mc["worst"] == min(v) and len(v) == spec.runsize("mc_samples", MODE), (view, corner)
        assert pd.figure(meas[view], "mod_feedthrough") == min(mc["worst"] for mc in mcs.values())


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_feedthrough_goal_at_every_monte_carlo_corner(meas, view):
    """Issue 8: the worst sample at the gated amplitude holds mod_feedthrough_goal (27 dB, 3 dB over
    the brief's 24) at tt and both extremes, schematic and extracted."""
    lim = spec.limits()["mod_feedthrough_goal"]
    assert (lim["value"], lim["kind"]) == (27.0, "min") and lim["value"] > spec.row("mod_feedthrough").limit
    assert spec.limit_passes("mod_feedthrough_goal", 27.01) and not spec.limit_passes("mod_feedthrough_goal", 26.99)
    for corner, mc in meas[view]["modulator"]["square"]["mc"].items():
        assert mc["vm"] == spec.conditions()["mod_vm"], corner
        assert spec.limit_passes("mod_feedthrough_goal", mc["worst"]), (view, corner, mc["worst"])


def tanh_feedthrough_shift(vm, vm0, n):
    """By the lower pair's tanh law, how many dB the feedthrough of one sample (one offset) moves
    when Vm goes from vm0 to vm: the sideband is the fundamental of tanh(vm*sin/(2*n*UT)), the
    carrier line the offset times the mean slope sech^2 over the modulating period."""
    th = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    ut2 = 2 * n * 0.025852
    s = lambda v: abs(np.mean(np.tanh(v * np.sin(th) / ut2) * np.sin(th)))
    c = lambda v: np.mean(1 / np.cosh(v * np.sin(th) / ut2) ** 2)
    return 20 * math.log10((s(vm) / c(vm)) / (s(vm0) / c(vm0)))


def test_feedthrough_against_the_modulating_amplitude(meas):
    """The carrier line comes from the lower pair's offset alone, the sideband grows with Vm: the
    same sample (same seed, same offset) at Vm/2 and 2*Vm moves by what the tanh law of the pair
    says (about -6.6 and +7.7 dB: 6.02 dB per doubling plus the tanh's averaging), within 0.3 dB,
    with n from the pair's own DC transfer; a law without the tanh (6.02 dB) misses at 2*Vm."""
    sq = meas["sch"]["modulator"]["square"]
    c = spec.conditions()
    fs = pd.hand_full_scale("res_typ")["full_scale"]
    for kind, vm in (("mclo", c["mod_vm_low"]), ("mchi", c["mod_vm_high"])):
        assert kind in sq, kind
        for corner, e in sq[kind].items():
            assert e["vm"] == vm
            base = sq["mc"][corner]["samples"]
            for seed, s in e["samples"].items():
                n = fs / abs(base[seed]["hand"]["gain_at_zero"]) / (2 * 0.025852)
                assert 1.2 < n < 1.8, n
                want = base[seed]["feedthrough_db"] + tanh_feedthrough_shift(vm, c["mod_vm"], n)
                assert s["feedthrough_db"] == pytest.approx(want, abs=0.3), (kind, corner, seed)
            if kind == "mchi":
                assert abs(s["feedthrough_db"] - base[seed]["feedthrough_db"] - 6.02) > 0.6


# ---- the PD's Monte Carlo spreads against their Pelgrom sums (the hand terms of reports/spec.md) ----

def vos_from_feedthrough(sample):
    """|Vos| of a sample from its feedthrough: carrier/sideband = 2*Vos/Vm."""
    return sample["vm"] / 2.0 * 10 ** (-sample["feedthrough_db"] / 20.0)


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_offset_and_vos_spreads_match_their_pelgrom_sums(meas, view):
    """At every Monte Carlo corner of each view: the offset's sample sigma against
    sigma_offset_hand (45 x the loads' ratio sigma from the kit's rppd card), and the lower pair's
    rms |Vos| (from each sample's feedthrough) against sigma_vos_hand (the kit's delvto over W*L),
    each inside the sampling band of block_iref.sigma_ratio_band (with 40 samples a factor 2
    either way falls outside)."""
    import block_iref
    for c, e in meas[view]["offset_mc"].items():
        r = e["sigma"] / pd.sigma_offset_hand()
        lo, hi = block_iref.sigma_ratio_band(e["n"])
        assert lo <= r <= hi, (view, c, r)
    for c, e in meas[view]["modulator"]["square"]["mc"].items():
        vos = np.array([vos_from_feedthrough(s) for s in e["samples"].values()])
        r = math.sqrt(np.mean(vos ** 2)) / pd.sigma_vos_hand()
        lo, hi = block_iref.sigma_ratio_band(len(vos) + 1)      # an rms about zero: n degrees of freedom
        assert lo <= r <= hi, (view, c, r)


def test_the_spread_band_rejects_a_factor_2_at_40_samples():
    import block_iref
    lo, hi = block_iref.sigma_ratio_band(40)
    assert lo > 0.5 and hi < 2.0
    assert vos_from_feedthrough({"vm": 0.05, "feedthrough_db": 20.0}) == pytest.approx(0.0025)


def test_pelgrom_sums_from_the_kit_and_the_netlist():
    """The hand sigmas recomputed from the kit's cards and the netlist's sizes: the lower pair
    (two 200/6 um devices, delvto 7 mV*um), the loads (four 0.5/48 um strips a side, r3_cmc's
    rsh, w and l terms)."""
    mm = kit.mos_mismatch("sg13_hv_nmos")["delvto"]
    assert pd.sigma_vos_hand() == pytest.approx(math.sqrt(2) * mm / math.sqrt(200 * 6))
    r = kit.rppd_mismatch()
    strip = math.sqrt((0.01 * r["rsh"]) ** 2 / (0.5 * 48) + (r["w"] / math.sqrt(48) / 0.5) ** 2
                      + (r["l"] / math.sqrt(0.5) / 48) ** 2)
    assert pd.sigma_offset_hand() == pytest.approx(45 * math.sqrt(2) * strip / 2)
