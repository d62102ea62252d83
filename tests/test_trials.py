"""Recorded design attempts can be remade from what landed (issue 28).

A ledger attempt (spec/unmet.csv, column attempts) names its trial, trials/<name>/: change.patch
(what was tried, against this tree), blocks (what to run) and README.md (what it gave).
`make trial TRIAL=<name>` (flow/trial.tcl) applies the patch to a copy of the tree in
run/trials/<name>/ and runs the project's own flow there. Here: every trial is complete, its patch
applies to the tree as it stands (so an edit that makes it stale fails CI instead of leaving an
attempt nobody can rerun), every trial is an attempt of the ledger, and the best figure an attempt
states is one its trial's README records."""
import os
import re
import subprocess

import pytest

import check
import spec
from conftest import ROOT, kit_env

TRIALS = os.path.join(ROOT, "trials")


def trials():
    return sorted(d for d in os.listdir(TRIALS) if os.path.isdir(os.path.join(TRIALS, d))) if os.path.isdir(TRIALS) else []


def ledger_attempts():
    return [(item, a) for item, row in spec.ledger().items() for a in check.attempts(row)]


@pytest.mark.parametrize("name", trials())
def test_trial_is_complete_and_applies_to_the_tree(name):
    assert check.trial_exists(name), name
    with open(os.path.join(TRIALS, name, "blocks")) as f:
        blocks = f.read().split()
    assert blocks and set(blocks) <= set(spec.blocks()), blocks
    r = subprocess.run(["git", "apply", "--check", os.path.join(TRIALS, name, "change.patch")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, f"trials/{name}/change.patch no longer applies to the tree: {r.stderr}"


@pytest.mark.parametrize("name", trials())
def test_trial_is_an_attempt_of_the_ledger_and_records_its_best_figure(name):
    mine = [(item, a) for item, a in ledger_attempts() if a[2] == name]
    assert mine, f"trials/{name} is no attempt of spec/unmet.csv"
    with open(os.path.join(TRIALS, name, "README.md")) as f:
        readme = f.read()
    assert "make trial TRIAL=" + name in readme
    for item, (what, best, _) in mine:
        shown = re.search(r"best (-?[0-9][0-9.eE+-]*)", what).group(1)
        assert shown in readme, (item, shown)


def test_an_unknown_trial_stops_with_its_name():
    r = subprocess.run(["tclsh", os.path.join(ROOT, "flow", "trial.tcl"), "no-such-trial"], cwd=ROOT,
                       env=kit_env(), capture_output=True, text=True)
    assert r.returncode != 0 and "trial: no-such-trial: no trials/no-such-trial/change.patch" in r.stderr, r.stderr
    r = subprocess.run(["tclsh", os.path.join(ROOT, "flow", "trial.tcl"), "no-such-trial"], cwd=ROOT,
                       env=kit_env(PDK="nokit"), capture_output=True, text=True)
    assert r.returncode != 0 and "nokit: nokit" in r.stderr, r.stderr


def test_a_stale_patch_fails_the_check(tmp_path):
    """A patch whose context the tree no longer holds does not apply (the check above can fail)."""
    name = trials()[0]
    with open(os.path.join(TRIALS, name, "change.patch")) as f:
        text = f.read()
    # one context line of the first hunk changed: the tree no longer matches it
    lines = text.splitlines(keepends=True)
    k = next(i for i, l in enumerate(lines) if l.startswith("@@"))
    j = next(i for i in range(k + 1, len(lines)) if lines[i].startswith(" ") and lines[i].strip())
    lines[j] = " STALE " + lines[j][1:]
    bad = tmp_path / "change.patch"
    bad.write_text("".join(lines))
    r = subprocess.run(["git", "apply", "--check", str(bad)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0
