"""Plant a netlist fault of tests/cases/faults/faults.csv into a copy of a cell netlist.
   python3 flow/mutate.py <fault> <in.spice> <out.spice>
A fault changes the lines whose first word matches its `instances` pattern (an instance name such
as ^XMQ3$, or ^\\.subckt$ for a cell's own port line), inside `.subckt <cell> ... .ends` when the
row names a cell (the inlined core holds every cell: XMS1 is a device of the reference and of the
VCO), anywhere when it does not. It must hit at least one:
  param p, factor x       scale parameter p by x (w, l)
  param p, factor +d/-d   add d to parameter p, a SPICE number with its sign (w, +5n: one 5 nm
                          grid step of the drawn width, the smallest change the kit's LVS resolves)
  param remove            take the instance out (a device left out of the cell)
  param node, factor A:B  connect the instance's terminal on net A to net B instead (a pin stuck)
  param swap, factor A:B  exchange nets A and B on the line: two nets of an instance line (the core
                          wiring the PD's V2P pin to its V2N net and back), or two ports of a
                          .subckt line (a cell whose port order no longer says what its
                          instances mean); both must be on the line"""
import csv
import decimal
import os
import re
import sys

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tests", "cases", "faults",
                     "faults.csv")
# SPICE scale suffixes as exact decimals (a delta of 5 nm on 8 um must write 8.005u, not 8.00500001u)
SUFFIX = {"": 0, "t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
NUMBER = r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?"


def fault(name):
    with open(CASES, newline="") as f:
        for row in csv.DictReader(f):
            if row["name"] == name:
                return row
    raise KeyError(f"no netlist fault '{name}' in {CASES}")


def si(text):
    """A SPICE number as an exact decimal in SI units: '8u' -> 0.000008, '+5n' -> 5E-9."""
    m = re.fullmatch(NUMBER, text.strip(), re.I)
    if not m:
        raise ValueError(f"not a SPICE number: {text}")
    return decimal.Decimal(m.group(1)).scaleb(SUFFIX[(m.group(2) or "").lower()])


def is_delta(factor):
    """A factor written with its sign (+5n, -0.005u) adds; a bare number (0.5) scales."""
    return factor.strip()[:1] in "+-" and bool(factor.strip()[1:])


def changed(value, suffix, factor):
    """The new text of a parameter value written as value+suffix, in the same suffix."""
    exp = SUFFIX[suffix.lower()]
    if is_delta(factor):
        new = (si(value + suffix) + si(factor)).scaleb(-exp)
    else:
        new = decimal.Decimal(value) * decimal.Decimal(factor)
    if new <= 0:
        raise ValueError(f"{value}{suffix} changed by {factor} is not positive")
    out = format(new.normalize(), "f")
    return out + suffix


def nodes(tok):
    """Indices of the net words of a line: a .subckt line's ports (after its name), an instance
    line's nets (before its model or cell name); parameters (k=v) are neither."""
    if tok[0].lower() == ".subckt":
        return [i for i, t in enumerate(tok[2:], 2) if "=" not in t]
    return [i for i, t in enumerate(tok[1:], 1) if "=" not in t][:-1]


def mutate(text, name):
    fl = fault(name)
    pat, par, fac = re.compile(fl["instances"], re.I), fl["param"], fl.get("factor", "")
    cell = (fl.get("cell") or "").strip().lower()
    hits, out, inside = 0, [], not cell
    for line in text.splitlines():
        tok = line.split()
        head = tok[0].lower() if tok else ""
        if cell and head == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == cell
        mine = inside and bool(tok) and bool(pat.match(tok[0]))
        if cell and head == ".ends":
            inside = False
        if not mine:
            out.append(line)
            continue
        if par == "remove":
            out.append("* removed by the fault: " + line)
            hits += 1
        elif par in ("node", "swap"):
            a, b = fac.split(":")
            idx = nodes(tok)
            on = {n: [i for i in idx if tok[i].lower() == n.lower()] for n in (a, b)}
            if par == "swap":
                if not (on[a] and on[b]):
                    raise ValueError(f"fault {name}: {tok[0]} does not hold both {a} and {b}: {line}")
                for i in on[a]:
                    tok[i] = b
                for i in on[b]:
                    tok[i] = a
                hits += 1
            else:
                for i in on[a]:
                    tok[i] = b
                hits += len(on[a])
            out.append(" ".join(tok))
        else:
            def repl(m):
                return f"{m.group(1)}={changed(m.group(2), m.group(3) or '', fac)}"
            line, n = re.subn(rf"\b({par})=([0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?(?=\s|$)",
                              repl, line, flags=re.I)
            hits += n
            out.append(line)
    if not hits:
        where = f" in .subckt {fl.get('cell')}" if cell else ""
        raise ValueError(f"fault {name}: no line matches {fl['instances']}{where} with {par}")
    return "\n".join(out) + "\n", hits


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import netlist
    name, src, dst = sys.argv[1:4]
    # the cells a netlist .include's are inlined: the copy lives elsewhere, and a fault of the core
    # may sit in one of its cells (the reference's MPD)
    text, hits = mutate(netlist.inlined(src), name)
    os.makedirs(os.path.dirname(dst) or ".", exist_ok=True)
    with open(dst, "w") as f:
        f.write(f"* planted fault '{name}': {fault(name)['description']} ({hits} changes)\n")
        f.write(text)
    print(f"mutate: {name} -> {dst} ({hits} changes)")
