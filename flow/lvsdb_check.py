"""Judge a KLayout LVS run from its .lvsdb cross-reference only.

Usage: lvsdb_check.py <run.lvsdb> <topcell>
Prints one JSON object: match, devices_layout, devices_schematic, detail, pin_names, circuits.
match is true only if the cross-reference exists, every circuit pair has status Match, every
net, device, pin and subcircuit pair is matched with a partner on both sides (Match; a net or
subcircuit pair also MatchWithWarning, an ambiguity the compare resolved), no device pair is
MatchWithWarning (what the compare gives a device paired by topology whose sizes differ: W or L
one 5 nm step off), and every matched pin pair joins two pins of one name (pin_rule). Device counts
are those of the compared (simplified: parallel fingers and series strips combined) netlists,
flattened below the top cell. Exit 0 when the database was read, 2 if not.

Why the names: the compare pairs pins by the topology of their nets, not by their names, and
calls a pair Match whatever its two names are. Two pins whose nets are alike (two trim bits
relabelled on each other's routes, a lower pair's inputs exchanged on an instance line) come out
as Match pairs of two different names, every status Match. The deck's own flag_missing_ports
reports such a pair for the top circuit only, in the deck's log (and as error entries of the
.lvsdb that klayout.db's Python API does not expose); the verdict here reads neither and holds
the names of every circuit pair.
"""
import json
import sys

STATUS_NAMES = ("Match", "MatchWithWarning", "Mismatch", "NoMatch", "Skipped", "None")


def status_name(st, X):
    for name in STATUS_NAMES:
        if st == getattr(X, name, getattr(X, name + "_", object())):
            return name
    return str(st)


def flat_devices(circuit):
    """Devices of a circuit including those of its subcircuit instances."""
    if circuit is None:
        return 0
    n = sum(1 for _ in circuit.each_device())
    for sc in circuit.each_subcircuit():
        n += flat_devices(sc.circuit_ref())
    return n


def objname(o):
    if o is None:
        return None
    for attr in ("expanded_name", "name"):
        f = getattr(o, attr, None)
        if f is None:
            continue
        v = f() if callable(f) else f
        if v:
            return v
    return str(o)


def pin_name(p):
    """The name a pin carries (its label on the layout side, its port name on the schematic side);
    empty when it has none (an unlabelled layout pin: expanded_name would invent '$3')."""
    v = p.name() if callable(getattr(p, "name", None)) else getattr(p, "name", "")
    return (v or "").strip()


def pin_rule(layout_name, schematic_name, top):
    """The pin-name rule of one matched pin pair: None when it holds, else why not. The two names
    must be equal without case (the SPICE reader upper-cases the schematic's names). A pin of the
    top circuit must carry a name on both sides (its label is the tile's pin); a pin of a
    subcircuit pair is held only where both sides carry one (a cell's layout pin may be an
    unlabelled net the extractor made a pin of)."""
    a, b = (layout_name or "").strip(), (schematic_name or "").strip()
    if not a or not b:
        if top:
            return f"unnamed on the {'layout' if not a else 'schematic'} side"
        return None
    if a.lower() != b.lower():
        return "names differ"
    return None


def param_diff(a, b):
    """'W 8 / 8.005' for the primary parameters (those the compare may weigh) that differ between
    two paired devices; empty if none differs or the objects carry none."""
    try:
        defs = [d.name for d in a.device_class().parameter_definitions() if d.is_primary]
        return ", ".join(f"{n} {a.parameter(n):.6g} / {b.parameter(n):.6g}" for n in defs
                         if a.parameter(n) != b.parameter(n))
    except AttributeError:
        return ""


def circuit(netlist, name):
    """Top circuit by name; the SPICE reader upper-cases names, so compare without case."""
    for c in netlist.each_circuit():
        if c.name.lower() == name.lower():
            return c
    return None


def is_top(entry, top):
    return top.lower() in (str(entry["layout"]).lower(), str(entry["schematic"]).lower())


def judge(xref, X, top):
    """(match, problems, circuits, pin_names) of a cross-reference; X holds the status values
    (klayout.db.NetlistCrossReference). Reads only the cross-reference."""
    ok_status = {X.Match, X.MatchWithWarning}
    match = True
    problems, circuits = [], []
    names = {"compared": 0, "differ": []}
    npairs = 0
    for cp in xref.each_circuit_pair():
        npairs += 1
        a, b = cp.first(), cp.second()
        st = cp.status()
        entry = {"layout": objname(a), "schematic": objname(b), "status": status_name(st, X)}
        top_pair = is_top(entry, top)
        if st != X.Match:
            match = False
            problems.append(f"circuit {entry['layout']}/{entry['schematic']}: {entry['status']}")
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            good = bad = warn = renamed = 0
            for p in it(cp):
                ok = p.status() in ok_status and p.first() is not None and p.second() is not None
                why = None
                if ok and kind == "device" and p.status() == X.MatchWithWarning:
                    ok = False
                    diff = param_diff(p.first(), p.second())
                    why = "parameters differ" + (f" ({diff})" if diff else "")
                if ok and kind == "pin":
                    la, sb = pin_name(p.first()), pin_name(p.second())
                    names["compared"] += bool(la and sb)
                    why = pin_rule(la, sb, top_pair)
                    if why:
                        ok = False
                        renamed += 1
                        names["differ"].append(f"{entry['layout']}: {la or '?'} <-> {sb or '?'}")
                if ok:
                    good += 1
                    warn += p.status() == X.MatchWithWarning
                else:
                    bad += 1
                    match = False
                    if len(problems) < 40:
                        lone = p.first() is None or p.second() is None
                        state = (f"{status_name(p.status(), X)} but {why}" if why
                                 else status_name(p.status(), X) + (" without a partner" if lone else ""))
                        where = f" of {entry['layout']}" if kind in ("pin", "device") else ""
                        problems.append(f"{kind} {objname(p.first())} <-> {objname(p.second())}{where}: {state}")
            entry[kind + "s"] = {"matched": good, "unmatched": bad, "warnings": warn}
            if kind == "pin":
                entry["pins"]["names_differ"] = renamed    # counted in unmatched too
        circuits.append(entry)
    if npairs == 0:
        match = False
        problems.append("no circuit pairs in the cross-reference")
    return match, problems, circuits, names


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    import klayout.db as db
    X = db.NetlistCrossReference
    path, top = argv[1], argv[2]
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(path)
    except Exception as exc:
        print(json.dumps({"match": False, "error": f"cannot read {path}: {exc}"}))
        return 2
    xref = lvs.xref()
    lay, ref = lvs.netlist(), lvs.reference
    if xref is None or lay is None or ref is None:
        print(json.dumps({"match": False, "error": "lvsdb holds no cross-reference or netlists"}))
        return 2

    match, problems, circuits, names = judge(xref, X, top)
    ltop = circuit(lay, top)
    rtop = circuit(ref, top)
    if ltop is None or rtop is None:
        match = False
        problems.append(f"top circuit {top} missing (layout: {ltop is not None}, schematic: {rtop is not None})")
    top_entry = next((c for c in circuits if is_top(c, top)), None)
    if top_entry is None:
        match = False
        problems.append(f"top circuit {top} not in the cross-reference")

    if match:
        t = top_entry
        detail = (f"{top}: Match; nets {t['nets']['matched']}, devices {t['devices']['matched']}, "
                  f"pins {t['pins']['matched']} matched; {names['compared']} pin pairs in {len(circuits)} "
                  f"circuit{'s' if len(circuits) != 1 else ''}, each of one name"
                  + (f" ({t['nets']['warnings']} net warnings)" if t["nets"]["warnings"] else ""))
    else:
        detail = "; ".join(problems)
    print(json.dumps({"match": match, "devices_layout": flat_devices(ltop),
                      "devices_schematic": flat_devices(rtop), "detail": detail,
                      "pin_names": names, "circuits": circuits}))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
