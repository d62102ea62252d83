"""Plant a netlist fault of tests/cases/faults/faults.csv into a copy of a cell netlist.
   python3 flow/mutate.py <fault> <in.spice> <out.spice>
A fault changes the instances whose name matches; it must hit at least one:
  param p, factor x     scale parameter p by x (w, l)
  param remove          take the instance out (a device left out of the cell)
  param node, factor A:B  connect the instance's terminal on net A to net B instead (a pin stuck)"""
import csv
import os
import re
import sys

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tests", "cases", "faults",
                     "faults.csv")


def fault(name):
    with open(CASES, newline="") as f:
        for row in csv.DictReader(f):
            if row["name"] == name:
                return row
    raise KeyError(f"no netlist fault '{name}' in {CASES}")


def mutate(text, name):
    fl = fault(name)
    pat, par = re.compile(fl["instances"], re.I), fl["param"]
    hits, out = 0, []
    for line in text.splitlines():
        tok = line.split()
        if tok and pat.match(tok[0]) and par == "remove":
            out.append("* removed by the fault: " + line)
            hits += 1
            continue
        if tok and pat.match(tok[0]) and par == "node":
            old, new = fl["factor"].split(":")
            nodes = [i for i, t in enumerate(tok[1:], 1) if "=" not in t][:-1]
            idx = [i for i in nodes if tok[i] == old]
            for i in idx:
                tok[i] = new
            hits += len(idx)
            out.append(" ".join(tok))
            continue
        if tok and pat.match(tok[0]):
            fac = float(fl["factor"])
            def scale(m):
                return f"{m.group(1)}={float(m.group(2)) * fac:g}{m.group(3)}"
            line, n = re.subn(rf"\b({par})=([0-9.eE+-]+)([munpf]?)\b", scale, line)
            hits += n
        out.append(line)
    if not hits:
        raise ValueError(f"fault {name}: no instance matches {fl['instances']} with {par}")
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
