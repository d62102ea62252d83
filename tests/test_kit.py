"""nokit: an unknown or missing kit stops the flow at once, naming it; never a silent pass."""
import subprocess

import pytest

from conftest import ROOT, kit_env


@pytest.mark.parametrize("cmd", [
    ["tclsh", "flow/kit.tcl"],
    ["tclsh", "flow/sim.tcl", "pd_phase_sweep", "tt", "cells/gilbert_pd/gilbert_pd.spice", "run/nokit"],
    ["tclsh", "flow/layout.tcl", "gilbert_pd", "run/nokit"],
    ["tclsh", "flow/drc.tcl", "run/layout/gilbert_pd/gilbert_pd.gds", "gilbert_pd", "run/nokit"],
    ["tclsh", "flow/lvs.tcl", "run/layout/gilbert_pd/gilbert_pd.gds", "gilbert_pd", "cells/gilbert_pd/gilbert_pd.spice", "run/nokit"],
    ["tclsh", "flow/pex.tcl", "run/layout/gilbert_pd/gilbert_pd.gds", "gilbert_pd", "run/nokit"],
    ["make", "-s", "sim"],
])
def test_unknown_kit_name(cmd):
    p = subprocess.run(cmd, cwd=ROOT, env=kit_env(PDK="nokit"), capture_output=True, text=True)
    assert p.returncode != 0
    # the made-up kit is named nokit: the flow's line is exactly "nokit: nokit"
    assert "nokit: nokit" in (p.stderr + p.stdout).splitlines()


@pytest.mark.parametrize("cmd", [["tclsh", "flow/kit.tcl"], ["make", "-s", "sim"]])
def test_missing_kit(cmd, tmp_path):
    p = subprocess.run(cmd, cwd=ROOT, env=kit_env(PDK_ROOT=str(tmp_path)), capture_output=True, text=True)
    assert p.returncode != 0
    assert "nokit: ihp-sg13g2" in p.stderr + p.stdout


def test_known_kit_passes():
    p = subprocess.run(["tclsh", "flow/kit.tcl"], cwd=ROOT, env=kit_env(), capture_output=True, text=True)
    assert p.returncode == 0 and "ihp-sg13g2" in p.stdout
