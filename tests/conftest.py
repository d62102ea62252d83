"""Shared fixtures: the flow modules on the path, the measurements make produced, the brief."""
import json
import os
import sys

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "flow"))
MODE = os.environ.get("MODE", "ci")
# AGATE_RUN: a scratch run tree (make R=run/<name>) in place of run/<MODE>
RUN = os.environ.get("AGATE_RUN") or os.path.join(ROOT, "run", MODE)


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def measurements():
    """measurements.json of the run: {block: {view: ..., "signoff": ...}} for every block make ran."""
    path = os.path.join(RUN, "measurements.json")
    if not os.path.exists(path):
        pytest.fail(f"{path} missing: run 'make MODE={MODE}' (make test does) before pytest")
    with open(path) as f:
        return json.load(f)


@pytest.fixture(scope="session")
def brief():
    """The brief, verbatim, from shared/ beside the repository (where CI puts it)."""
    for p in (os.path.join(ROOT, "..", "shared", "BRIEF.md"), "/work/shared/BRIEF.md"):
        if os.path.exists(p):
            with open(p) as f:
                return f.read()
    pytest.fail("shared/BRIEF.md not found beside the repository")


def kit_env(**extra):
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.update(extra)
    return env
