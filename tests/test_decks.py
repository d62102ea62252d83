"""What each simulation was given: every run the Makefile makes (make list-runs) against spec/ and
against the netlist it must load. Read from the rendered run folders that make left, so this is
what ngspice really simulated."""
import os
import re
import subprocess

import pytest

import spec
from conftest import MODE, ROOT, RUN, kit_env

CELL = "gilbert_pd"
DUTS = {"sch": os.path.join(ROOT, "cells", CELL, CELL + ".spice"),
        "pex": os.path.join(ROOT, "run", "pex", CELL + ".pex.spice")}


def runs():
    p = subprocess.run(["make", "-s", "list-runs", f"MODE={MODE}"], cwd=ROOT, env=kit_env(),
                       capture_output=True, text=True, check=True)
    out = []
    for line in p.stdout.split():
        v, bench, corner, tag, dut, args = line.split("|")
        out.append({"view": v, "bench": bench, "corner": corner, "tag": tag, "dut": dut,
                    "args": dict(a.split("=", 1) for a in args.split(",") if a)})
    return out


RUNS = runs()


def folder(r):
    return os.path.join(RUN, r["view"], f"{r['bench']}.{r['corner']}.{r['tag']}")


def test_the_makefile_runs_every_view_and_bench():
    views = {r["view"] for r in RUNS}
    assert {"sch", "pex"} <= views
    netlist_faults = [f["name"] for f in spec.faults("netlist") if f["block"] == CELL]
    assert {f"fault_{n}" for n in netlist_faults} <= views
    # the binding rows' benches run on the schematic AND the extracted view
    for v in ("sch", "pex"):
        benches = {(r["bench"], r["args"].get("CARRIER")) for r in RUNS if r["view"] == v}
        assert {("pd_phase_sweep", None), ("pd_offset_mc", None), ("pd_modulator", "square")} <= benches, v


@pytest.mark.parametrize("r", RUNS, ids=lambda r: f"{r['view']}/{r['bench']}.{r['corner']}.{r['tag']}")
def test_rendered_deck(r):
    d = folder(r)
    deck = open(os.path.join(d, "deck.cir")).read()
    common = open(os.path.join(d, "pd_common.inc")).read()
    c = {x["name"]: x for x in spec.corners("full")}[r["corner"]]
    mc = r["args"].get("mc") == "1"
    mm = "_mismatch" if mc else ""
    # the corner's own sections of the kit, with the mismatch sections exactly on Monte Carlo runs
    for lib, key in (("cornerMOShv.lib", "mos"), ("cornerRES.lib", "res"), ("cornerCAP.lib", "cap")):
        assert re.findall(rf"^\.lib {lib} (\S+)$", deck, re.M) == [c[key] + mm], (lib, d)
    assert f".temp {c['temp']}\n" in common and f"VDD  vdd 0 {c['vdd']}\n" in common
    # the bias of spec/conditions.csv
    ib = re.search(r"^IB\s+vib ibias (\S+)$", common, re.M).group(1)
    assert float(ib) == spec.conditions()["pd_ibias"]
    # the netlist of the view: the schematic, the extraction output, or the fault's own netlist
    dut = re.search(r"^\.include (\S+)$", common, re.M).group(1)
    if r["view"] in DUTS:
        assert os.path.samefile(dut, DUTS[r["view"]]), (dut, r["view"])
    else:
        name = r["view"][len("fault_"):]
        assert os.path.samefile(dut, os.path.join(ROOT, "run", "faults", name, CELL + ".spice"))
        assert open(dut).readline().startswith(f"* planted fault '{name}'")
    if r["view"] == "pex":
        assert "Magic RC extraction" in open(dut).readline()
    # seeds: the run's share of mc_seed0 .. mc_seed0+n-1, or the nominal 0
    found = re.search(r"^foreach seed ([\d ]+)$", deck, re.M)
    seeds = [int(x) for x in found.group(1).split()] if found else [0]
    if mc:
        n, s0 = spec.runsize("mc_samples", MODE), spec.runsize("mc_seed0", MODE)
        k, parts = (int(x) for x in r["args"]["part"].split("/"))
        assert seeds == list(range(s0 + k - 1, s0 + n, parts))
        assert r["corner"] == spec.runsize("mc_corner", MODE)
    else:
        assert seeds == [0]
    assert re.search(r"@[A-Z_]+@", deck) is None, "unfilled placeholder"


def test_monte_carlo_parts_cover_every_seed_once():
    groups = {}
    for r in RUNS:
        if r["args"].get("mc") == "1":
            key = (r["view"], r["bench"], r["corner"], r["args"].get("CARRIER"))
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
            got = [float(x) for x in re.search(r"^foreach ph (.+)$", deck, re.M).group(1).split()]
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
