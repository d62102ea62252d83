"""What each simulation was given: every run the Makefile makes (make list-runs) against spec/ and
against the netlist it must load. Read from the rendered run folders that make left, so this is
what ngspice really simulated."""
import os
import re
import subprocess

import pytest

import block_gilbert_pd as pd
import spec
from conftest import MODE, ROOT, RUN, kit_env

BLOCK_OF = {b["bench"]: b["block"] for b in spec.benches()}



def base_tag(r):
    """The spec/benches.csv tag of a run: a Monte Carlo part's tag less its part number (mc3 -> mc),
    any other run's tag as it stands (a tag may end in a digit: f50)."""
    return r["tag"].rstrip("0123456789") if r["args"].get("mc") == "1" else r["tag"]

def runs():
    # every block, whatever the make that runs pytest was told (its MAKEFLAGS would pass BLOCK on)
    env = {k: v for k, v in kit_env().items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    p = subprocess.run(["make", "-s", "list-runs", f"MODE={MODE}", "BLOCK=" + " ".join(spec.blocks())],
                       cwd=ROOT, env=env, capture_output=True, text=True, check=True)
    out = []
    for line in p.stdout.split():
        v, bench, corner, tag, dut, args = line.split("|")
        out.append({"view": v, "bench": bench, "corner": corner, "tag": tag, "dut": dut, "block": BLOCK_OF[bench],
                    "args": dict(a.split("=", 1) for a in args.split(",") if a)})
    return out


RUNS = runs()
# the run each run needs (view/bench.tag, flow/spec.py), by view, bench, corner and tag
NEEDS = {(r["view"], r["bench"], r["corner"], r["tag"]): r["needs"] for r in spec.runs(MODE)}


def folder(r):
    return os.path.join(RUN, r["view"], f"{r['bench']}.{r['corner']}.{r['tag']}")


def dut_of(block, view):
    cell = spec.blocks()[block]["cell"]
    return os.path.join(ROOT, spec.dut(block, view))


def test_the_makefile_runs_every_view_and_bench():
    views = {(r["block"], r["view"]) for r in RUNS}
    for block in spec.blocks():
        assert {(block, "sch"), (block, "pex")} <= views, block
        netlist_faults = [f["name"] for f in spec.faults("netlist", block)]
        assert {(block, f"fault_{n}") for n in netlist_faults} <= views
    # the binding rows' benches run on the schematic AND the extracted view
    for v in ("sch", "pex"):
        benches = {(r["bench"], r["args"].get("CARRIER")) for r in RUNS if r["view"] == v}
        assert {("pd_phase_sweep", None), ("pd_offset_mc", None), ("pd_modulator", "square")} <= benches, v
        assert {("vco_sweep", None), ("vco_linearity", None), ("vco_tuning", None)} <= benches, v
    # every row of spec/benches.csv runs, at the corners its selectors name
    for b in spec.benches():
        for col, view in (("sch", "sch"), ("pex", "pex")):
            want = {c["name"] for c in spec.corners(MODE, b[col])} if b[col].strip() else set()
            got = {r["corner"] for r in RUNS if r["bench"] == b["bench"] and r["view"] == view
                   and base_tag(r) == b["tag"]}
            assert got == want, (b["bench"], b["tag"], view)


def included(d, deck):
    """The deck and the include files it names (rendered into the run folder), as one text."""
    text = deck
    for name in re.findall(r"^\.include (\S+\.inc)$", deck, re.M):
        text += open(os.path.join(d, name)).read()
    return text


@pytest.mark.parametrize("r", RUNS, ids=lambda r: f"{r['view']}/{r['bench']}.{r['corner']}.{r['tag']}")
def test_rendered_deck(r):
    d = folder(r)
    deck = open(os.path.join(d, "deck.cir")).read()
    text = included(d, deck)
    c = spec.corner(r["corner"])
    mc = r["args"].get("mc") == "1"
    mm = "_mismatch" if mc else ""
    # the corner's own sections of the kit, with the mismatch sections exactly on Monte Carlo runs;
    # a cell bench loads every axis its block depends on (spec/blocks.csv), a device bench its device's
    libs = {"mos": "cornerMOShv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
    need = ["mos"] if r["bench"] == "vco_clamp_dc" else spec.blocks()[r["block"]]["axes"].split()
    for key, lib in libs.items():
        got = re.findall(rf"^\.lib {lib} (\S+)$", deck, re.M)
        assert got in ([c[key] + mm], []) and (got or key not in need), (lib, d)
    assert f".temp {c['temp']}\n" in text
    if r["bench"] != "vco_clamp_dc":
        # every supply source of the deck (one per cell where a bench splits the budget) at the corner's VDD
        supplies = re.findall(r"^VDD\w*\s+vdd\w* 0 (.+)$", text, re.M)
        assert supplies, d
        for v in supplies:
            # a fixed source, a ramp to VDD, or both (dc VDD for the op, the ramp for the transient)
            vdd = re.escape(c['vdd'])
            assert re.fullmatch(rf"(dc {vdd} )?(pwl\(0 0 \S+ )?{vdd}\)?", v), (d, v)
    cond = spec.conditions()
    if r["block"] == "gilbert_pd":
        # the bias of spec/conditions.csv, or, at the top of the PD's working range, the tail the core
        # gives there: the VCO's control current at 200 kHz from its sweep at the same corner (in the
        # run's view; a PD fault view takes the schematic's, the VCO being unchanged) times IPD/IHI
        ib = float(re.search(r"^IB\s+vib ibias (\S+)$", text, re.M).group(1))
        needs = NEEDS[(r["view"], r["bench"], r["corner"], r["tag"])]
        if needs:
            view, bt = needs.split("/")
            assert r["bench"] in ("pd_offset_mc", "pd_phase_sweep", "pd_vco_drive") and bt == "vco_sweep.nom", needs
            assert view == (r["view"] if r["view"] in ("sch", "pex") else "sch"), (r, needs)
            sweep = os.path.join(RUN, view, f"vco_sweep.{r['corner']}.nom", "results.txt")
            ibias, i_ctl, _ = pd.top_bias(pd.parse(sweep))
            assert ib == pytest.approx(ibias, rel=1e-5), d
            if r["bench"] == "pd_vco_drive":
                # the VCO at that control current, the buffer's IB at the reference's IVB for it
                got = dict(re.findall(r"^(ICTL|IBB)\s+\S+\s+\S+\s+(?:dc\s+)?(\S+)$", text, re.M))
                assert float(got["ICTL"]) == pytest.approx(i_ctl, rel=1e-5), d
                assert float(got["IBB"]) == pytest.approx(pd.top_buffer_bias(i_ctl), rel=1e-5), d
            if r["bench"] == "pd_offset_mc":
                # the ideal squares at the range's top (the VCO-driven bench's V2 follows its VCO)
                per = re.search(r"^\s*set per = (\S+)$", text, re.M)
                assert per and float(per.group(1)) == cond["pd_period_fast"], d
        else:
            assert ib == cond["pd_ibias"]
    # the netlist of the view: the schematic, the extraction output, or the fault's own netlist
    if r["bench"] == "vco_clamp_dc":
        assert not re.search(r"^\.include \S+\.spice$", text, re.M)
    else:
        # the block's own cell first, then the cells of the blocks the bench uses, each in the view:
        # a fault view holds exactly one planted netlist, the fault's
        duts = re.findall(r"^\.include (\S+\.spice)$", text, re.M)
        # a cell that is no block's (cells/vco_buffer, @ROOT@ in the deck) is its schematic in every view
        cells_dir = os.path.join(ROOT, "cells")
        own = {b["cell"] for b in spec.blocks().values()}
        duts = [p for p in duts if not (os.path.dirname(os.path.dirname(p)) == cells_dir
                                        and os.path.basename(os.path.dirname(p)) not in own)]
        bench = next(b for b in spec.benches(r["block"]) if b["bench"] == r["bench"])
        cells = [r["block"]] + spec.uses(bench)
        # a bench that also holds the block's extraction without its n-well junctions (vco_wells,
        # argument DUT_NOWELLS): exactly that file, beside the extraction with them
        if "DUT_NOWELLS" in bench["args"]:
            nowells = [p for p in duts if p.endswith(".nowells.pex.spice")]
            assert r["view"] == "pex" and len(nowells) == 1, (d, duts)
            assert os.path.samefile(nowells[0], dut_of(r["block"], "pex").replace(".pex.spice", ".nowells.pex.spice"))
            duts = [p for p in duts if p not in nowells]
        assert len(duts) == len(cells), (duts, cells)
        for path, block in zip(duts, cells):
            assert os.path.samefile(path, dut_of(block, r["view"])), (path, r["view"])
            if r["view"] == "pex":
                assert "Magic RC extraction" in open(path).readline()
        if r["view"].startswith("fault_"):
            planted = [p for p in duts if open(p).readline().startswith(f"* planted fault '{r['view'][6:]}'")]
            assert len(planted) == 1, duts
    # seeds: the run's share of mc_seed0 .. mc_seed0+n-1, or the nominal 0
    found = re.search(r"^foreach seed ([\d ]+)$", deck, re.M)
    seeds = [int(x) for x in found.group(1).split()] if found else [0]
    if mc:
        n, s0 = spec.runsize("mc_samples", MODE), spec.runsize("mc_seed0", MODE)
        k, parts = (int(x) for x in r["args"]["part"].split("/"))
        assert seeds == list(range(s0 + k - 1, s0 + n, parts))
        sel = next(b for b in spec.benches(r["block"]) if b["bench"] == r["bench"] and b["tag"] == base_tag(r))
        sel = sel["sch" if r["view"] == "sch" else "pex" if r["view"] == "pex" else "fault"]
        # the selector, less a form prefix (full:mc runs in the full form only)
        assert r["corner"] in [c["name"] for c in spec.corners(MODE, sel)]
        assert sel.split()[0].split(":")[-1] in ("mc", "mcs")
        assert r["corner"] in str(spec.runsize("mc_corners", MODE)).split()
    else:
        assert seeds == [0]
    assert re.search(r"@[A-Z_]+@", deck) is None, "unfilled placeholder"


def test_monte_carlo_parts_cover_every_seed_once():
    groups = {}
    for r in RUNS:
        if r["args"].get("mc") == "1":
            key = (r["view"], r["bench"], r["corner"], base_tag(r))
            deck = open(os.path.join(folder(r), "deck.cir")).read()
            groups.setdefault(key, []).extend(
                int(x) for x in re.search(r"^foreach seed ([\d ]+)$", deck, re.M).group(1).split())
    assert groups
    n, s0 = spec.runsize("mc_samples", MODE), spec.runsize("mc_seed0", MODE)
    for key, seeds in groups.items():
        assert sorted(seeds) == list(range(s0, s0 + n)), key


def test_sweep_phases_are_the_spec_phases():
    want = [float(x) for x in str(spec.runsize("pd_phases", MODE)).split()]
    for r in RUNS:
        if r["bench"] == "pd_phase_sweep":
            deck = open(os.path.join(folder(r), "deck.cir")).read()
            got = [float(x) for x in re.search(r"^\s*foreach ph (.+)$", deck, re.M).group(1).split()]
            assert got == want, folder(r)


def test_drive_levels_and_tones_come_from_the_conditions():
    cond = spec.conditions()
    r = next(r for r in RUNS if r["bench"] == "pd_modulator" and r["view"] == "sch")
    deck = open(os.path.join(folder(r), "deck.cir")).read()
    for var, key in (("v1lo", "pd_v1_lo"), ("v1hi", "pd_v1_hi"), ("v2lo", "pd_v2_lo"), ("v2hi", "pd_v2_hi"),
                     ("per", "pd_period"), ("tedge", "pd_t_edge")):
        assert float(re.search(rf"^\s*set {var} = (\S+)$", deck, re.M).group(1)) == cond[key], var
    vm, fm = re.search(r"^V2D v2d 0 dc 0 sin\(\S+ (\S+) (\S+)\)$", deck, re.M).groups()
    assert (float(vm), float(fm)) == (cond["mod_vm"], cond["mod_fm"])
