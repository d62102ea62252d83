"""Hold the measured figures against spec/spec.csv and the planted faults against the checks meant
to catch them; compare what is unmet with the ledger spec/unmet.csv.

A binding row is met only when it is measured and passes on the schematic at every corner set run
AND on the extracted layout. A planted fault (tests/cases/faults/faults.csv) is caught when its
check fails on it while the good cell passes that check: a binding row for a netlist fault, the
kit's DRC or LVS for a layout or schematic fault. The unmet set (binding rows not met, faults not
caught) must equal the ledger's items: a regression, a row met but still in the ledger, or a fault
that moves a row more than its ledger entry says all fail CI. Stretch rows are printed and gate
nothing.
"""
import json
import os
import re
import sys

import spec

# views a binding row must hold on: schematic (every corner set run) and extracted layout
VIEWS = ("sch", "pex")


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


def signoff_fails(check, result):
    """True when a DRC or LVS result shows the check failing for a real reason: DRC counted
    violations, or LVS judged a cross-reference and found a mismatch. A run that crashed or left
    no result is NOT a failure of the check: it catches nothing."""
    if not result:
        return False
    if check == "drc":
        return isinstance(result.get("violations"), int) and result["violations"] > 0
    if check == "lvs":
        return result.get("match") is False and bool(result.get("lvsdb"))
    raise ValueError(f"unknown sign-off check {check}")


def fault_verdicts(meas):
    """{fault: {"caught": bool, "status": caught/not caught/not run, "catch": [...],
    "values": {row: (good, fault)}, "detail": str}} for every declared fault."""
    out = {}
    good = meas.get("sch", {})
    signoff = meas.get("signoff") or {}
    for f in spec.faults():
        name, catch = f["name"], f["catch"].split()
        v = {"catch": catch, "values": {}, "detail": "", "kind": f["kind"], "block": f["block"]}
        if f["kind"] == "netlist":
            view = meas.get(f"fault_{name}")
            if view is None:
                v.update(caught=False, status="not run", detail=f"no fault_{name} runs (block {f['block']})")
            else:
                vals = {rid: (figure(good, rid), figure(view, rid)) for rid in catch}
                v["values"] = vals
                hit = [rid for rid, (g, x) in vals.items() if x is not None and g is not None
                       and spec.passes(spec.row(rid), g) and not spec.passes(spec.row(rid), x)]
                v.update(caught=bool(hit), status="caught" if hit else "not caught",
                         detail=", ".join(f"{rid} {fmt(g, spec.row(rid).unit)} -> {fmt(x, spec.row(rid).unit)}"
                                          for rid, (g, x) in vals.items()))
        else:
            (check,) = catch
            res = (signoff.get("faults") or {}).get(name)
            good_res = signoff.get(check)
            good_ok = good_res is not None and not signoff_fails(check, good_res) and (
                good_res.get("violations") == 0 if check == "drc" else good_res.get("match") is True)
            if res is None:
                v.update(caught=False, status="not run", detail=f"no {check} result for the fault")
            else:
                hit = good_ok and signoff_fails(check, res)
                v.update(caught=hit, status="caught" if hit else "not caught",
                         detail=(f"{check}: " + (f"{res.get('violations')} violations {res.get('by_rule')}"
                                                 if check == "drc" else str(res.get("detail", "")))
                                 + ("" if good_ok else f"; the good cell does not pass {check}")))
        out[name] = v
    return out


def fmt(v, unit=""):
    return "not measured" if v is None else f"{v:.4g} {unit}".strip()


def unmet_items(meas):
    """{item: text}: binding rows not met and planted faults not caught, as the ledger names them."""
    items = {}
    for r, vals, status, note in evaluate(meas):
        if status == "unmet":
            got = ", ".join(f"{v} {fmt(x, r.unit)}" for v, x in vals.items())
            items[r.id] = (f"brief {r.brief_value:g} {r.unit}, limit {r.kind} {r.limit:g} {r.unit}; "
                           f"measured {got} ({note})")
    for name, v in fault_verdicts(meas).items():
        if not v["caught"]:
            items[f"fault:{name}"] = f"{v['status']} by {' '.join(v['catch'])}: {v['detail']}"
    return items


def shift_bounds(text):
    """'pd_offset<0.1 mod_feedthrough<1' -> {row: bound}."""
    out = {}
    for tok in text.split():
        m = re.fullmatch(r"(\w+)<([0-9.eE+-]+)", tok)
        if not m:
            raise ValueError(f"spec/unmet.csv: bad shift '{tok}' (want row<bound)")
        out[m.group(1)] = float(m.group(2))
    return out


def ledger_problems(meas, ledger=None):
    """Every difference between what is measured unmet and spec/unmet.csv (empty: the ledger is true)."""
    ledger = spec.ledger() if ledger is None else ledger
    items = unmet_items(meas)
    verdicts = fault_verdicts(meas)
    out = []
    for item in items:
        if item not in ledger:
            out.append(f"{item} is unmet but not in spec/unmet.csv (a regression, or a new row to ledger)")
    for item, row in ledger.items():
        if item not in items:
            out.append(f"{item} is met now: take it out of spec/unmet.csv")
            continue
        if item.startswith("fault:"):
            v = verdicts[item[6:]]
            for rid, bound in shift_bounds(row.get("shift", "")).items():
                g, x = v["values"].get(rid, (None, None))
                if g is None or x is None:
                    out.append(f"{item}: row {rid} of its ledger shift is not measured")
                elif abs(x - g) >= bound:
                    out.append(f"{item}: {rid} moved by {abs(x - g):.4g}, more than the ledger's {bound:g}")
        else:
            r = spec.row(item)
            if float(row["brief_value"]) != r.brief_value or float(row["limit"]) != r.limit:
                out.append(f"{item}: the ledger's brief value or limit differs from spec/spec.csv")
    return out


def report_text(meas):
    items = unmet_items(meas)
    ledger = spec.ledger()
    lines = [f"UNMET LIST ({len(items)} rows; ledger spec/unmet.csv holds {len(ledger)})"]
    for item, text in items.items():
        why = ledger.get(item, {})
        lines.append(f"  - {item}: {text}" + (f" [ledger: {why['why']}; closes: {why['closes']}]" if why else ""))
    problems = ledger_problems(meas)
    if problems:
        lines.append(f"LEDGER DIFFERS FROM THE MEASUREMENTS ({len(problems)}):")
        lines += [f"  ! {p}" for p in problems]
    return "\n".join(lines) + "\n", items, problems


def main(run_dir):
    with open(os.path.join(run_dir, "measurements.json")) as f:
        meas = json.load(f)
    text, items, problems = report_text(meas)
    with open(os.path.join(run_dir, "unmet.txt"), "w") as f:
        f.write(text)
    print(text, end="")
    rc = 0
    if problems:
        print("check: spec/unmet.csv differs from what was measured", file=sys.stderr)
        rc = 1
    if spec.released() and (items or spec.ledger()):
        print("check: a release has been cut, so an unmet row or a ledger entry fails", file=sys.stderr)
        rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
