"""Judge a KLayout LVS run from its .lvsdb cross-reference only.

Usage: lvsdb_check.py <run.lvsdb> <topcell>
Prints one JSON object: match, devices_layout, devices_schematic, detail, circuits.
match is true only if the cross-reference exists, every circuit pair has status
Match, and every net, device, pin and subcircuit pair is matched (Match or
MatchWithWarning) with a partner on both sides. Device counts are those of the
compared (simplified: parallel fingers and series strips combined) netlists,
flattened below the top cell. Exit 0 when the database was read, 2 if not.
"""
import json
import sys

import klayout.db as db

X = db.NetlistCrossReference
OK = {X.Match, X.MatchWithWarning}


def status_name(st):
    for name in ("Match", "MatchWithWarning", "Mismatch", "NoMatch", "Skipped", "None"):
        if st == getattr(X, name, object()):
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


def circuit(netlist, name):
    """Top circuit by name; the SPICE reader upper-cases names, so compare without case."""
    for c in netlist.each_circuit():
        if c.name.lower() == name.lower():
            return c
    return None


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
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

    match = True
    problems = []
    circuits = []
    npairs = 0
    for cp in xref.each_circuit_pair():
        npairs += 1
        a, b = cp.first(), cp.second()
        st = cp.status()
        entry = {"layout": objname(a), "schematic": objname(b), "status": status_name(st)}
        if st != X.Match:
            match = False
            problems.append(f"circuit {entry['layout']}/{entry['schematic']}: {entry['status']}")
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            good = bad = warn = 0
            for p in it(cp):
                ok = p.status() in OK and p.first() is not None and p.second() is not None
                if ok:
                    good += 1
                    warn += p.status() == X.MatchWithWarning
                else:
                    bad += 1
                    match = False
                    if len(problems) < 40:
                        problems.append(f"{kind} {objname(p.first())} <-> {objname(p.second())}: "
                                        f"{status_name(p.status())}")
            entry[kind + "s"] = {"matched": good, "unmatched": bad, "warnings": warn}
        circuits.append(entry)
    if npairs == 0:
        match = False
        problems.append("no circuit pairs in the cross-reference")

    ltop = circuit(lay, top)
    rtop = circuit(ref, top)
    if ltop is None or rtop is None:
        match = False
        problems.append(f"top circuit {top} missing (layout: {ltop is not None}, schematic: {rtop is not None})")
    top_entry = next((c for c in circuits
                      if top.lower() in (str(c["layout"]).lower(), str(c["schematic"]).lower())), None)
    if top_entry is None:
        match = False
        problems.append(f"top circuit {top} not in the cross-reference")

    if match:
        t = top_entry
        detail = (f"{top}: Match; nets {t['nets']['matched']}, devices {t['devices']['matched']}, "
                  f"pins {t['pins']['matched']} matched"
                  + (f" ({t['nets']['warnings']} net warnings)" if t["nets"]["warnings"] else ""))
    else:
        detail = "; ".join(problems)
    print(json.dumps({"match": match, "devices_layout": flat_devices(ltop),
                      "devices_schematic": flat_devices(rtop), "detail": detail,
                      "circuits": circuits}))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
