"""Sign-off of every block from what make left: each good cell is DRC-clean on the kit's full deck,
LVS-matched and passes its layout rule scripts, every planted layout or schematic fault fails the
check meant to catch it (make runs them: tests/cases/faults/faults.csv), and each extracted
netlist keeps the cell's pins on real devices and carries parasitics."""
import json
import os
import re

import pytest

import check
import spec
from conftest import ROOT, kit_env

BLOCKS = list(spec.blocks())


@pytest.fixture(scope="module")
def meas(measurements):
    return measurements["gilbert_pd"]


def sch(cell):
    return os.path.join(ROOT, "cells", cell, cell + ".spice")


def load(path):
    assert os.path.exists(path), f"{path} missing: run make first"
    with open(path) as f:
        return json.load(f)


@pytest.mark.parametrize("CELL", BLOCKS)
def test_good_cell_is_drc_clean_on_the_full_deck(CELL):
    d = load(os.path.join(ROOT, "run", "drc", CELL, "drc.json"))
    assert d["violations"] == 0, d["by_rule"]
    assert "antenna" in d["decks"] and "sg13g2_maximal" in d["decks"] and "main" in d["decks"]
    for off in ("--disable_extra_rules", "--no_feol", "--no_beol", "--no_offgrid", "--no_angle", "--no_recommended"):
        assert off not in d["options"], off
    assert "--antenna" in d["options"] and d["density"].startswith("left out")


@pytest.mark.parametrize("CELL", BLOCKS)
def test_good_cell_matches_in_lvs(CELL):
    d = load(os.path.join(ROOT, "run", "lvs", CELL, "lvs.json"))
    assert d["match"] is True and d["xref_match"] is True and d["log_mismatch"] is False and d["lvsdb"]
    assert d["devices_layout"] == d["devices_schematic"] > 0
    # the pin-name rule held on every pin pair (each of the cell's own pins at least), none differs
    pins = sum(c["pins"]["matched"] for c in d["circuits"])
    assert d["pin_names"]["differ"] == [] and d["pin_names"]["compared"] == pins > 0


@pytest.mark.parametrize("f", [f for f in spec.faults() if f["kind"] in ("layout", "schematic")],
                         ids=lambda f: f["name"])
def test_planted_signoff_fault_fails_its_check(f):
    res = load(os.path.join(ROOT, "run", "faults", f["name"], f["catch"], f["catch"] + ".json"))
    if f["catch"] == "drc":
        assert res["violations"] > 0, res
        # the spacing cut is a metal space rule, nothing else
        assert all(re.match(r"M\d\.[be]$", r) for r in res["by_rule"]), res["by_rule"]
    elif f["catch"] == "lvs":
        # caught by the cross-reference's verdict, not by the deck's log line
        assert res["xref_match"] is False and res["match"] is False and res["lvsdb"], res
    else:
        assert res["pass"] is False and not res.get("error"), res
    assert check.signoff_fails(f["catch"], res)


@pytest.mark.parametrize("rule,CELL", [(k, b) for b, v in spec.blocks().items() for k in v["layout_rules"].split()])
def test_good_cell_passes_its_layout_rule_scripts(rule, CELL):
    res = load(os.path.join(ROOT, "run", rule, CELL, rule + ".json"))
    assert res["pass"] is True, res


@pytest.mark.parametrize("CELL", BLOCKS)
def test_extracted_netlist_keeps_pins_on_devices_and_has_parasitics(CELL):
    """The extraction's own port list (before flow/pex.tcl orders it) is the schematic's, and every
    pin reaches a device terminal or a parasitic resistor of its net: a label on a floating shape
    would not."""
    pex = load(os.path.join(ROOT, "run", "pex", CELL, "pex.json"))
    text = open(os.path.join(ROOT, "run", "pex", CELL, f"{CELL}.pex.spice")).read()
    sch_pins = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", open(sch(CELL)).read(), re.M | re.I).group(1).split()
    assert sorted(pex["extracted_pins"]) == sorted(sch_pins)
    body = [l.split() for l in text.splitlines() if re.match(r"^[XRxr]\S*\s", l)]
    nodes = {re.sub(r"\.t\d+$|\.n\d+$", "", n) for tok in body for n in tok[1:5]}
    for pin in sch_pins:
        assert pin in nodes, f"pin {pin} reaches no device or resistor in the extracted netlist"
    caps = [l for l in text.splitlines() if re.match(r"^C\S*\s", l, re.I)]
    assert len(caps) > 10 and pex["capacitors"] == len(caps)


def test_post_layout_figures_track_the_schematic(meas):
    """Extracted and schematic at tt agree within margins much smaller than the limits."""
    s, p = meas["sch"]["corners"]["tt"], meas["pex"]["corners"]["tt"]
    assert p["sweep"]["full_scale"] == pytest.approx(s["sweep"]["full_scale"], rel=0.05)
    assert abs(p["sweep"]["pd_linearity"] - s["sweep"]["pd_linearity"]) < 1.0
    assert abs(p["offset_nominal"]["offset"] - s["offset_nominal"]["offset"]) < 0.8
    for rid in ("pd_linearity", "pd_offset", "mod_feedthrough"):
        assert check.block_module("gilbert_pd").figure(meas["pex"], rid) is not None, rid


@pytest.mark.parametrize("CELL", BLOCKS)
def test_extraction_repeats(tmp_path, CELL):
    """Fixed seeds only repeat a post-layout Monte Carlo if the extracted netlist (device order)
    repeats: a second extraction of the same GDS is identical."""
    import subprocess
    p = subprocess.run(["tclsh", "flow/pex.tcl", os.path.join(ROOT, "run", "layout", CELL, f"{CELL}.gds"), CELL,
                        str(tmp_path)], cwd=ROOT, env=kit_env(), capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-2000:]
    again = (tmp_path / f"{CELL}.pex.spice").read_text()
    assert again == open(os.path.join(ROOT, "run", "pex", CELL, f"{CELL}.pex.spice")).read()
