"""Hold the measured figures against spec/spec.csv and the planted faults against the checks meant
to catch them; compare what is unmet with the ledger spec/unmet.csv.

A binding row is met only when it is measured and passes on the schematic at every corner set run
AND on the extracted layout. A planted fault (tests/cases/faults/faults.csv) is caught when its
check fails on it while the good cell passes that check: a binding row for a netlist fault, the
kit's DRC or LVS for a layout or schematic fault. The unmet set (binding rows not met, faults not
caught) must equal the ledger's items: a regression, a row met but still in the ledger, or a fault
that moves a row more than its ledger entry says all fail CI. Stretch rows are printed and gate
nothing. Beside them the list holds every line of the brief's inventory (spec/brief.csv, judged by
flow/inventory.py) that is not built, as build:<item>, with what will build it.

Release: no release is cut while the list holds an item, except a binding row whose ledger line
carries its analysis and three recorded attempts, each with its best figure (columns analysis and
attempts of spec/unmet.csv); such a row is printed with its best figure. An attempt counts only
when what it tried is in the repository and can be remade: it names its trial, trials/<name>/
(change.patch, blocks, README.md; make trial TRIAL=<name>). An attempt that names none must say it
"cannot be remade" (its figures were not checked), or the ledger differs from the repository.
"""
import json
import os
import re
import sys

import spec

# views a binding row must hold on: schematic (every corner set run) and extracted layout
VIEWS = ("sch", "pex")
# rows of no single block (core_current: PD + VCO + reference together, measured by the
# reference's core bench) are printed in every block's report
CORE = "core"


def block_module(block):
    import measure
    return measure.block_module(block)


def figure(meas, r, view):
    """Worst measured value of row r in one view, from the figure function of the block whose
    bench measures it (spec.row_block: core_current comes from the reference's core bench), or
    None if that block was not run."""
    block = spec.row_block(r)
    b = meas.get(block)
    if b is None or block not in spec.blocks():
        return None
    return block_module(block).figure(b.get(view, {}), r.id)


def gate(name):
    """What a planted fault's check names: a spec row or a gate of spec/limits.csv, as the block
    whose runs measure it, its pass test and its unit."""
    try:
        r = spec.row(name)
        return {"block": spec.row_block(r), "passes": lambda v: spec.passes(r, v), "unit": r.unit}
    except KeyError:
        lim = spec.limits().get(name)
        if lim is None:
            raise KeyError(f"'{name}' is neither a spec row nor a spec/limits.csv gate")
        return {"block": lim["block"], "passes": lambda v: spec.limit_passes(name, v), "unit": lim["unit"]}


def in_scope(meas, block):
    """A row or fault is judged when its block was run; a core row (or a row of a block not yet
    built) only when every built block was run (make without BLOCK=)."""
    if block in spec.blocks():
        return block in meas
    return set(spec.blocks()) <= set(meas)


def evaluate(meas):
    """[(row, {view: value}, status, note)] for every spec row in scope; status met/unmet/stretch."""
    out = []
    for r in spec.rows():
        if not in_scope(meas, spec.row_block(r)):
            continue
        vals = {v: figure(meas, r, v) for v in VIEWS}
        if not r.binding:
            out.append((r, vals, "stretch", "measured and printed, gates nothing"))
            continue
        missing = [v for v in VIEWS if vals[v] is None]
        failing = [v for v in VIEWS if vals[v] is not None and not spec.passes(r, vals[v])]
        if failing:
            out.append((r, vals, "unmet", "fails on " + ", ".join(failing)))
        elif missing:
            what = "not measured" if len(missing) == len(VIEWS) else "not measured on " + ", ".join(missing)
            out.append((r, vals, "unmet", what))
        else:
            out.append((r, vals, "met", ""))
    return out


def signoff_fails(check, result):
    """True when a DRC or LVS result shows the check failing for a real reason: DRC counted
    violations, or LVS judged a cross-reference and found a mismatch there (xref_match: pair
    statuses and pin names, flow/lvsdb_check.py; the deck's log line, which flow/lvs.tcl lets make
    the good cell's verdict worse, never catches a fault). A run that crashed or left no result is
    NOT a failure of the check: it catches nothing."""
    if not result:
        return False
    if check == "drc":
        return isinstance(result.get("violations"), int) and result["violations"] > 0
    if check == "lvs":
        return result.get("xref_match") is False and bool(result.get("lvsdb"))
    # a layout rule script (spec/blocks.csv layout_rules): it judged the layout and said no
    return result.get("pass") is False and not result.get("error")


def signoff_passes(check, result):
    """True when the good cell passes a sign-off check: DRC 0, LVS match, a rule script's pass."""
    if not result:
        return False
    if check == "drc":
        return result.get("violations") == 0
    if check == "lvs":
        return result.get("match") is True and result.get("xref_match") is True
    return result.get("pass") is True


def common(good, other):
    """What a view measured on the runs another view ran too: every key of a measurement dict that
    the other also holds, recursively (benches, corners, Monte Carlo samples); the values are the
    first view's."""
    if isinstance(good, dict) and isinstance(other, dict):
        return {k: common(v, other[k]) for k, v in good.items() if k in other}
    return good


def fault_verdicts(meas):
    """{fault: {"caught": bool, "status": caught/not caught/not run, "catch": [...],
    "values": {row: (good, fault)}, "detail": str}} for every declared fault."""
    out = {}
    for f in spec.faults():
        name, catch, block = f["name"], f["catch"].split(), f["block"]
        if not in_scope(meas, block):
            continue
        bm = meas.get(block) or {}
        signoff = bm.get("signoff") or {}
        v = {"catch": catch, "values": {}, "detail": "", "kind": f["kind"], "block": block}
        if f["kind"] == "netlist":
            # each check is read where it is measured: a row of another block (the VCO's range
            # from the reference's fault) comes from that block's runs of the fault view
            gates = {g: gate(g) for g in catch}
            if not all(in_scope(meas, x["block"]) for x in gates.values()):
                continue
            views = {g: (meas.get(x["block"]) or {}).get(f"fault_{name}") for g, x in gates.items()}
            if block not in spec.blocks() or all(x is None for x in views.values()):
                v.update(caught=False, status="not run", detail=f"no fault_{name} runs (block {block})")
            else:
                mod = {g: block_module(x["block"]) for g, x in gates.items()}
                # the good figure on the runs the fault view ran too (a bench or corner that only the
                # schematic runs would make the two figures differ by more than the fault)
                vals = {g: (mod[g].figure(common(meas[gates[g]["block"]].get("sch", {}), views[g] or {}), g),
                            mod[g].figure(views[g], g) if views[g] is not None else None) for g in catch}
                v["values"] = vals
                hit = [g for g, (a, x) in vals.items() if x is not None and a is not None
                       and gates[g]["passes"](a) and not gates[g]["passes"](x)]
                v.update(caught=bool(hit), status="caught" if hit else "not caught",
                         detail=", ".join(f"{g} {fmt(a, gates[g]['unit'])} -> {fmt(x, gates[g]['unit'])}"
                                          for g, (a, x) in vals.items()))
        else:
            (check,) = catch
            res = (signoff.get("faults") or {}).get(name)
            good_res = (signoff.get(check) if check in ("drc", "lvs", "fingers")
                        else (signoff.get("rules") or {}).get(check))
            good_ok = signoff_passes(check, good_res) and not signoff_fails(check, good_res)
            if res is None:
                v.update(caught=False, status="not run", detail=f"no {check} result for the fault")
            else:
                hit = good_ok and signoff_fails(check, res)
                what = (f"{res.get('violations')} violations {res.get('by_rule')}" if check == "drc"
                        else str(res.get("detail", "")))
                v.update(caught=hit, status="caught" if hit else "not caught",
                         detail=f"{check}: {what}" + ("" if good_ok else f"; the good cell does not pass {check}"))
        out[name] = v
    return out


def fmt(v, unit=""):
    return "not measured" if v is None else f"{v:.4g} {unit}".strip()


def unmet_items(meas):
    """{item: text}: binding rows not met, planted faults not caught and inventory lines not built,
    as the ledger names them."""
    import inventory
    items = {}
    for r, vals, status, note in evaluate(meas):
        if status == "unmet":
            got = ", ".join(f"{v} {fmt(x, r.unit)}" for v, x in vals.items())
            items[r.id] = (f"brief {r.brief_value:g} {r.unit}, limit {r.kind} {r.limit:g} {r.unit}; "
                           f"measured {got} ({note})")
    for name, v in fault_verdicts(meas).items():
        if not v["caught"]:
            items[f"fault:{name}"] = f"{v['status']} by {' '.join(v['catch'])}: {v['detail']}"
    items.update(inventory.not_built(meas))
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


def item_block(item):
    """The block a ledger item belongs to: the block whose runs measure its row (as evaluate
    judges it), its fault's block, or its inventory line's block."""
    if item.startswith("fault:"):
        return next(f["block"] for f in spec.faults() if f["name"] == item[6:])
    if item.startswith("build:"):
        import inventory
        return next(x["block"] for x in inventory.lines() if x["item"] == item[6:])
    return spec.row_block(spec.row(item))


def ledger_problems(meas, ledger=None):
    """Every difference between what is measured unmet and spec/unmet.csv (empty: the ledger is true)."""
    ledger = spec.ledger() if ledger is None else ledger
    ledger = {k: v for k, v in ledger.items() if in_scope(meas, item_block(k))}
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
        if item.startswith("build:"):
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
            for what, _, trial in attempts(row):
                if trial is None and NOT_REMADE not in what:
                    out.append(f"{item}: attempt '{what[:60]}...' names no trial under trials/ and does not say "
                               f"it {NOT_REMADE}: its figures cannot be checked")
                elif trial is not None and not trial_exists(trial):
                    out.append(f"{item}: attempt '{what[:60]}...' names trials/{trial}, which is not in the "
                               "repository (change.patch, blocks, README.md)")
    return out


# attempts of spec/unmet.csv: "what was tried (trials/<name>): best <figure> <unit> | ... | ...",
# three of them, each remade from its trial's files (flow/trial.tcl)
ATTEMPTS_NEEDED = 3
TRIALS = os.path.join(spec.ROOT, "trials")
TRIAL_FILES = ("change.patch", "blocks", "README.md")
NOT_REMADE = "cannot be remade"


def trial_exists(name, trials=None):
    """True when trials/<name>/ holds what flow/trial.tcl remakes an attempt from."""
    d = os.path.join(trials or TRIALS, name)
    return all(os.path.isfile(os.path.join(d, f)) for f in TRIAL_FILES)


def attempts(row):
    """[(what, best figure, trial)] of a ledger line's attempts column; trial is the trials/<name> the
    attempt names, or None."""
    out = []
    for a in (row.get("attempts") or "").split(" | "):
        m = re.search(r"best (-?[0-9][0-9.eE+-]*)", a)
        t = re.search(r"\btrials/([A-Za-z0-9_.-]+)", a)
        if a.strip() and m:
            out.append((a.strip(), float(m.group(1)), t.group(1) if t else None))
    return out


def remade_attempts(row):
    """The attempts that count: each names a trial the repository holds."""
    return [a for a in attempts(row) if a[2] is not None and trial_exists(a[2])]


def may_stand_at_release(item, row):
    """A binding row may stand at a release with its analysis and three recorded attempts; a fault,
    an inventory line or a row without them never may."""
    if item.startswith(("fault:", "build:")):
        return False
    try:
        r = spec.row(item)
    except KeyError:
        return False
    return r.binding and bool((row.get("analysis") or "").strip()) and len(remade_attempts(row)) >= ATTEMPTS_NEEDED


def release_blockers(meas, ledger=None):
    """The unmet items that block a release: every one but the rows that may stand."""
    ledger = spec.ledger() if ledger is None else ledger
    return [i for i in unmet_items(meas) if not may_stand_at_release(i, ledger.get(i, {}))]


def report_text(meas):
    import inventory
    items = unmet_items(meas)
    ledger = {k: v for k, v in spec.ledger().items() if in_scope(meas, item_block(k))}
    nb, nn = inventory.counts(meas)
    groups = (("rows not met", lambda i: not i.startswith(("fault:", "build:"))),
              ("faults not caught", lambda i: i.startswith("fault:")),
              (f"not built (inventory spec/brief.csv: {nb} built, {nn} not built)", lambda i: i.startswith("build:")))
    lines = [f"UNMET LIST ({len(items)} items; ledger spec/unmet.csv holds {len(ledger)})"]
    for title, pick in groups:
        mine = [i for i in items if pick(i)]
        lines.append(f" {title}: {len(mine)}")
        for item in mine:
            why = ledger.get(item, {})
            extra = ""
            if why.get("why"):
                extra = f" [ledger: {why['why']}; closes: {why['closes']}]"
            if may_stand_at_release(item, why):
                r = spec.row(item)
                done = remade_attempts(why)
                best = (min if r.kind == "max" else max)(a[1] for a in done)
                extra += f" [out of reach: best figure of {len(done)} attempts {best:g} {r.unit}; analysis: {why['analysis']}]"
            lines.append(f"  - {item}: {items[item]}{extra}")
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
    blockers = release_blockers(meas)
    if spec.released() and blockers:
        print(f"check: a release has been cut, so these unmet items fail: {' '.join(blockers)}", file=sys.stderr)
        rc = 1
    return rc


def rows_text(meas):
    """The spec rows in scope, one line each: limit, schematic and extracted figure, status."""
    L = []
    for r, vals, status, note in evaluate(meas):
        lim = f"{r.kind} {r.limit:g} {r.unit}" if r.binding else "printed"
        L.append(f"{r.id}: {lim}; sch {fmt(vals['sch'], r.unit)}, pex {fmt(vals['pex'], r.unit)}: {status}"
                 + (f" ({note})" if note and status != "stretch" else ""))
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    if sys.argv[2:] == ["--rows"]:
        # the rows of a run folder, printed (flow/trial.tcl): no verdict on the ledger
        with open(os.path.join(sys.argv[1], "measurements.json")) as f:
            print(rows_text(json.load(f)), end="")
        sys.exit(0)
    sys.exit(main(sys.argv[1]))
