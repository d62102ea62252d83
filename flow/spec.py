"""The one reader of the specification tables in spec/, and the one gate every check uses.

spec/spec.csv    every row of the brief: brief value, limit in force, kind (min/max), unit, bench
spec/corners.csv corner sets (kit library sections, temperature, supply); in_ci marks the short form
spec/runs.csv    run sizes (phases, Monte Carlo samples, seeds) for the ci and full forms
spec/release.csv whether a release has been cut (from then on an unmet binding row fails CI)
spec/unmet.csv   the unmet ledger: every binding row not yet met and every planted fault not yet
                 caught, with why and what will close it; CI fails when it differs from what is measured
spec/conditions.csv  bench conditions (bias, drive levels, tones), read by the benches and the hand analysis
tests/cases/faults/faults.csv  the planted faults, declared once: block, kind, the check meant to
                 catch each, and the brief's words it answers
"""
import csv
import os
import sys
from dataclasses import dataclass

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SPEC = os.path.join(ROOT, "spec")
FAULTS = os.path.join(ROOT, "tests", "cases", "faults", "faults.csv")


def _rows(name, folder=SPEC):
    with open(os.path.join(folder, name + ".csv"), newline="") as f:
        return list(csv.DictReader(f))


@dataclass(frozen=True)
class Row:
    id: str
    cls: str            # binding or stretch
    quantity: str
    brief_value: float | None
    limit: float | None
    kind: str           # min: measured >= limit passes; max: measured <= limit passes
    unit: str
    bench: str
    brief_phrase: str
    revision_reason: str

    @property
    def binding(self):
        return self.cls == "binding"

    @property
    def revised(self):
        return self.limit != self.brief_value


def _num(s):
    return float(s) if s.strip() else None


def rows():
    out = []
    for r in _rows("spec"):
        out.append(Row(r["id"], r["class"], r["quantity"], _num(r["brief_value"]), _num(r["limit"]),
                       r["kind"], r["unit"], r["bench"], r["brief_phrase"], r["revision_reason"]))
    return out


def row(rid):
    for r in rows():
        if r.id == rid:
            return r
    raise KeyError(f"no spec row '{rid}'")


def corners(mode="full"):
    """Corner sets in force: all for the full run, the in_ci ones for the short form."""
    return [c for c in _rows("corners") if mode == "full" or c["in_ci"] == "1"]


def runsize(item, mode):
    for r in _rows("runs"):
        if r["item"] == item:
            v = r[mode]
            return int(v) if v.isdigit() else v
    raise KeyError(item)


def released():
    return {r["key"]: r["value"] for r in _rows("release")}["released"] == "yes"


def ledger():
    """spec/unmet.csv as {item: row}; an item is a spec row id or 'fault:<name>'."""
    out = {}
    for r in _rows("unmet"):
        if r["item"] in out:
            raise ValueError(f"spec/unmet.csv lists {r['item']} twice")
        out[r["item"]] = r
    return out


def conditions():
    """spec/conditions.csv as {name: float}: the one source of the bench conditions."""
    return {r["name"]: float(r["value"]) for r in _rows("conditions")}


def faults(kind=None, block=None):
    """The planted faults of tests/cases/faults/faults.csv (kind: netlist, schematic, layout)."""
    rows = _rows(os.path.splitext(os.path.basename(FAULTS))[0], os.path.dirname(FAULTS))
    return [r for r in rows if (kind is None or r["kind"] == kind) and (block is None or r["block"] == block)]


def passes(r, measured):
    """The gate: True when a measured value meets row r's limit in force. None: not measured."""
    if measured is None:
        return None
    if r.limit is None:
        raise ValueError(f"{r.id}: a stretch row without a limit gates nothing")
    if r.kind == "max":
        return measured <= r.limit
    if r.kind == "min":
        return measured >= r.limit
    raise ValueError(f"{r.id}: kind '{r.kind}' is neither min nor max")


if __name__ == "__main__":
    # make asks: python3 flow/spec.py corners ci|full  /  runsize ITEM ci|full
    what = sys.argv[1]
    if what == "corners":
        print(" ".join(c["name"] for c in corners(sys.argv[2])))
    elif what == "runsize":
        print(runsize(sys.argv[2], sys.argv[3]))
    elif what == "faults":
        # faults KIND BLOCK -> names; fault NAME FIELD -> one field
        print(" ".join(f["name"] for f in faults(sys.argv[2], sys.argv[3])))
    elif what == "fault":
        print(next(f[sys.argv[3]] for f in faults() if f["name"] == sys.argv[2]))
    else:
        sys.exit(f"spec.py: unknown query {what}")
