"""Sign-off gates on gilbert_pd: the good cell is DRC-clean and LVS-matched (from make), and a
case just past each gate fails it: a spacing cut fails DRC, an OUTP/OUTN short and a mis-sized
device fail LVS. The extracted netlist keeps the cell's pins and carries parasitics."""
import json
import os
import re
import subprocess

import pytest

import check
from conftest import ROOT, kit_env

CELL = "gilbert_pd"
SCH = os.path.join(ROOT, "cells", CELL, CELL + ".spice")
FAULTS = os.path.join(ROOT, "tests", "cases", "faults")


def flow(*args):
    return subprocess.run(["tclsh", *args], cwd=ROOT, env=kit_env(), capture_output=True, text=True)


def load(path):
    assert os.path.exists(path), f"{path} missing: run make first"
    with open(path) as f:
        return json.load(f)


def test_good_cell_is_drc_clean():
    d = load(os.path.join(ROOT, "run", "drc", CELL, "drc.json"))
    assert d["violations"] == 0, d["by_rule"]


def test_good_cell_matches_in_lvs():
    d = load(os.path.join(ROOT, "run", "lvs", CELL, "lvs.json"))
    assert d["match"] is True
    assert d["devices_layout"] == d["devices_schematic"] > 0


@pytest.fixture(scope="module")
def fault_gds(tmp_path_factory):
    """Build each layout fault variant once: the good cell script plus the fault script."""
    out = {}
    for name in ("spacing_cut", "outputs_short"):
        d = tmp_path_factory.mktemp(name)
        p = flow("flow/layout.tcl", CELL, str(d / "lay"), os.path.join(FAULTS, f"{CELL}_{name}.tcl"))
        assert p.returncode == 0, p.stderr[-2000:]
        out[name] = (d, str(d / "lay" / f"{CELL}.gds"))
    return out


def test_spacing_cut_fails_drc(fault_gds):
    d, gds = fault_gds["spacing_cut"]
    p = flow("flow/drc.tcl", gds, CELL, str(d / "drc"))
    assert p.returncode != 0
    res = load(str(d / "drc" / "drc.json"))
    assert res["violations"] > 0
    assert any(re.match(r"M\d\.[be]|Cnt|V\d", r) for r in res["by_rule"]), res["by_rule"]


def test_outputs_short_fails_lvs(fault_gds):
    d, gds = fault_gds["outputs_short"]
    p = flow("flow/lvs.tcl", gds, CELL, SCH, str(d / "lvs"))
    assert p.returncode != 0
    assert load(str(d / "lvs" / "lvs.json"))["match"] is False


def test_mis_sized_device_fails_lvs(tmp_path):
    """The good layout against a schematic with one quad device at half width: sizes are compared."""
    bad = tmp_path / f"{CELL}.spice"
    subprocess.run(["python3", "flow/mutate.py", "quad_half", SCH, str(bad)], cwd=ROOT, check=True,
                   capture_output=True)
    p = flow("flow/lvs.tcl", os.path.join(ROOT, "run", "layout", f"{CELL}.gds"), CELL, str(bad),
             str(tmp_path / "lvs"))
    assert p.returncode != 0
    assert load(str(tmp_path / "lvs" / "lvs.json"))["match"] is False


def test_extracted_netlist_keeps_pins_and_has_parasitics():
    path = os.path.join(ROOT, "run", "pex", f"{CELL}.pex.spice")
    text = open(path).read()
    sch = open(SCH).read()
    pins = lambda t: re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", t, re.M | re.I).group(1).split()
    assert pins(text) == pins(sch)
    caps = [l for l in text.splitlines() if re.match(r"^C\S*\s", l, re.I)]
    assert len(caps) > 10, "no parasitic capacitors in the extracted netlist"


def test_post_layout_figures_track_the_schematic(meas):
    """Independent pair of simulations: extracted and schematic at tt agree within a margin much
    smaller than the limits (a broken extraction shows up here before it shows in the gate)."""
    s, p = meas["sch"]["corners"]["tt"], meas["pex"]["corners"]["tt"]
    assert p["sweep"]["full_scale"] == pytest.approx(s["sweep"]["full_scale"], rel=0.05)
    assert abs(p["sweep"]["pd_linearity"] - s["sweep"]["pd_linearity"]) < 1.0
    assert abs(p["offset_nominal"]["offset"] - s["offset_nominal"]["offset"]) < 0.5
    for rid in ("pd_linearity", "pd_offset", "mod_feedthrough"):
        assert check.figure(meas["pex"], rid) is not None, rid


def test_extraction_repeats(tmp_path):
    """Fixed seeds only repeat a post-layout Monte Carlo if the extracted netlist (device order)
    repeats: a second extraction of the same GDS is identical."""
    p = flow("flow/pex.tcl", os.path.join(ROOT, "run", "layout", f"{CELL}.gds"), CELL, str(tmp_path))
    assert p.returncode == 0, p.stderr[-2000:]
    again = (tmp_path / f"{CELL}.pex.spice").read_text()
    assert again == open(os.path.join(ROOT, "run", "pex", f"{CELL}.pex.spice")).read()
