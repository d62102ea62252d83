"""The flow's measuring step: RESULT lines of the bench runs -> measurements.json, per block.

Generic readers live here (parse, load_parts, mc_corners, load_json, the sign-off results); the
figures and hand analysis of a block are its own module flow/block_<block>.py, which provides
measure_view(run_dir, view) (and figure(), report() for flow/check.py and flow/report.py).
   MODE=ci|full python3 flow/measure.py RUN_DIR BLOCK... -> RUN_DIR/measure/<block>.json each
"""
import glob
import importlib
import json
import os
import sys

import spec


def records(lines):
    """RESULT k=v k=v ... lines -> list of dicts (numbers where they parse); other lines are skipped."""
    recs = []
    for line in lines:
        if not line.startswith("RESULT "):
            continue
        d = {}
        for tok in line.split()[1:]:
            k, _, v = tok.partition("=")
            try:
                d[k] = float(v)
            except ValueError:
                d[k] = v
        recs.append(d)
    return recs


def parse(path):
    """The RESULT lines of a run's results.txt as records."""
    with open(path) as f:
        recs = records(f)
    if not recs:
        raise ValueError(f"{path}: no RESULT lines")
    return recs


def part_dirs(run_dir, view, bench, corner, tag):
    """The run folders of one run (tag) or of its Monte Carlo parts (tag1, tag2, ...) at a corner
    ('*': every corner); a longer tag that starts alike (square.mc and square.mclo) is not a part."""
    out = []
    for d in sorted(glob.glob(os.path.join(run_dir, view, f"{bench}.{corner}.{tag}*"))):
        rest = os.path.basename(d)[len(bench) + 1:].split(".", 1)[1]
        if rest == tag or (rest[len(tag):].isdigit() and rest.startswith(tag)):
            out.append(d)
    return out


def load_parts(run_dir, view, bench, corner, tag):
    """All parts (mc1, mc2, ...) of a split Monte Carlo run, merged."""
    recs = []
    for d in part_dirs(run_dir, view, bench, corner, tag):
        recs += parse(os.path.join(d, "results.txt"))
    if not recs:
        raise FileNotFoundError(f"{run_dir}/{view}/{bench}.{corner}.{tag}*")
    return recs


def mc_corners(run_dir, view, bench, tag):
    """Every corner whose Monte Carlo parts a view ran for a bench (spec selector mcs), sorted."""
    return sorted({os.path.basename(d).split(".")[1] for d in part_dirs(run_dir, view, bench, "*", tag)})


def load_json(path):
    if not os.path.exists(path):
        return None
    with open(path) as f:
        return json.load(f)


def block_module(block):
    """flow/block_<block>.py: the block's own measurement functions."""
    return importlib.import_module(f"block_{block}")


def views(block):
    """The views a block's runs have: schematic, extracted, and one per planted netlist fault of
    the block or of a block whose cell its benches hold (spec.fault_views)."""
    return ["sch", "pex"] + spec.fault_views(block)


def measure_signoff(block, root=spec.ROOT):
    """The sign-off results of a block's good cell (layout, DRC, LVS, the finger check on its LVS
    database, its layout rule scripts, extraction) and of each of its planted faults that is not a netlist fault (the result of the
    check meant to catch it, or None where the run left none)."""
    cell = spec.blocks()[block]["cell"]
    run = os.path.join(root, "run")
    out = {"layout": load_json(os.path.join(run, "layout", cell, "layout.json")),
           "drc": load_json(os.path.join(run, "drc", cell, "drc.json")),
           "lvs": load_json(os.path.join(run, "lvs", cell, "lvs.json")),
           "fingers": load_json(os.path.join(run, "fingers", cell, "fingers.json")),
           "pex": load_json(os.path.join(run, "pex", cell, "pex.json")), "rules": {}, "faults": {}}
    for rule in spec.blocks()[block]["layout_rules"].split():
        out["rules"][rule] = load_json(os.path.join(run, rule, cell, rule + ".json"))
    for f in spec.faults(block=block):
        if f["kind"] in ("layout", "schematic"):
            out["faults"][f["name"]] = load_json(os.path.join(run, "faults", f["name"], f["catch"],
                                                              f["catch"] + ".json"))
    return out


def measure_block(run_dir, block, mode="ci"):
    import inventory
    mod = block_module(block)
    out = {v: mod.measure_view(run_dir, v) for v in views(block)}
    out["signoff"] = measure_signoff(block)
    # which of the form's schematic and extracted runs left results (the inventory's bench terms)
    out["runs"] = inventory.runs_present(run_dir, mode, block)
    return out


def merge(run_dir, blocks):
    """RUN_DIR/measurements.json: {block: measurements} of the blocks asked, from their files."""
    res = {}
    for b in blocks:
        res[b] = load_json(os.path.join(run_dir, "measure", b + ".json"))
        if res[b] is None:
            raise FileNotFoundError(f"{run_dir}/measure/{b}.json: block {b} not measured")
    with open(os.path.join(run_dir, "measurements.json"), "w") as f:
        json.dump(res, f, indent=1)
    return res


if __name__ == "__main__":
    # the form (ci or full) comes from make's MODE
    run_dir, blocks, mode = sys.argv[1], sys.argv[2:] or list(spec.blocks()), os.environ.get("MODE", "ci")
    os.makedirs(os.path.join(run_dir, "measure"), exist_ok=True)
    for b in blocks:
        with open(os.path.join(run_dir, "measure", b + ".json"), "w") as f:
            json.dump(measure_block(run_dir, b, mode), f, indent=1)
    print(f"measure: {', '.join(blocks)} -> {run_dir}/measure/")
