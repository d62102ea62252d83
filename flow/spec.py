"""The one reader of the specification tables in spec/, and the one gate every check uses.

spec/spec.csv    every row of the brief: brief value, limit in force, kind (min/max), unit, bench, block
spec/blocks.csv  the blocks: cell, the kit corner axes its devices depend on, its layout rule scripts
spec/benches.csv every bench run of a block: tag, arguments, Monte Carlo or not, the corners it runs
                 at on the schematic, the extracted view and the planted netlist faults, the run
                 whose results give it its arguments (needs), and the other blocks whose cells the
                 deck holds beside its own (uses: the reference feeding the VCO, the whole core)
spec/corners.csv corner sets (kit library sections, temperature, supply); in_ci marks the short form;
                 set 'matrix' holds every mos x res/cap combination at 27 C, set 'temp' tt at -40 and 125 C
spec/limits.csv  design limits of a block that are not rows of the brief (the issue's own gates)
spec/runs.csv    run sizes (phases, Monte Carlo samples, seeds) for the ci and full forms
spec/release.csv whether a release has been cut (from then on an unmet binding row fails CI)
spec/unmet.csv   the unmet ledger: every binding row not yet met and every planted fault not yet
                 caught, with why and what will close it; CI fails when it differs from what is measured
spec/conditions.csv  bench conditions (bias, drive levels, tones), read by the benches and the hand analysis
tests/cases/faults/faults.csv  the planted faults, declared once: block, kind, the check meant to
                 catch each, the brief's words it answers, the change (flow/mutate.py: instances,
                 param, factor, within the .subckt named by cell) or the layout fault script, and
                 the shared case it answers (case: <case>:<id>, tests/test_lvs_pins.py)
"""
import csv
import os
import sys
from dataclasses import dataclass

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SPEC = os.path.join(ROOT, "spec")
FAULTS = os.path.join(ROOT, "tests", "cases", "faults", "faults.csv")


def _rows(name, folder=None):
    # the folder is looked up at each call, so a test may point spec.SPEC at a copy of spec/
    with open(os.path.join(folder or SPEC, name + ".csv"), newline="") as f:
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
    block: str          # the block whose benches measure it (core: several blocks together)
    conditions: tuple = ()   # the spec/conditions.csv names its bench reads (column conditions)

    @property
    def binding(self):
        return self.cls == "binding"



def _num(s):
    return float(s) if s.strip() else None


def rows():
    """spec/spec.csv as Rows. A limit never changes: a binding row whose limit differs from the
    brief's figure, or that carries a revision reason, stops the flow (the revision_reason column
    stays only so that a test holds it empty)."""
    out = []
    for r in _rows("spec"):
        if r["class"] == "binding" and (_num(r["limit"]) != _num(r["brief_value"]) or r["revision_reason"].strip()):
            raise ValueError(f"spec/spec.csv: {r['id']}: its limit must be the brief's figure "
                             f"({r['brief_value']}), unrevised: a limit never changes")
        out.append(Row(r["id"], r["class"], r["quantity"], _num(r["brief_value"]), _num(r["limit"]),
                       r["kind"], r["unit"], r["bench"], r["brief_phrase"], r["revision_reason"],
                       r["block"], tuple(r.get("conditions", "").split())))
    return out


def row(rid):
    for r in rows():
        if r.id == rid:
            return r
    raise KeyError(f"no spec row '{rid}'")


def corners(mode="full", selector="all"):
    """Corner sets of a selector (space-separated, united in corners.csv order):
    all    the matrix: every row of set 'matrix' in the full form, its in_ci rows in the short form
    ci     the matrix's in_ci rows (tt and the two extremes) in both forms
    temps  tt and the set 'temp' rows (-40 and 125 C)
    mc     the Monte Carlo corner of spec/runs.csv
    mcs    the three-corner Monte Carlo of spec/runs.csv (mc_corners: tt and the two extremes)
    full:<selector>  that selector in the full form, nothing in the short form (a printed figure
           or a second cross-check that CI's time cannot carry)
    ci:<selector>    that selector in the short form only (CI's shorter stand-in for a run that the
           full form makes whole)
    <name> one corner by name"""
    rows = _rows("corners")
    names = set()
    for sel in selector.split():
        if sel.startswith(("full:", "ci:")):
            form, _, inner = sel.partition(":")
            if mode == form:
                names |= {c["name"] for c in corners(mode, inner)}
        elif sel == "all":
            names |= {c["name"] for c in rows if c["set"] == "matrix" and (mode == "full" or c["in_ci"] == "1")}
        elif sel == "ci":
            names |= {c["name"] for c in rows if c["set"] == "matrix" and c["in_ci"] == "1"}
        elif sel == "temps":
            names |= {c["name"] for c in rows if c["set"] == "temp"} | {"tt"}
        elif sel == "mc":
            names.add(runsize("mc_corner", mode))
        elif sel == "mcs":
            names |= set(str(runsize("mc_corners", mode)).split())
        elif sel in {c["name"] for c in rows}:
            names.add(sel)
        else:
            raise KeyError(f"unknown corner selector '{sel}'")
    return [c for c in rows if c["name"] in names]


def corner(name):
    return next(c for c in _rows("corners") if c["name"] == name)


def blocks():
    """spec/blocks.csv as {block: row}, in file order."""
    return {b["block"]: b for b in _rows("blocks")}


def benches(block=None):
    return [b for b in _rows("benches") if block is None or b["block"] == block]


def limits(block=None):
    """spec/limits.csv as {name: row with value float}: the issue gates that are not brief rows."""
    out = {}
    for r in _rows("limits"):
        if block is None or r["block"] == block:
            out[r["name"]] = dict(r, value=float(r["value"]))
    return out


def limit_passes(name, measured):
    """The gate of a spec/limits.csv row: min or max, like a spec row."""
    r = limits()[name]
    if measured is None:
        return False
    return measured <= r["value"] if r["kind"] == "max" else measured >= r["value"]


def dut(block, view):
    """The netlist a view of a block simulates: schematic, extraction output, or a fault netlist.
    A fault view of another block's fault (a deck that uses that block) keeps this block's schematic."""
    cell = blocks()[block]["cell"]
    if view == "sch":
        return f"cells/{cell}/{cell}.spice"
    if view == "pex":
        return f"run/pex/{cell}/{cell}.pex.spice"
    if view.startswith("fault_"):
        f = next((f for f in faults("netlist") if f["name"] == view[6:]), None)
        if f is None:
            raise KeyError(view)
        return f"run/faults/{view[6:]}/{cell}.spice" if f["block"] == block else dut(block, "sch")
    raise KeyError(view)


def uses(bench_row):
    """The other blocks whose cells a bench's deck includes (column uses of spec/benches.csv)."""
    out = bench_row.get("uses", "").split()
    for u in out:
        if u not in blocks():
            raise KeyError(f"spec/benches.csv: {bench_row['bench']} uses unknown block '{u}'")
    return out


def bench_faults(bench_row):
    """The netlist faults a bench runs on: every fault of its own block, and a fault of a block it
    uses only when that fault is meant to be caught by a row this bench measures (the reference's
    half resistor by the VCO's range on the chain), not every fault of every cell in the deck."""
    used = uses(bench_row)
    out = []
    for f in faults("netlist"):
        if f["block"] == bench_row["block"]:
            out.append(f)
        elif f["block"] in used and any(r.bench == bench_row["bench"] for r in rows() if r.id in f["catch"].split()):
            out.append(f)
    return out


def fault_views(block):
    """The fault views of a block's runs (see bench_faults), in faults.csv order."""
    names = {f["name"] for b in benches(block) for f in bench_faults(b)}
    return [f"fault_{f['name']}" for f in faults("netlist") if f["name"] in names]


def row_block(r):
    """The block whose runs measure a row: the block of the row's bench in spec/benches.csv
    (core_current: the reference's core bench), else the row's own block."""
    return next((b["block"] for b in benches() if b["bench"] == r.bench), r.block)


def runs(mode, block_names=None):
    """Every ngspice run of the blocks: dicts view, bench, corner, tag, dut, args (list), needs, block.
    Monte Carlo rows split into mc_parts workers (tag mc -> mc1..mcN)."""
    out = []
    for name in (block_names or list(blocks())):
        for b in benches(name):
            used = uses(b)
            views = [("sch", "sch"), ("pex", "pex")] + [(f"fault_{f['name']}", "fault") for f in bench_faults(b)]
            mc_needs = b["needs"] and any(x["mc"] == "1" and f"{x['bench']}.{x['tag']}" == b["needs"]
                                          for x in benches(name))
            for view, col in views:
                if not b[col].strip():
                    continue
                netkind = "pex" if view == "pex" else "sch"
                # the cells of the other blocks the deck holds, in the same view (@DUT_<BLOCK>@)
                others = {u: dut(u, view) for u in used}
                for c in corners(mode, b[col]):
                    base = b["args"].split() + [f"NETKIND={netkind}"] + [
                        f"DUT_{u.upper()}={p}" for u, p in others.items()]
                    if b["mc"] == "1":
                        n = runsize("mc_parts", mode)
                        # a Monte Carlo run that needs another splits like it: part k needs part k
                        jobs = [(f"{b['tag']}{k}", base + ["mc=1", f"part={k}/{n}"],
                                 f"{b['needs']}{k}" if mc_needs else b["needs"]) for k in range(1, n + 1)]
                    else:
                        jobs = [(b["tag"], base, b["needs"])]
                    for tag, args, needs in jobs:
                        out.append({"block": name, "view": view, "bench": b["bench"], "corner": c["name"],
                                    "tag": tag, "dut": dut(name, view), "args": args,
                                    "needs": needs and f"{needs_view(name, view, needs)}/{needs}",
                                    "deps": list(others.values()) + bench_root_files(b["bench"])
                                            + args_deps(name, used) + dut_includes(dut(name, view))})
    return out


def needs_view(block, view, needs):
    """The view whose run a run needs (spec/benches.csv needs, bench.tag): its own view, or, when the
    needed bench is another block's and that block has no such view (a fault view of this block:
    the other block's cell is the same as in the schematic), the schematic's run."""
    other = next((b["block"] for b in benches() if b["bench"] == needs.rsplit(".", 1)[0]), block)
    if other == block or view in ("sch", "pex") or view in fault_views(other):
        return view
    return "sch"


def args_deps(block, used):
    """The used blocks' measurement modules a block's run arguments call: flow/block_<block>.py
    gives its runs arguments (bench_args) and imports block_<used> (the VCO's trim takes the
    reference's code table). Only then does a run depend on that code; the Makefile's ARGS_SRC
    makes a run depend on its own block's module on the same condition."""
    path = os.path.join(ROOT, "flow", f"block_{block}.py")
    text = open(path).read() if os.path.exists(path) else ""
    if "\ndef bench_args(" not in text:
        return []
    return [f"flow/block_{u}.py" for u in used if f"import block_{u}" in text]


def dut_includes(path):
    """The netlists a cell netlist holds by .include (cells/core/core.spice holds its cells), as
    repository paths: a run depends on them like on its own netlist. An extraction holds none."""
    import re as _re
    full = os.path.join(ROOT, path)
    if not os.path.exists(full) or not path.startswith("cells/"):
        return []
    out = []
    for inc in _re.findall(r"^\.include\s+(\S+\.spice)\s*$", open(full).read(), _re.M):
        rel = os.path.relpath(os.path.normpath(os.path.join(os.path.dirname(full), inc)), ROOT)
        out += [rel] + dut_includes(rel)
    return out


def bench_root_files(bench):
    """Repository files a bench's deck includes by @ROOT@ (a cell that is no block's, such as
    cells/vco_buffer): the run depends on them like on its netlists."""
    import re as _re
    path = os.path.join(ROOT, "benches", bench + ".spice")
    if not os.path.exists(path):
        return []
    with open(path) as f:
        return _re.findall(r"^\.include\s+@ROOT@/(\S+)\s*$", f.read(), _re.M)


def runsize(item, mode, netkind="sch"):
    """A run size of spec/runs.csv for mode ci or full; in an extracted view (netkind pex) the
    column <mode>_pex where it holds a value (as flow/common.tcl runsize)."""
    for r in _rows("runs"):
        if r["item"] == item:
            v = r.get(f"{mode}_pex") if netkind == "pex" else ""
            v = v or r[mode]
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


def condition_units():
    """{name: unit} of spec/conditions.csv."""
    return {r["name"]: r["unit"] for r in _rows("conditions")}


def bench_placeholders(bench):
    """Every @NAME@ placeholder a bench reads (lower case): its deck, the control snippets it pastes
    (@CTL:file@, a placeholder in the file name takes every match) and the include files it names,
    recursively, as flow/sim.tcl renders them. A bench without a deck reads none."""
    import glob as _glob
    import re as _re
    folder = os.path.join(ROOT, "benches")
    todo, seen, names = [f"{bench}.spice"], set(), set()
    while todo:
        pat = todo.pop()
        for path in _glob.glob(os.path.join(folder, _re.sub(r"@[A-Z0-9_]+@", "*", pat))):
            if path in seen:
                continue
            seen.add(path)
            with open(path) as f:
                text = f.read()
            todo += _re.findall(r"^\s*@CTL:(\S+?)@\s*$", text, _re.M)
            todo += _re.findall(r"^\.include\s+(\S+\.inc)\s*$", text, _re.M)
            names |= {n.lower() for n in _re.findall(r"@([A-Z][A-Z0-9_]*)@", _re.sub(r"@CTL:\S+?@", "", text))}
    return names


def bench_conditions(bench):
    """The names of spec/conditions.csv a bench reads (its placeholders that are conditions)."""
    return sorted(bench_placeholders(bench) & set(conditions()))


def row_corners(r, mode):
    """The corner sets a row is measured at, from spec/benches.csv (its bench's runs): {view:
    [corner names]} for the schematic, the extracted view and the Monte Carlo."""
    out = {"sch": [], "pex": [], "mc": []}
    for b in benches():
        if b["bench"] != r.bench:
            continue
        for view in ("sch", "pex"):
            key = "mc" if b["mc"] == "1" and view == "sch" else view
            if b[view].strip():
                names = [c["name"] for c in corners(mode, b[view])]
                out[key] += [n for n in names if n not in out[key]]
    return out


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
        print(" ".join(c["name"] for c in corners(sys.argv[2], " ".join(sys.argv[3:]) or "all")))
    elif what == "blocks":
        print(" ".join(blocks()))
    elif what == "block":
        print(blocks()[sys.argv[2]][sys.argv[3]])
    elif what == "runs":
        # runs MODE BLOCK... -> block|view|bench|corner|tag|dut|args(comma-joined)|needs (view/bench.tag)|deps, one per line
        for r in runs(sys.argv[2], sys.argv[3:] or None):
            print("|".join([r["block"], r["view"], r["bench"], r["corner"], r["tag"], r["dut"],
                            ",".join(r["args"]), r["needs"] or "-", ",".join(r["deps"]) or "-"]))
    elif what == "runsize":
        print(runsize(sys.argv[2], sys.argv[3]))
    elif what == "faults":
        # faults KIND BLOCK -> names; fault NAME FIELD -> one field
        print(" ".join(f["name"] for f in faults(sys.argv[2], sys.argv[3])))
    elif what == "faultviews":
        # faultviews BLOCK -> the netlist faults whose views the block's runs have
        print(" ".join(v[6:] for v in fault_views(sys.argv[2])))
    elif what == "fault":
        print(next(f[sys.argv[3]] for f in faults() if f["name"] == sys.argv[2]))
    else:
        sys.exit(f"spec.py: unknown query {what}")
