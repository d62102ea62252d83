"""What every layout rule script shares (flow/guard_ring.py, flow/centroid.py): the kit's layer
table, the limits of spec/layout_rules.csv, and the verdict JSON with its exit code.
A script judges a layout; one that cannot judge writes pass false with the error and exits 2,
so a crash or a missing input never reads as a pass."""
import csv
import json
import os
import re
import traceback

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RULES = os.path.join(ROOT, "spec", "layout_rules.csv")
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]      # VIAS[i] joins METALS[i] and METALS[i+1]


def kit_layers(need=()):
    """{name: (layer, datatype)} from the kit's KLayout layer table."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: cannot find the kit's layer table")
    lyp = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    with open(lyp) as f:
        text = f.read()
    table = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
        m = re.match(r"^\s*(\d+)/(\d+)", src)
        if m:
            table[name.strip()] = (int(m.group(1)), int(m.group(2)))
    need = list(need) + [m + ".drawing" for m in METALS] + [m + ".text" for m in METALS] + [v + ".drawing" for v in VIAS]
    missing = [n for n in need if n not in table]
    if missing:
        raise RuntimeError(f"{lyp} lacks {missing}")
    return table


def open_cell(gds, cell, layers):
    """(layout, top cell, li): the GDS read with klayout.db, its cell, and li(name) the layout's
    layer index of a kit layer name."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise RuntimeError(f"no cell {cell} in {gds}")
    return ly, top, lambda name: ly.find_layer(*layers[name])


def limits(path, keys, unit="um"):
    """{key: value} of spec/layout_rules.csv rows, each present and in the unit asked."""
    with open(path, newline="") as f:
        rows = {r["name"]: r for r in csv.DictReader(f)}
    out = {}
    for key in keys:
        if key not in rows:
            raise RuntimeError(f"{path} has no row {key}")
        if rows[key]["unit"].strip() != unit:
            raise RuntimeError(f"{path}: {key} must be in {unit}")
        out[key] = float(rows[key]["value"])
    return out


def verdict(script, out, cell, judge, unjudged):
    """Run judge() (a dict with pass_ and detail), write out as JSON and return the exit code:
    0 pass, 1 fail, 2 could not judge (then the unjudged fields, pass false and the error)."""
    if os.path.exists(out):
        os.remove(out)
    try:
        res = judge()
        res["pass"] = bool(res.pop("pass_"))
        res["error"] = ""
        code = 0 if res["pass"] else 1
    except Exception as e:        # could not judge: never a pass
        res = {**unjudged, "cell": cell, "pass": False, "detail": "could not judge",
               "error": f"{type(e).__name__}: {e}", "traceback": traceback.format_exc()}
        code = 2
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        json.dump(res, f, indent=1, sort_keys=True)
    print(f"{script}: {cell} {'PASS' if res['pass'] else 'FAIL'} ({res['error'] or res['detail']})")
    return code
