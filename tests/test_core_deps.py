"""The core's GDS follows every layout script it is built from (issue 27): the shared case c-core-deps.

layout/core.tcl draws the four cells by sourcing their scripts, so the core's GDS (and its DRC, LVS,
finger check, layout rules, extraction and post-layout runs) depends on each of them. flow/layout.tcl
records every script a build sources (a trace on source) in <rundir>/<cell>.d, which the Makefile
includes. The case's damage is applied to a scratch copy of this built checkout, never to the
product: the pin labels OUTP and OUTN of one cell's script exchanged, then `make lvs BLOCK=core`
must rebuild the core from the edited script and find the mismatch at the first run."""
import json
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, kit_env

CASE = os.path.join(ROOT, "tests", "fixtures", "c-core-deps")
SHARED = os.path.join(ROOT, "..", "shared", "cases", "c-core-deps")
CORE_GDS = os.path.join("run", "layout", "core", "core.gds")
# what the built checkout lends the copy: the core's layout, LVS and finger runs (make's own outputs)
BUILT = [os.path.join("run", d, "core") for d in ("layout", "lvs", "fingers")]


def test_fixture_is_the_shared_case():
    assert os.path.exists(os.path.join(SHARED, "README.md")), f"{SHARED}/README.md missing beside the repository"
    with open(os.path.join(SHARED, "README.md")) as a, open(os.path.join(CASE, "README.md")) as b:
        assert a.read() == b.read()


def tracked_files():
    r = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return [p for p in r.stdout.split("\0") if p and os.path.isfile(os.path.join(ROOT, p))]


@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    """A copy of the built checkout (sources with their times, the core's runs, the project's .venv
    linked), in which the case's edits are made."""
    for d in BUILT:
        assert os.path.isdir(os.path.join(ROOT, d)), f"{d} missing: make (make test does) builds the core first"
    dst = str(tmp_path_factory.mktemp("core_deps") / "c")
    for p in tracked_files():
        os.makedirs(os.path.dirname(os.path.join(dst, p)) or dst, exist_ok=True)
        shutil.copy2(os.path.join(ROOT, p), os.path.join(dst, p))
    for d in BUILT:
        shutil.copytree(os.path.join(ROOT, d), os.path.join(dst, d), symlinks=True)
    os.symlink(os.path.join(ROOT, ".venv"), os.path.join(dst, ".venv"))
    return dst


def make(cwd, *args):
    r = subprocess.run(["make", "--no-print-directory", *args], cwd=cwd, env=kit_env(MODE="ci"),
                       capture_output=True, text=True)
    return r


def lvs(cwd):
    with open(os.path.join(cwd, "run", "lvs", "core", "lvs.json")) as f:
        return json.load(f)


def swap_pin_names(path, a, b):
    """The case's damage: the lay::pin lines of pins a and b exchange their names (each label drawn on
    the other's route; nothing painted or erased). Returns the script's text before."""
    with open(path) as f:
        text = f.read()
    pat = re.compile(rf"^(\s*lay::pin\s+)({a}|{b})(\s)", re.M)
    assert len(pat.findall(text)) == 2, f"{path}: one lay::pin line each of {a} and {b} expected"
    with open(path, "w") as f:
        f.write(pat.sub(lambda m: m.group(1) + (b if m.group(2) == a else a) + m.group(3), text))
    return text


def test_core_gds_depends_on_every_script_it_sources(scratch):
    """Step 1: the built copy is up to date (no layout rebuild is pending), and make's rule for the
    core's GDS names every layout script the core's build sourced, each cell's and layout/lib/'s."""
    r = make(scratch, "-p", "-n", "lvs", "BLOCK=core")
    assert r.returncode == 0, r.stderr[-2000:]
    # the commands make would run (the database's recipes print after a tab)
    runs = [l for l in r.stdout.splitlines() if "flow/layout.tcl core" in l and not l.startswith("\t")]
    assert not runs, f"the built copy wants to rebuild the core's layout: {runs}"
    rule = re.search(rf"^{re.escape(CORE_GDS)}:(.*)$", r.stdout, re.M)
    assert rule, "no rule for the core's GDS in make's database"
    prereqs = set(rule.group(1).split())
    with open(os.path.join(scratch, "layout", "core.tcl")) as f:
        cells = re.search(r"foreach c \{([^}]*)\}", f.read()).group(1).split()
    want = {"layout/core.tcl", "layout/lib/route.tcl"} | {f"layout/{c}.tcl" for c in cells}
    assert len(cells) == 4 and want <= prereqs, sorted(want - prereqs)


@pytest.mark.parametrize("cell", ["vco", "gilbert_pd"])
def test_a_cell_script_edit_rebuilds_the_core(scratch, cell):
    """Steps 2-4: a cell's OUTP and OUTN labels exchanged in its own script; the core is rebuilt from
    it at the first make and its LVS is a mismatch that names the swap."""
    script = os.path.join(scratch, "layout", f"{cell}.tcl")
    gds = os.path.join(scratch, CORE_GDS)
    before = os.stat(gds).st_mtime_ns
    good = swap_pin_names(script, "OUTP", "OUTN")
    try:
        r = make(scratch, "lvs", "BLOCK=core")
        # the LVS step exits non-zero on a mismatch (make test judges it from lvs.json)
        assert os.stat(gds).st_mtime_ns > before, "the core's GDS was not rebuilt:\n" + r.stdout[-2000:]
        v = lvs(scratch)
        assert v["match"] is False and v["xref_match"] is False, v["detail"]
        # the swap, paired at the cell's pins or at the core's (the PD's outputs are the core's pins)
        assert re.search(r"pin OUT[PN] <-> OUT[NP] of ", v["detail"]) and f"of {cell}" in v["detail"], v["detail"]
    finally:
        # the script as it was (the next case's make rebuilds the core from it again)
        with open(script, "w") as f:
            f.write(good)
