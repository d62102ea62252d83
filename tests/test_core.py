"""The core laid out whole (issue 14): its netlist, the finger check on every layout, the n-well
junctions in every extracted netlist (held against the kit model by an independent ngspice run
and against the drawn wells), what they do to the VCO's f (against the hand estimate), and the
first post-layout check of the core against the separately simulated cells."""
import json
import os
import re
import subprocess

import pytest

import block_core
import block_vco
import netlist
import spec
import wells
from conftest import ROOT, kit_env

BLOCKS = list(spec.blocks())
CORE_PINS = "VDD VSS T0 T1 T2 T3 V2P V2N OUTP OUTN ICTL ILO IHI VCOP VCON".split()


def load(path):
    assert os.path.exists(path), f"{path} missing: run make first"
    with open(path) as f:
        return json.load(f)


# ---- the core's netlist ----------------------------------------------------------------------

def test_core_netlist_is_the_cells_wired_as_the_issue_says():
    insts = {i["name"]: i for i in netlist.instances(block_core.SCH, "core")}
    assert {i["model"] for i in insts.values()} == {"iref", "gilbert_pd", "vco", "vco_buffer"}
    ref, pd, v, buf = (insts[n]["nodes"] for n in ("XIREF", "XPD", "XVCO", "XBUF"))
    assert ref[8] == pd[2] == "IPD"                 # the reference's IPD into the PD's IBIAS
    assert ref[9] == buf[2] == "IVB"                # its IVB into the buffer's IB
    assert v[3:5] == buf[3:5] == ["VOP", "VON"]     # the VCO's outputs into the buffer
    assert buf[5:7] == pd[3:5] == ["VCOP", "VCON"]  # the buffer drives the quad, and the pins
    head = open(block_core.SCH).read()
    assert re.search(r"^\.subckt core " + " ".join(CORE_PINS) + r"\s*$", head, re.M)
    for p in CORE_PINS:                             # every pin has its reason in the header
        assert any(p in line for line in block_core.pins()), p


def test_the_core_holds_no_device_of_its_own():
    text = netlist.inlined(block_core.SCH)
    body = text.split(".subckt core", 1)[1].split(".ends core", 1)[0]
    models = {ln.split()[-1] for ln in body.splitlines() if ln[:1] in "Xx"}
    assert models <= {"iref", "gilbert_pd", "vco", "vco_buffer"}


# ---- the finger check ------------------------------------------------------------------------

@pytest.mark.parametrize("block", BLOCKS)
def test_every_layout_passes_the_finger_check(block):
    d = load(os.path.join(ROOT, "run", "fingers", block, "fingers.json"))
    assert d["pass"] and not d["error"] and d["checked"] > 0, d["detail"]
    for x in d["devices"]:
        assert x["fingers_layout"] == x["fingers_schematic"]
        assert all(abs(w - x["width_schematic_um"]) <= d["limit_um"] for w in x["widths_layout_um"])


def test_the_core_finger_check_covers_every_cell_it_holds():
    d = load(os.path.join(ROOT, "run", "fingers", "core", "fingers.json"))
    assert {x["circuit"].lower() for x in d["devices"]} >= {"iref", "gilbert_pd", "vco", "vco_buffer"}


def test_the_finger_variant_passes_the_kit_lvs_and_fails_the_finger_check():
    """The planted variant keeps the total W: the kit's LVS matches it, only the finger check sees it."""
    lvs = load(os.path.join(ROOT, "run", "faults", "core_finger_width", "lvs", "lvs.json"))
    fg = load(os.path.join(ROOT, "run", "faults", "core_finger_width", "fingers", "fingers.json"))
    assert lvs["match"] is True
    assert fg["pass"] is False and not fg["error"]
    assert len(fg["bad"]) == 1 and fg["bad"][0].lower().startswith("iref/pd:"), fg["bad"]
    assert "32 fingers drawn, ng=16" in fg["bad"][0]


def test_the_reference_fingers_are_two_um_units_as_drawn():
    """The mend of this issue: MP1/MP2/MPD (and the other mirror outputs) are W=2 fingers."""
    ref = {i["name"]: i for i in netlist.instances(os.path.join(ROOT, "cells", "iref", "iref.spice"), "iref")}
    for n in ("XMP1", "XMP2", "XMLO", "XMHI", "XMPD", "XMVB"):
        p = ref[n]["params"]
        assert p["w"] / p["ng"] == pytest.approx(2e-6), n


# ---- the n-well junctions --------------------------------------------------------------------

def test_rect_equiv_keeps_area_and_perimeter():
    for a, p in ((26.4768, 21.32), (12.7968, 14.32), (100.0, 40.0), (1879.2, 200.22)):
        w, l = wells.rect_equiv(a, p)
        assert w * l == pytest.approx(a, rel=1e-9) and 2 * (w + l) == pytest.approx(p, rel=1e-9)


@pytest.mark.parametrize("block", BLOCKS)
def test_every_extraction_carries_its_well_junctions(block):
    """Every n-well not on VDD has one ddnwpsub between its node and VSS in the extracted netlist,
    with the GDS's area and perimeter; the netlist without them sits beside it."""
    pj = load(os.path.join(ROOT, "run", "pex", block, "pex.json"))
    text = open(os.path.join(ROOT, "run", "pex", block, f"{block}.pex.spice")).read()
    lines = re.findall(r"^XNW\d+ (\S+) VSS ddnwpsub w=([0-9.]+)u l=([0-9.]+)u$", text, re.M)
    added = [w for w in pj["wells"] if w["added"]]
    assert len(lines) == len(added) == pj["wells_added"]
    assert all(w["node"] != "VDD" for w in added) and all(w["node"] == "VDD" for w in pj["wells"] if not w["added"])
    for (node, w, l), rec in zip(lines, added):
        assert node == rec["node"]
        assert float(w) * float(l) == pytest.approx(rec["area_um2"], rel=1e-3)
        assert 2 * (float(w) + float(l)) == pytest.approx(rec["perimeter_um"], rel=1e-3)
    assert ".include diodes.lib" in text
    assert os.path.exists(os.path.join(ROOT, "run", "pex", block, f"{block}.nowells.pex.spice"))


def test_the_vco_wells_are_its_switch_and_follower_wells_as_drawn():
    """The VCO's four own wells (layout/vco.tcl: MS1/MS2 wells y 1.99..8.71, 3.94 um wide; MF1/MF2
    wells y -3.73..-0.01, 3.44 um wide) on the timing plates and the outputs."""
    pj = load(os.path.join(ROOT, "run", "pex", "vco", "pex.json"))
    got = sorted((w["node"], round(w["area_um2"], 2)) for w in pj["wells"] if w["added"])
    ms, mf = (8.71 - 1.99) * 3.94, (3.73 - 0.01) * 3.44
    assert got == sorted([("XCT.C1", round(ms, 2)), ("XCT.C2", round(ms, 2)),
                          ("OUTP", round(mf, 2)), ("OUTN", round(mf, 2))])


def test_core_extraction_carries_the_vco_and_buffer_wells():
    pj = load(os.path.join(ROOT, "run", "pex", "core", "pex.json"))
    added = [w for w in pj["wells"] if w["added"]]
    # the VCO's four and the buffer's two follower wells (on the buffered outputs)
    assert len(added) == 6, [w["node"] for w in added]


@pytest.fixture(scope="module")
def ngspice_well_caps(tmp_path_factory):
    """The kit's ddnwpsub simulated alone (ngspice .ac at 1 MHz) for the VCO's two well sizes at 0
    and 1 V of reverse bias: the independent check of flow/wells.py's hand_cap."""
    d = tmp_path_factory.mktemp("wells")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    os.symlink(kit, d / ".spiceinit")
    cases = [(26.4768, 21.32), (12.7968, 14.32)]
    lines = ["* well junctions", ".include diodes.lib"]
    for k, (a, p) in enumerate(cases):
        w, l = wells.rect_equiv(a, p)
        lines += [f"V{k} n{k} 0 dc 0 ac 1", f"X{k} n{k} 0 ddnwpsub w={w:.6f}u l={l:.6f}u"]
    lines += [".control", "set num_threads=1"]
    for v in (0, 1):
        lines += [f"alter V{k} dc = {v}" for k in range(len(cases))]
        lines += ["ac lin 1 1meg 1meg"]
        for k in range(len(cases)):
            lines += [f"let c{k} = -imag(i(V{k}))/(2*3.141592653589793*1e6)", f"echo RESULT v={v} k={k} c=$&c{k}"]
    lines += [".endc", ".end"]
    (d / "w.sp").write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", "w.sp"], cwd=d, env=kit_env(), capture_output=True, text=True, timeout=120)
    res = {}
    for m in re.finditer(r"RESULT v=(\d) k=(\d) c=(\S+)", out.stdout):
        res[(int(m.group(1)), int(m.group(2)))] = float(m.group(3))
    assert len(res) == 4, out.stdout[-2000:] + out.stderr[-2000:]
    return cases, res


def test_hand_well_capacitance_agrees_with_the_kit_model_in_ngspice(ngspice_well_caps):
    cases, res = ngspice_well_caps
    for (v, k), c in res.items():
        hand = wells.hand_cap(*cases[k], float(v))
        assert c == pytest.approx(hand, rel=0.02), (v, k, c, hand)
        assert 5e-15 < c < 40e-15          # fF-scale: a unit slip (um vs m) is 1e6 off
    assert res[(1, 0)] < res[(0, 0)]      # reverse bias lowers it: the junction's sense


def test_the_wells_slow_the_vco_as_the_hand_estimate_says(measurements):
    """benches/vco_wells: the wells lower f (sign), by their hand shift within a factor of 2
    (vco_wells_hand_min/max), at every corner and current run."""
    view = measurements["vco"]["pex"]
    pts = [p for ps in view["wells"].values() for p in ps]
    assert pts and all(p["shift_pct"] < 0 and p["hand_pct"] < 0 for p in pts)
    assert spec.limit_passes("vco_wells_hand_min", block_vco.wells_ratio(view, min))
    assert spec.limit_passes("vco_wells_hand_max", block_vco.wells_ratio(view, max))


# ---- the first post-layout check -------------------------------------------------------------

@pytest.mark.parametrize("view", ["sch", "pex"])
def test_core_check_against_the_cells(measurements, view):
    comp = block_core.comparisons(measurements, view)
    assert comp and all(s is not None for *_, s in comp), comp
    assert spec.limit_passes("core_vs_cells", block_core.worst_shift(measurements, view)), comp


@pytest.mark.parametrize("view", ["sch", "pex"])
def test_core_check_ends_are_in_order_and_in_budget(measurements, view):
    """ILO's end runs slower than IHI's (a swapped range end fails), by about the reference's 1:7
    output ratio, and the core's current is inside the brief's 8 uA at both ends."""
    for c, e in measurements["core"][view]["corners"].items():
        lo, hi = e["check"]["lo"], e["check"]["hi"]
        assert hi["i_ctl"] / lo["i_ctl"] == pytest.approx(7.0, rel=0.1)
        assert 3.5 < hi["f"] / lo["f"] < 8.0
        assert 0 < lo["i_core"] <= spec.row("core_current").limit * 1e-6
        assert 0 < hi["i_core"] <= spec.row("core_current").limit * 1e-6


def test_the_layout_rule_scripts_run_on_the_core():
    """The guard ring held on the VCO's timing capacitor as the core places it (the reference's
    start-up kick capacitor is not the VCO's: left out, and counted), the centroid groups on the PD
    as the core holds it."""
    gr = load(os.path.join(ROOT, "run", "guard_ring", "core", "guard_ring.json"))
    assert gr["pass"] and len(gr["caps"]) == 1 and gr["mims_not_held"] == 1, gr["detail"]
    ce = load(os.path.join(ROOT, "run", "centroid", "core", "centroid.json"))
    assert ce["pass"] and ce["subcells"] == {"gilbert_pd": True}
    assert {g["name"] for g in ce["groups"]} == {"gilbert_pd/quad", "gilbert_pd/lower_pair",
                                                 "gilbert_pd/loads", "gilbert_pd/tail_mirror"}


def test_the_core_lvs_matches_every_cell_it_holds_device_by_device():
    """No black box: the kit's LVS pairs each of the core's four cells with its schematic and
    matches their devices, and the core's own four instances."""
    lvs = load(os.path.join(ROOT, "run", "lvs", "core", "lvs.json"))
    assert lvs["match"] is True
    circ = {c["layout"]: c for c in lvs["circuits"]}
    assert set(circ) == {"core", "iref", "gilbert_pd", "vco", "vco_buffer"}
    assert all(c["status"] == "Match" for c in circ.values())
    assert circ["core"]["subcircuits"]["matched"] == 4
    for cell in ("iref", "gilbert_pd", "vco", "vco_buffer"):
        d = circ[cell]["devices"]
        assert d["matched"] > 0 and d["unmatched"] == 0, cell
