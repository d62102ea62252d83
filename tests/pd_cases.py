"""The PD's working-range shared cases (c-pd-offset-range, c-pd-linearity-range): their committed
fixtures, and one case point through the row's own bench on a view's netlist."""
import csv
import os
import subprocess

import spec
from conftest import MODE, ROOT, RUN, kit_env

# the netlists a point runs on: the schematic and the flow's own extraction (with its n-wells)
DUTS = {"sch": os.path.join(ROOT, "cells", "gilbert_pd", "gilbert_pd.spice"),
        "pex": os.path.join(ROOT, "run", "pex", "gilbert_pd", "gilbert_pd.pex.spice")}
FILES = ("points.csv", "README.md")


def fixture(case):
    return os.path.join(ROOT, "tests", "fixtures", case)


def points(case):
    with open(os.path.join(fixture(case), "points.csv"), newline="") as f:
        return list(csv.DictReader(f))


def fixture_differs(case):
    """What differs between the committed fixture and the case as shared (CI puts shared/ beside
    the repository): [] when they are the same."""
    shared = os.path.join(ROOT, "..", "shared", "cases", case)
    out = []
    for name in FILES:
        if not os.path.exists(os.path.join(shared, name)):
            out.append(f"{shared}/{name} missing beside the repository")
            continue
        with open(os.path.join(shared, name)) as a, open(os.path.join(fixture(case), name)) as b:
            if a.read() != b.read():
                out.append(name)
    return out


def run_point(bench, view, p):
    """One case point (its corner, f and tail) through bench, nominal, on the view's netlist: the
    path of its results file."""
    folder = os.path.join(RUN, "cases", bench, f"{view}.{p['corner']}.{p['f_kHz']}k.{p['ibias_nA']}n")
    corner = p["corner"] if float(p["temp_C"]) == float(spec.corner(p["corner"])["temp"]) else None
    assert corner, f"case point {p}: no corner of spec/corners.csv at {p['temp_C']} C"
    r = subprocess.run(["tclsh", os.path.join(ROOT, "flow", "sim.tcl"), bench, corner, DUTS[view],
                        folder, f"mode={MODE}", f"NETKIND={view}", f"PD_PERIOD={1e-3 / float(p['f_kHz']):.6g}",
                        f"PD_IBIAS={float(p['ibias_nA']) * 1e-9:.6g}"],
                       cwd=ROOT, env=kit_env(), capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return os.path.join(folder, "results.txt")
