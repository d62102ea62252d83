"""What the short form costs (issue 22): CI must end within the brief's 60 minutes on the smallest
machine it may get, two cores, with room for the benches the open rows still need. Every step make
runs is one thread (flow/timed.tcl writes its wall time to run/<mode>/times.csv), so the steps' sum
is the CPU the form takes and two cores need at least half of it; the gate ci_steps_cpu
(spec/limits.csv) holds the short form's sum, so a bench added to CI at a cost nobody planned fails
here instead of in CI's clock. flow/ci_cost.py is the one reader (the reports' time per step too)."""
import os

import pytest

import ci_cost
import spec
from conftest import MODE, RUN


def test_the_reader_takes_the_newest_run_of_each_step(tmp_path):
    p = tmp_path / "times.csv"
    p.write_text("sim sch a tt nom,12.5,ok\nlvs core,5,fail\nsim sch a tt nom,10,ok\n")
    assert ci_cost.step_seconds(str(p)) == {"sim sch a tt nom": 10.0, "lvs core": 5.0}
    assert ci_cost.total(str(p)) == 15.0
    assert "2 steps" in ci_cost.summary(str(p)) and "0.1 min" in ci_cost.summary(str(p))


def test_the_short_form_fits_its_budget():
    """The short form's steps sum to at most ci_steps_cpu; the full form (MODE=full) has no budget
    but its times are read alike."""
    path = os.path.join(RUN, "times.csv")
    assert os.path.exists(path), f"{path} missing: make writes it"
    got = ci_cost.total(path)
    steps = ci_cost.step_seconds(path)
    # the run holds the simulations and the sign-off steps of every block
    assert any(k.startswith("sim pex ") for k in steps) and any(k.startswith("lvs ") for k in steps)
    assert got > 0
    if MODE == "ci":
        assert spec.limit_passes("ci_steps_cpu", got), ci_cost.summary(path)
