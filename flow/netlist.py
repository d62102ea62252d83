"""Read a cell's ngspice netlist (X-form: kit devices called as subcircuits) into instances, so the
hand analysis takes device sizes from the netlist itself, never from a typed copy."""
import re

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def value(s):
    """SPICE number -> float: 4u, 4e-6, 1.5meg, 10k."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*", s.strip())
    if not m:
        raise ValueError(f"not a number: {s}")
    return float(m.group(1)) * SUFFIX[(m.group(2) or "").lower()]


def inlined(path, depth=0):
    """The text of a netlist with its .include'd netlists inlined, each path relative to the file
    that names it (as ngspice reads them: cells/core/core.spice holds its cells by .include)."""
    import os
    if depth > 8:
        raise ValueError(f"{path}: .include nested too deep")
    out = []
    with open(path) as f:
        for line in f.read().splitlines():
            m = re.match(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
            out.append(inlined(os.path.join(os.path.dirname(path), m.group(1)), depth + 1) if m else line)
    return "\n".join(out)


def instances(path, subckt):
    """[{name, nodes, model, params}] of the X-lines of .subckt <subckt> in path."""
    with open(path) as f:
        text = f.read()
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    out, inside = [], False
    for line in lines:
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            inside = tok[1].lower() == subckt.lower()
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        params = {k.lower(): value(v) for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
        out.append({"name": tok[0], "nodes": pos[:-1], "model": pos[-1].lower(), "params": params})
    if not out:
        raise ValueError(f"{path}: no instances in .subckt {subckt}")
    return out


def find(insts, name):
    for i in insts:
        if i["name"].lower() == name.lower():
            return i
    raise KeyError(name)


def w_over_l(inst):
    """A MOS instance's total W*m/L from its netlist parameters (mirror ratios by hand)."""
    p = inst["params"]
    return p["w"] * p.get("m", 1.0) / p["l"]


def series_chain(insts, start, end, model="rppd"):
    """The instances of a model that join net start to net end as one series path, in order from
    start: [(instance, node nearer start, node nearer end)]. A branch or a dead end is an error."""
    res = [i for i in insts if i["model"] == model]
    chain, here, seen = [], start, set()
    while here != end:
        step = [i for i in res if here in i["nodes"][:2] and i["name"] not in seen]
        if len(step) != 1:
            raise ValueError(f"the {model} path from {start} to {end} is not one series path at {here}")
        i = step[0]
        seen.add(i["name"])
        a, b = i["nodes"][:2]
        nxt = b if here == a else a
        chain.append((i, here, nxt))
        here = nxt
    return chain

