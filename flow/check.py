"""Hold the measured figures against spec/spec.csv: one status per row, one unmet list.

A binding row is met only when it is measured and passes on the schematic at every corner set
run AND on the extracted layout; a planted netlist fault that no binding row catches is listed
as unmet too. Stretch rows are printed and gate nothing.
"""
import json
import os
import sys

import spec

# views a binding row must hold on: schematic (every corner set run) and extracted layout
VIEWS = ("sch", "pex")
# a planted netlist fault and the binding rows meant to catch it
FAULT_ROWS = {"rload_half": ("pd_offset", "pd_linearity"), "quad_half": ("pd_offset", "mod_feedthrough")}


def figure(view, rid):
    """Worst measured value of row rid in one view's measurements, or None if not measured."""
    if rid == "pd_linearity":
        v = [c["sweep"]["pd_linearity"] for c in view.get("corners", {}).values() if "sweep" in c]
        return max(v) if v else None
    if rid == "pd_offset":
        mc = view.get("offset_mc")
        return abs(mc["worst"]) if mc else None
    if rid == "mod_feedthrough":
        mc = view.get("modulator", {}).get("square", {}).get("mc")
        return mc["worst"] if mc else None
    return None


def partial(meas, rid):
    """What is measured of a row whose whole figure needs blocks not yet built."""
    if rid == "core_current":
        sw = [c["sweep"] for c in meas.get("sch", {}).get("corners", {}).values() if "supply" in c.get("sweep", {})]
        if sw:
            worst = max(s["supply"] for s in sw) * 1e6
            return f"PD part {worst:.2f} uA at its worst corner, tail and bias; VCO and reference not built"
    return ""


def evaluate(meas):
    """[(row, {view: value}, status, note)] for every spec row; status met/unmet/stretch."""
    out = []
    for r in spec.rows():
        vals = {v: figure(meas.get(v, {}), r.id) for v in VIEWS}
        if not r.binding:
            out.append((r, vals, "stretch", "measured and printed, gates nothing"))
            continue
        missing = [v for v in VIEWS if vals[v] is None]
        failing = [v for v in VIEWS if vals[v] is not None and not spec.passes(r, vals[v])]
        if failing:
            out.append((r, vals, "unmet", "fails on " + ", ".join(failing)))
        elif missing:
            what = "not measured" if len(missing) == len(VIEWS) else "not measured on " + ", ".join(missing)
            if partial(meas, r.id):
                what += "; " + partial(meas, r.id)
            out.append((r, vals, "unmet", what))
        else:
            out.append((r, vals, "met", ""))
    return out


def fault_verdicts(meas):
    """{fault: (caught, {row: value})}: caught when a binding row that the good schematic meets
    fails on the fault's netlist (a row the good cell already fails catches nothing)."""
    out = {}
    good = meas.get("sch", {})
    for fault, rows in FAULT_ROWS.items():
        view = meas.get(f"fault_{fault}")
        if view is None:
            continue
        vals = {rid: figure(view, rid) for rid in rows}
        caught = any(v is not None and not spec.passes(spec.row(rid), v)
                     and spec.passes(spec.row(rid), figure(good, rid)) for rid, v in vals.items())
        out[fault] = (caught, vals)
    return out


def fmt(v, unit=""):
    return "not measured" if v is None else f"{v:.4g} {unit}".strip()


def unmet_list(meas, extra=None):
    """The one list CI prints: binding rows not met (with brief value, limit in force, measured)
    and planted faults that no binding row catches. extra: further rows (e.g. a failed gate)."""
    lines = []
    for r, vals, status, note in evaluate(meas):
        if status == "unmet":
            got = ", ".join(f"{v} {fmt(x, r.unit)}" for v, x in vals.items())
            lines.append(f"{r.id}: brief {r.brief_value:g} {r.unit}, limit {r.kind} {r.limit:g} {r.unit}; "
                         f"measured {got} ({note})")
    good = meas.get("sch", {})
    for fault, (caught, vals) in fault_verdicts(meas).items():
        if not caught:
            got = ", ".join(f"{k} {fmt(v, spec.row(k).unit)} (good cell {fmt(figure(good, k), spec.row(k).unit)})"
                            for k, v in vals.items())
            nominal = [f"{c} carrier {fmt(e['nominal']['samples']['0']['feedthrough_db'], 'dB')}"
                       for c, e in meas[f"fault_{fault}"].get("modulator", {}).items() if "nominal" in e]
            lines.append(f"fault not caught: {fault} passes every binding row: {got}"
                         + (f"; nominal cell carrier line below the sideband: {', '.join(nominal)}" if nominal else ""))
    return lines + list(extra or [])


def main(run_dir):
    with open(os.path.join(run_dir, "measurements.json")) as f:
        meas = json.load(f)
    lines = unmet_list(meas)
    text = "UNMET LIST (%d rows)\n" % len(lines) + "".join(f"  - {l}\n" for l in lines)
    with open(os.path.join(run_dir, "unmet.txt"), "w") as f:
        f.write(text)
    print(text, end="")
    if spec.released() and lines:
        print("check: a release has been cut, so an unmet row fails", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
