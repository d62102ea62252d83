"""Figures from the RESULT lines of the bench runs, and the hand analysis they are held against.

Each function takes parsed RESULT records (dicts) and returns plain numbers; the ngspice decks
print, this file measures, flow/check.py judges against spec/. The hand analysis takes the bench
conditions from spec/conditions.csv, device sizes from the cell netlist (flow/netlist.py) and
resistor values from the kit's model files (flow/kit.py): nothing it uses is read back from the
simulation it is held against, unless a function says so.
"""
import glob
import json
import math
import os
import sys

import numpy as np

import kit
import netlist
import spec

COND = spec.conditions()
PHI_LO, PHI_HI = 10.0, 170.0      # pd_linearity window of the brief (degrees)
FC = 1.0 / COND["pd_period"]      # carrier of the modulator bench (the PD drive frequency)
FM = COND["mod_fm"]               # modulating tone
VM = COND["mod_vm"]               # its amplitude, V peak differential
A1 = COND["pd_v1_hi"] - COND["pd_v1_lo"]      # carrier amplitude, V peak differential
CELL = "gilbert_pd"
SCH = os.path.join(spec.ROOT, "cells", CELL, CELL + ".spice")


def parse(path):
    """RESULT k=v k=v ... lines of a run's results.txt -> list of dicts (numbers where they parse)."""
    recs = []
    with open(path) as f:
        for line in f:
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
    if not recs:
        raise ValueError(f"{path}: no RESULT lines")
    return recs


def states(recs):
    """Tail current and load drops of the two static switch states (op), per tag."""
    a = next(r for r in recs if r.get("state") == "A")
    b = next(r for r in recs if r.get("state") == "B")
    return {"i_tail": a["i_tail"], "i_bias": a["i_bias"], "supply": a["i_tail"] + a["i_bias"],
            "r_a": a["r_a"], "r_b": b["r_b"],
            "drop_a": a["r_a"] * a["i_tail"], "drop_b": b["r_b"] * b["i_tail"]}


def ideal_line(phi_deg, i_tail, r_load):
    """Switched transfer of ref 000 eq. (9-39): V_av = I*R*(2*phi/pi - 1)."""
    return i_tail * r_load * (2.0 * np.radians(phi_deg) / math.pi - 1.0)


def sweep(recs):
    """pd_linearity: worst |V_av - ideal| over 10..170 deg in % of full scale I*R, where I and R
    are this run's own tail current and mean load resistance from the operating point."""
    st = states(recs)
    pts = sorted((r["phase"], r["vav"]) for r in recs if "phase" in r)
    phi = np.array([p for p, _ in pts])
    vav = np.array([v for _, v in pts])
    r_load = 0.5 * (st["r_a"] + st["r_b"])
    fs = st["i_tail"] * r_load
    ideal = ideal_line(phi, st["i_tail"], r_load)
    win = (phi >= PHI_LO - 1e-9) & (phi <= PHI_HI + 1e-9)
    dev = (vav - ideal)[win] / fs * 100.0
    k = int(np.argmax(np.abs(dev)))
    slope = np.polyfit(phi[win], vav[win], 1)[0]          # V/deg, fitted to the simulation
    return {**st, "r_load": r_load, "full_scale": fs,
            "pd_linearity": float(abs(dev[k])), "worst_phase": float(phi[win][k]),
            "sim_full_scale": float((vav[-1] - vav[0]) / 2.0) if phi[0] == 0 and phi[-1] == 180 else None,
            "sim_slope": float(slope),
            "phases": phi.tolist(), "vav": vav.tolist(), "ideal": ideal.tolist()}


def zero_crossing(phases, vav):
    """Phase where the average output crosses zero, from a straight-line fit near quadrature."""
    a, b = np.polyfit(np.asarray(phases), np.asarray(vav), 1)
    return -b / a


def hand_offset(drop_a, drop_b):
    """Static offset from the load drops alone: V_av(phi) = -drop_a*(1-p) + drop_b*p, p = phi/180,
    crosses zero at p = drop_a/(drop_a+drop_b); a hard-switched cell has no other static term."""
    return 180.0 * (drop_a / (drop_a + drop_b) - 0.5)


def hand_edge_offset(recs, i_tail, period=COND["pd_period"], a2=None):
    """Hand estimate of the dynamic offset term (degrees) from the lower pair's switching edges, from
    the capacitances at X1 of the operating point (benches/pd_xcaps_sch.ctl); None if not printed.
    At each V2 edge the rising gate couples C_gd*a2 into its X node, which the device then drains
    to the tail instead of drawing it through the quad, and the falling gate pulls C_gd*a2 out of
    the other X node, which the quad refills from the other output; the newly-on X node falls by
    dV_X = V(X,off) - V(X,on) and the newly-off one climbs back by as much. Near quadrature every
    one of these charges goes to the output that lowers V_av when phi rises, so per edge
    Q = 2*(C_gd*a2 + C_X*dV_X), and the two edges of a period shift V_av by 2*R*Q/T against a slope
    of 2*I*R/180 per degree: offset = -180*Q/(I*T)."""
    cap = {r["cap"]: r["value"] for r in recs if "cap" in r}
    vx = next((r for r in recs if "vx_on" in r), None)
    if not cap or vx is None:
        return None
    a2 = COND["pd_v2_hi"] - COND["pd_v2_lo"] if a2 is None else a2
    c_gd = cap["xml1.cgdol"]
    c_x = (cap["xml1.cjd"] + cap["xml1.cgdol"] + abs(cap["xml1.cdd"])
           + sum(cap[f"{d}.{k}"] for d in ("xmq3", "xmq4") for k in ("cjs", "cgsol", "css")))
    dvx = vx["vx_off"] - vx["vx_on"]
    q = 2.0 * (c_gd * a2 + c_x * dvx)
    return {"c_gd": c_gd, "c_x": c_x, "dv_x": dvx, "q_edge": q, "offset": -180.0 * q / (i_tail * period)}


def offsets(recs):
    """pd_offset per sample: zero crossing minus 90 deg, with the static hand prediction beside it
    (and the edge-term estimate where the run printed the capacitances it needs)."""
    out = {}
    i_hand = hand_full_scale("res_typ")["i_tail"]
    for seed in sorted({r["seed"] for r in recs}):
        rs = [r for r in recs if r["seed"] == seed]
        st = states(rs)
        pts = sorted((r["phase"], r["vav"]) for r in rs if "phase" in r)
        off = zero_crossing([p for p, _ in pts], [v for _, v in pts]) - 90.0
        out[int(seed)] = {"offset": float(off), "hand": hand_offset(st["drop_a"], st["drop_b"]),
                          "hand_edge": hand_edge_offset(rs, i_hand), **st}
    return out


def square_harmonic(n):
    """Ref 000 eq. (9-34): the n-th Fourier coefficient of a +-1 square wave, A_n = sin(n*pi/2)/(n*pi/4)."""
    return math.sin(n * math.pi / 2.0) / (n * math.pi / 4.0)


def dc_curve(recs, port, c):
    """One quasi-static DC transfer: V(OUTP)-V(OUTN) against the swept port's difference, with the
    other port held at state c (-1 or +1). Returns (x, vod) sorted by x."""
    pts = sorted((r["x"], r["vod"]) for r in recs if r.get("port") == port and r.get("c") == c)
    if not pts:
        raise ValueError(f"DC transfer of port {port} lacks the held state {c}")
    return np.array([p for p, _ in pts]), np.array([v for _, v in pts])


def carrier_wave(theta, carrier, a1=A1):
    """The drawn carrier V1D over a period: a1*sign(sin) (square) or a1*sin (sine). a1 comes from
    spec/conditions.csv, not from the bench."""
    return a1 * (np.sign(np.sin(theta)) if carrier == "square" else np.sin(theta))


def hand_modulator(recs, carrier, vos, vm=VM, a1=A1, nc=1024, nm=256):
    """Hand analysis of the balanced modulator from the sample's quasi-static DC transfers, with
    V2d = vos + vm*sin and the carrier of spec/conditions.csv; the lines are the 2-D Fourier
    coefficients of the output over one carrier and one modulating period.
    Square carrier: V1d only takes the two held values, so the output is the V2 sweep at V1 held
    -a1 or +a1 (pd_modulator_dc.ctl), switched by the carrier: no model is needed.
    Sine carrier: V1d passes through the quad's transition, so the Gilbert cell's structure is
    used: the lower pair sends a fraction p(V2d) of the tail to X1 and the rest to X2, and each quad
    pair steers its current by its own transfer of V1d, so vod(V2d, V1d) = A(V1d) + p(V2d)*B(V1d),
    A = vod(V1d | V2 held at -a2), B = vod(V1d | V2 held at +a2) - A (the V1 sweeps), and p from
    the V2 sweep with V1 held at +a1. The two quad pairs need not match: a threshold offset of
    either shows in A and B."""
    thc = np.linspace(0.0, 2 * math.pi, nc, endpoint=False)
    thm = np.linspace(0.0, 2 * math.pi, nm, endpoint=False)
    vd = vos + vm * np.sin(thm)
    x2, vp = dc_curve(recs, "v2", 1.0)
    if carrier == "square":
        x2m, vmn = dc_curve(recs, "v2", -1.0)
        u = (1.0 + np.sign(np.sin(thc))) / 2.0            # 1 where V1d = +a1, 0 where -a1
        lo, hi = np.interp(vd, x2m, vmn), np.interp(vd, x2, vp)
        out = lo[None, :] + u[:, None] * (hi - lo)[None, :]
    else:
        x1m, am = dc_curve(recs, "v1", -1.0)
        x1p, bp = dc_curve(recs, "v1", 1.0)
        A = lambda v: np.interp(v, x1m, am)
        B = lambda v: np.interp(v, x1p, bp) - A(v)
        pm = (np.interp(vd, x2, vp) - A(a1)) / B(a1)
        v1 = carrier_wave(thc, carrier, a1)
        out = A(v1)[:, None] + B(v1)[:, None] * pm[None, :]
    C = np.fft.fft2(out) / (nc * nm)
    line = lambda k, l: 2.0 * abs(C[k % nc, l % nm])
    carrier_line = line(1, 0)
    sb1, sb3 = min(line(1, 1), line(1, -1)), min(line(3, 1), line(3, -1))
    return {"carrier": carrier_line, "sideband1": sb1, "sideband3": sb3, "third_to_first": sb3 / sb1,
            "feedthrough_db": 20 * math.log10(sb1 / carrier_line) if carrier_line > 0 else math.inf,
            "gain_at_zero": float(np.interp(0.0, x2, np.gradient(vp, x2)))}


def spectrum(recs, carrier):
    """Modulator lines per sample: amplitudes by frequency, carrier feedthrough in dB below the
    weaker first sideband, the third-to-first sideband ratio, and beside them the hand analysis of
    the same sample from its DC transfers."""
    out = {}
    for seed in sorted({r["seed"] for r in recs}):
        rs = [r for r in recs if r["seed"] == seed]
        amp = {round(r["f"]): r["amp"] for r in rs if "f" in r}
        vos = next(r["vos"] for r in rs if "vos" in r)
        sb1 = min(amp[round(FC - FM)], amp[round(FC + FM)])
        sb3 = min(amp[round(3 * FC - FM)], amp[round(3 * FC + FM)])
        out[int(seed)] = {"amp": {str(k): v for k, v in amp.items()}, "sideband1": sb1,
                          "sideband3": sb3, "carrier": amp[round(FC)],
                          "feedthrough_db": float(20 * math.log10(sb1 / max(amp[round(FC)], 1e-30))),
                          "third_to_first": sb3 / sb1, "vos": vos,
                          "hand": hand_modulator(rs, carrier, vos)}
    return out


# ---- hand analysis of the full scale: bias, mirror ratio and loads, none of them simulated ----

def mirror_ratio(insts):
    """Tail mirror ratio from the netlist: the (W*m/L) of the device that drives TAIL from the
    IBIAS diode, over that of the diode (drain and gate on IBIAS)."""
    def wl(i):
        p = i["params"]
        return p["w"] * p.get("m", 1.0) / p["l"]
    diode = [i for i in insts if i["model"].endswith("nmos") and i["nodes"][0] == i["nodes"][1] == "IBIAS"]
    out = [i for i in insts if i["model"].endswith("nmos") and i["nodes"][1] == "IBIAS" and i["nodes"][0] == "TAIL"]
    if len(diode) != 1 or len(out) != 1:
        raise ValueError("tail mirror not found (one IBIAS diode, one IBIAS->TAIL device)")
    return wl(out[0]) / wl(diode[0])


def load_resistance(insts, node, section, top="VDD"):
    """Hand resistance of the rppd chain from node up to VDD: each strip's kit value at the res
    section (flow/kit.py) from its netlist w and l, summed along the series chain."""
    res = [i for i in insts if i["model"] == "rppd"]
    total, here, seen = 0.0, node, set()
    while here != top:
        step = [i for i in res if here in i["nodes"][:2] and i["name"] not in seen]
        if len(step) != 1:
            raise ValueError(f"rppd chain from {node} is not a single series path at {here}")
        i = step[0]
        seen.add(i["name"])
        p = i["params"]
        total += kit.rppd_resistance(p["w"], p["l"], section) / p.get("m", 1.0)
        a, b = i["nodes"][:2]
        here = b if here == a else a
    return total


def hand_full_scale(res_section, path=SCH):
    """Full scale I*R of the switched transfer (ref 000 eq. 9-39) by hand: the bench's IBIAS
    (spec/conditions.csv) times the netlist's mirror ratio, times the mean of the two loads from
    the kit's rppd values. res_section: the corner's cornerRES.lib section."""
    insts = netlist.instances(path, CELL)
    i_tail = COND["pd_ibias"] * mirror_ratio(insts)
    r = 0.5 * (load_resistance(insts, "OUTP", res_section) + load_resistance(insts, "OUTN", res_section))
    return {"i_tail": i_tail, "r_load": r, "full_scale": i_tail * r,
            "supply": COND["pd_ibias"] + i_tail}


def load_parts(run_dir, view, bench, corner, tag):
    """All parts (mc1, mc2, ...) of a split Monte Carlo run, merged."""
    recs = []
    for p in sorted(glob.glob(os.path.join(run_dir, view, f"{bench}.{corner}.{tag}*", "results.txt"))):
        recs += parse(p)
    if not recs:
        raise FileNotFoundError(f"{run_dir}/{view}/{bench}.{corner}.{tag}*")
    return recs


def mc_corner(run_dir, view, bench, tag):
    """The one corner whose Monte Carlo parts a view ran for a bench (None if it ran none)."""
    corners = {os.path.basename(d).split(".")[1]
               for d in glob.glob(os.path.join(run_dir, view, f"{bench}.*.{tag}*"))}
    if len(corners) > 1:
        raise ValueError(f"{view}/{bench}.*.{tag}: Monte Carlo at several corners {sorted(corners)}")
    return corners.pop() if corners else None


def measure_view(run_dir, view):
    """Every figure a view's runs support; absent benches are simply not in the result."""
    out = {"corners": {}}
    for d in sorted(glob.glob(os.path.join(run_dir, view, "pd_phase_sweep.*.nom"))):
        corner = os.path.basename(d).split(".")[1]
        out["corners"].setdefault(corner, {})["sweep"] = sweep(parse(os.path.join(d, "results.txt")))
    for d in sorted(glob.glob(os.path.join(run_dir, view, "pd_offset_mc.*.nom"))):
        corner = os.path.basename(d).split(".")[1]
        out["corners"].setdefault(corner, {})["offset_nominal"] = offsets(parse(os.path.join(d, "results.txt")))[0]
    corner = mc_corner(run_dir, view, "pd_offset_mc", "mc")
    if corner:
        o = offsets(load_parts(run_dir, view, "pd_offset_mc", corner, "mc"))
        v = np.array([s["offset"] for s in o.values()])
        out["offset_mc"] = {"corner": corner, "samples": o, "mean": float(v.mean()),
                            "sigma": float(v.std(ddof=1)) if len(v) > 1 else 0.0,
                            "worst": float(v[np.argmax(np.abs(v))])}
    for carrier in ("square", "sine"):
        for kind in ("mc", "nom", "vos"):
            tag = f"{carrier}.{kind}"
            corner = mc_corner(run_dir, view, "pd_modulator", tag)
            if not corner:
                continue
            sp = spectrum(load_parts(run_dir, view, "pd_modulator", corner, tag), carrier)
            entry = {"corner": corner, "samples": sp}
            if kind == "mc":
                v = np.array([s["feedthrough_db"] for s in sp.values()])
                entry.update(worst=float(v.min()), mean=float(v.mean()))
            out.setdefault("modulator", {}).setdefault(carrier, {})["nominal" if kind == "nom" else kind] = entry
    return out


def load_json(path):
    if not os.path.exists(path):
        return None
    with open(path) as f:
        return json.load(f)


def measure_signoff(root=spec.ROOT, cell=CELL):
    """The sign-off results of the good cell and of every planted fault that is not a netlist
    fault (its DRC or LVS result, or None where the run left none)."""
    run = os.path.join(root, "run")
    out = {"layout": load_json(os.path.join(run, "layout", "layout.json")),
           "drc": load_json(os.path.join(run, "drc", cell, "drc.json")),
           "lvs": load_json(os.path.join(run, "lvs", cell, "lvs.json")),
           "pex": load_json(os.path.join(run, "pex", "pex.json")), "faults": {}}
    for f in spec.faults():
        if f["kind"] in ("layout", "schematic") and f["block"] == cell:
            out["faults"][f["name"]] = load_json(os.path.join(run, "faults", f["name"], f["catch"],
                                                              f["catch"] + ".json"))
    return out


if __name__ == "__main__":
    # python3 flow/measure.py RUN_DIR VIEW... -> RUN_DIR/measurements.json
    run_dir, views = sys.argv[1], sys.argv[2:]
    res = {v: measure_view(run_dir, v) for v in views}
    res["signoff"] = measure_signoff()
    with open(os.path.join(run_dir, "measurements.json"), "w") as f:
        json.dump(res, f, indent=1)
    print(f"measure: {', '.join(views)}, signoff -> {run_dir}/measurements.json")
