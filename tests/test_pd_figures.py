"""Each reported PD figure against an independent hand analysis or simulation, tightly enough to
catch a factor of 2, a swapped sense and min for max; and the measurement code on known inputs."""
import os
import re
import subprocess

import numpy as np
import pytest

import check
import measure
import spec
from conftest import ROOT, RUN, kit_env

IBIAS, MIRROR = 0.5e-6, 2.0          # bench bias into IBIAS, tail mirror ratio of the schematic


def test_linearity_measure_on_a_known_bow():
    """Synthetic sweep: the ideal line plus a 4 % FS bow peaking at 90 deg -> 4.000 %."""
    i, r = 1e-6, 1e5
    phi = np.linspace(0, 180, 19)
    bow = 0.04 * i * r * np.sin(np.radians(phi))
    recs = [{"state": "A", "i_tail": i, "i_bias": i / 2, "r_a": r}, {"state": "B", "i_tail": i, "r_b": r}]
    recs += [{"phase": p, "vav": v} for p, v in zip(phi, measure.ideal_line(phi, i, r) + bow)]
    s = measure.sweep(recs)
    assert s["pd_linearity"] == pytest.approx(4.0, rel=1e-6)
    assert s["worst_phase"] == 90.0
    # a bow outside 10..170 deg does not count
    recs2 = [x if "phase" not in x else {**x, "vav": measure.ideal_line(x["phase"], i, r)
                                         + (0.2 * i * r if x["phase"] in (0.0, 180.0) else 0.0)}
             for x in recs]
    assert measure.sweep(recs2)["pd_linearity"] == pytest.approx(0.0, abs=1e-9)


def test_ideal_line_sense():
    """Eq. (9-39): -I*R at 0 deg (inputs in phase), 0 at 90, +I*R at 180."""
    assert measure.ideal_line(np.array([0.0, 90.0, 180.0]), 1e-6, 1e5) == pytest.approx([-0.1, 0.0, 0.1])


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_switched_transfer_against_hand_analysis(meas, view):
    """Full scale and slope of every simulated sweep against I*R and 2*I*R/pi per rad from the
    corner's own operating point: 3 % (catches 2x and a swapped sense)."""
    corners = meas[view]["corners"]
    assert corners, f"no sweeps in view {view}"
    for corner, c in corners.items():
        s = c["sweep"]
        assert s["sim_full_scale"] == pytest.approx(s["full_scale"], rel=0.03), corner
        assert s["sim_slope"] == pytest.approx(s["hand_slope"], rel=0.03), corner
        assert s["vav"][0] < 0 < s["vav"][-1], corner
        # the tail the bias mirror should give (hand: 1:2 mirror of 0.5 uA), 10 %
        assert s["i_tail"] == pytest.approx(IBIAS * MIRROR, rel=0.10), corner


def test_supply_current_against_the_load_drop(meas):
    """Supply figure (current from VDD) against the drop over the loads it produces: an
    independent reading of the same op (catches a factor of 2 and the wrong source)."""
    for corner, c in meas["sch"]["corners"].items():
        s = c["sweep"]
        assert s["drop_a"] / s["r_a"] == pytest.approx(s["i_tail"], rel=1e-3)
        # supply = tail + bias; the bias is the 0.5 uA the bench forces, the tail twice it (hand)
        assert s["i_bias"] == pytest.approx(IBIAS, rel=1e-3)
        assert s["supply"] == pytest.approx(IBIAS * (1 + MIRROR), rel=0.10)
        # the loads are ~100 kohm rppd strips: 4 x 48 um / 0.5 um at ~260 ohm/sq (+-10 % corner)
        assert 0.85 * 99.8e3 < s["r_load"] < 1.15 * 99.8e3, corner


def test_offset_per_sample_against_hand_analysis(meas):
    """Each Monte Carlo sample's offset against the load-drop hand formula plus the nominal
    cell's systematic edge term: 0.1 deg."""
    for view in ("sch", "pex"):
        mc = meas[view]["offset_mc"]
        sys_off = meas[view]["corners"][mc["corner"]]["offset_nominal"]["offset"]
        for seed, s in mc["samples"].items():
            assert s["offset"] == pytest.approx(s["hand"] + sys_off, abs=0.1), (view, seed)
        v = [s["offset"] for s in mc["samples"].values()]
        assert mc["worst"] == v[int(np.argmax(np.abs(v)))]
        assert check.figure(meas[view], "pd_offset") == max(abs(x) for x in v)


def test_offset_of_the_load_fault_against_hand_analysis(meas):
    """Half-length OUTP load: hand analysis says -30 deg (drop_a = drop_b/2 -> p = 1/3) and a
    33 % FS deviation (0.25*I*R over the 0.75*I*R full scale); the switching-edge term of the
    good cell (about -0.9 deg, -1 % FS at 100 kHz) rides on top."""
    f = meas["fault_rload_half"]
    for seed, s in f["offset_mc"]["samples"].items():
        assert s["offset"] == pytest.approx(-30.0, abs=1.5), seed
        assert s["offset"] == pytest.approx(s["hand"], abs=1.5), seed
    for corner, c in f["corners"].items():
        assert c["sweep"]["pd_linearity"] == pytest.approx(100 * 0.25 / 0.75, abs=2.0), corner


def test_feedthrough_against_hand_analysis(meas):
    """A known 1 mV offset on V2 with a square carrier: the DFT bench's carrier line, first
    sideband and their ratio against the hand analysis from the nominal cell's DC transfer
    (quasi-static f(V2d) times a +-1 carrier of fundamental 4/pi): 10 % and 1 dB."""
    vos = meas["sch"]["modulator"]["square"]["vos"]
    sp, hand = vos["samples"]["0"], vos["hand_from_nominal"]
    assert sp["vos"] == pytest.approx(1e-3)
    assert sp["carrier"] == pytest.approx(hand["carrier"], rel=0.10)
    assert sp["sideband1"] == pytest.approx(hand["sideband1"], rel=0.10)
    assert sp["feedthrough_db"] == pytest.approx(hand["feedthrough_db"], abs=1.0)
    # and the lower pair's small-signal gain agrees with weak inversion: I*R/(2*n*VT), n 1.2..1.8
    st = meas["sch"]["corners"]["tt"]["sweep"]
    n = st["full_scale"] / abs(hand["gain_at_zero"]) / (2 * 0.02585)
    assert 1.2 < n < 1.8


def test_square_carrier_harmonics(meas):
    """Ref 000 eq. (9-34): A_n = sin(n*pi/2)/(n*pi/4), so the third-to-first sideband ratio is 1/3
    and the nominal cell puts no line at the carrier."""
    nom = meas["sch"]["modulator"]["square"]["nominal"]["samples"]["0"]
    assert nom["third_to_first"] == pytest.approx(1 / 3, rel=0.02)
    assert nom["feedthrough_db"] > 60


def test_feedthrough_worst_is_the_minimum(meas):
    mc = meas["sch"]["modulator"]["square"]["mc"]
    v = [s["feedthrough_db"] for s in mc["samples"].values()]
    assert mc["worst"] == min(v) and check.figure(meas["sch"], "mod_feedthrough") == min(v)
    assert len(v) == spec.runsize("mc_samples", os.environ.get("MODE", "ci"))


def test_monte_carlo_sample_is_the_same_in_any_split(tmp_path):
    """Fixed seeds: seed 3 run alone equals seed 3 of the four-way split make ran."""
    split = [r for r in measure.load_parts(RUN, "sch", "pd_offset_mc", "tt", "mc") if r["seed"] == 3]
    out = tmp_path / "seed3"
    subprocess.run(["tclsh", "flow/sim.tcl", "pd_offset_mc", "tt", "cells/gilbert_pd/gilbert_pd.spice",
                    str(out), "mc=1", "part=3/8"], cwd=ROOT, env=kit_env(), check=True,
                   capture_output=True)
    alone = [r for r in measure.parse(str(out / "results.txt")) if r["seed"] == 3]
    assert alone and alone == split


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_feedthrough_per_sample_against_hand_analysis(meas, view):
    """Every Monte Carlo sample's carrier feedthrough against the hand analysis from that same
    sample's DC transfer (the static offset the carrier multiplies). Compared as carrier/sideband
    amplitude ratios: they may differ by a second, switching term no larger than -46 dB (seen:
    about -52 dB), which still catches a factor of 2 on the worst samples (~-28 dB) and a sign."""
    samples = meas[view]["modulator"]["square"]["mc"]["samples"]
    for seed, s in samples.items():
        sim, hand = (10 ** (-x / 20) for x in (s["feedthrough_db"], s["hand"]["feedthrough_db"]))
        assert abs(sim - hand) < 10 ** (-46 / 20), (view, seed, s["feedthrough_db"], s["hand"]["feedthrough_db"])
    worst = min(samples.values(), key=lambda x: x["feedthrough_db"])
    assert worst["feedthrough_db"] == pytest.approx(worst["hand"]["feedthrough_db"], abs=1.5)


def test_bench_tones_match_the_measurement_code():
    """The tones and amplitude measure.py assumes are the ones the modulator bench drives."""
    deck = open(os.path.join(ROOT, "benches", "pd_modulator.spice")).read()
    ctl = open(os.path.join(ROOT, "benches", "pd_modulator.ctl")).read()
    levels = open(os.path.join(ROOT, "benches", "pd_levels.ctl")).read()
    amp, fm = re.search(r"V2P v2p 0 sin\(\{[^}]*\} (\S+)m (\S+)k\)", deck).groups()
    assert 2 * float(amp) * 1e-3 == pytest.approx(measure.VM)
    assert float(fm) * 1e3 == pytest.approx(measure.FM)
    assert "set per = 10u\n" in levels and measure.FC == pytest.approx(1 / 10e-6)
    assert "from=80u to=240u" in ctl     # 2 periods of fm, 16 of fc: coherent
