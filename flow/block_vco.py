"""vco: the source-coupled multivibrator's own measurement functions, trim procedure and hand analysis.

The benches print one RESULT line per frequency point (vco_point.ctl): the 3rd and 11th rising and
the 3rd falling zero crossing of V(OUTP)-V(OUTN), the mean VDD current over those 8 periods and
the OUTP extremes. This file turns them into f, duty cycle and supply current; picks the trim
code per corner (the trim procedure); builds the arguments of the runs that need another run's
results (flow/bench_args.py); and computes the hand law f = I1/(4*C*dV) of ref
000_683f865c993cb302.txt eq. (9-43) with I1 from the control current and the netlist's mirror
ratios, C from the netlist's w and l and the kit's cmim densities, and dV from the clamp's
weak-inversion law with n and I0 fitted to a single-device DC bench: none of them read back from
the frequency simulation it is held against.
"""
import functools
import glob
import json
import math
import os

import numpy as np

import block_iref
import kit
import netlist
import spec
from measure import load_parts, mc_corners, parse

COND = spec.conditions()
CELL = "vco"
SCH = os.path.join(spec.ROOT, "cells", CELL, CELL + ".spice")
F_LOW = spec.row("vco_f_low").limit * 1e3      # Hz: the rows' range ends (limits in force)
F_HIGH = spec.row("vco_f_high").limit * 1e3
K_BOLTZ_Q = 1.380649e-23 / 1.602176634e-19    # UT = k*T/q, V/K


# ---- f(I) curves and the trim procedure on the real chain (reference -> range -> VCO) ----------

def f_at(curve, i):
    """f at control current i from a measured f(I) curve [(I, f)], log-log linear between its
    points, extended along its end segments outside them."""
    c = sorted(curve)
    li, lf = np.log([p[0] for p in c]), np.log([p[1] for p in c])
    x = math.log(i)
    k = int(np.clip(np.searchsorted(li, x) - 1, 0, len(c) - 2))
    return float(math.exp(lf[k] + (lf[k + 1] - lf[k]) * (x - li[k]) / (li[k + 1] - li[k])))


def i_at(curve, f):
    """The control current that gives f, by the same interpolation (f rises with I)."""
    return f_at([(q, p) for p, q in curve], f)


def chain_codes(recs, seed=0):
    """The reference's range ends at every code, as the chain's first pass measured them
    (both ends into their sinks): {code: (I_lo, I_hi)}."""
    return {int(r["code"]): (r["ilo"], r["ihi"]) for r in recs if r.get("run") == "codes" and int(r["seed"]) == seed}


def chain_points(recs, pass_, seed=0):
    """f at the range's two ends of one pass and seed: {"lo": point, "hi": point, "code": code}."""
    out = {}
    for r in recs:
        if r.get("run") == "tuning" and int(r["pass"]) == pass_ and int(r["seed"]) == seed:
            out["lo" if int(r["end"]) == 1 else "hi"] = point(r)
            out["code"] = int(r["code"])
    return out


def trim(table, f_lo0, f_hi0, code0, f_low=F_LOW, f_high=F_HIGH):
    """The trim procedure, as a tester runs it on the chain: f at both ends of the range measured
    at the untrimmed code code0 (f_lo0, f_hi0), and the reference's range ends at every code
    (table {code: (I_lo, I_hi)}); f is taken to scale with each end's current (f against I is
    straight within a few %, vco_linearity), and the code is the one that maximises the smaller of
    the two log margins ln(f_low/f_lo(code)) and ln(f_hi(code)/f_high). Returns the code, the
    predicted f at its ends and margin, and every code predicted to cover the range."""
    lo0, hi0 = table[code0]
    best, cover = None, []
    for code, (lo, hi) in sorted(table.items()):
        flo, fhi = f_lo0 * lo / lo0, f_hi0 * hi / hi0
        m = min(math.log(f_low / flo), math.log(fhi / f_high))
        if m >= 0:
            cover.append(code)
        key = (m, -abs(code - code0))
        if best is None or key > best[0]:
            best = (key, {"code": code, "f_lo": flo, "f_hi": fhi, "margin": m, "ok": m >= 0})
    return {**best[1], "cover": cover}


def seeds_in_order(recs):
    out = []
    for r in recs:
        s = int(r["seed"])
        if s not in out:
            out.append(s)
    return out


def trim_codes(recs):
    """The code the procedure picks for each seed of a first-pass run, in the run's seed order."""
    out = []
    for s in seeds_in_order(recs):
        p = chain_points(recs, 0, s)
        out.append(trim(chain_codes(recs, s), p["lo"]["f"], p["hi"]["f"], block_iref.code_nom())["code"])
    return out


# ---- arguments of the runs (flow/bench_args.py) -------------------------------------------------

def clamp_instance(insts):
    """The clamp: a diode-connected nmos (gate on its drain) whose source is VSS, not the control
    mirror's input diode on ICTL."""
    cl = [i for i in insts if i["model"].endswith("nmos") and i["nodes"][0] == i["nodes"][1] != "ICTL"
          and i["nodes"][2] == "VSS"]
    if not cl:
        raise ValueError("no clamp (diode-connected nmos to VSS) in the vco netlist")
    return cl[0]


def bench_args(bench, corner, dut, needs):
    """Extra KEY=value arguments of a run: sizes read from the netlist, or the grid and trim code
    from the results of the run it needs."""
    if bench == "vco_clamp_dc":
        p = bias_tree()["clamp"]["params"]
        return [f"VCO_CLAMP_W={p['w']:g}", f"VCO_CLAMP_L={p['l']:g}"]
    if bench == "vco_startup":
        # the sweep grid's ends: below the reference's lowest I_lo and above its highest I_hi
        grid = str(spec.runsize("vco_sweep_currents", os.environ.get("MODE", "ci"))).split()
        return [f"VCO_I_STARTUP={float(grid[0]):.6g},{float(grid[-1]):.6g}"]
    if bench == "vco_linearity":
        curve = sweep_curve(parse(needs))
        a, b = i_at(curve, F_LOW), i_at(curve, F_HIGH)
        n = spec.runsize("vco_lin_points", os.environ.get("MODE", "ci"))
        return ["VCO_POINTS=" + ",".join(f"{x:.6g}" for x in np.linspace(a, b, n))]
    if bench == "vco_tuning":
        args = ["IREF_CODE_LIST=" + ",".join(str(c) for c in block_iref.codes())]
        if needs:
            args.append("VCO_TRIM_CODES=" + ",".join(str(c) for c in trim_codes(parse(needs))))
        return args
    if bench == "vco_jitter":
        return jitter_args(dut, needs, os.environ.get("MODE", "ci"))
    return []


# ---- measurements -------------------------------------------------------------------------------

def point(r):
    """One frequency point: f over 8 periods, duty cycle of V(OUTP) > V(OUTN), the whole VCO's
    current (VDD plus the control current), OUTP's swing."""
    t = (r["tr8"] - r["tr0"]) / 8.0
    return {"i": r["i"], "f": 1.0 / t, "duty": float(((r["tf0"] - r["tr0"]) / t) % 1.0),
            "supply": -r["i_vdd"] + r["i"], "swing": r["vhi"] - r["vlo"], "seed": int(r["seed"])}


def sweep_curve(recs, run="sweep", seed=0):
    return sorted((p["i"], p["f"]) for p in (point(r) for r in recs if r.get("run") == run and r["seed"] == seed))


def linearity(pts):
    """Least-squares straight line of f against I_ctl; the worst deviation from it in % of the
    local f (gated) and in % of the range's top (printed)."""
    i = np.array([p[0] for p in pts])
    f = np.array([p[1] for p in pts])
    b, a = np.polyfit(i, f, 1)
    dev = f - (a + b * i)
    k = int(np.argmax(np.abs(dev / f)))
    return {"linearity": float(abs(dev[k] / f[k]) * 100.0), "at_i": float(i[k]),
            "of_top": float(np.max(np.abs(dev)) / F_HIGH * 100.0), "slope": float(b), "intercept": float(a)}


def clamp_law(recs, temp):
    """n and I0 of the clamp's weak-inversion law V = n*UT*ln(I/I0), fitted to the DC bench."""
    pts = sorted((r["i"], r["v"]) for r in recs if r.get("run") == "clamp")
    li = np.log([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    s, b = np.polyfit(li, v, 1)
    ut = K_BOLTZ_Q * (temp + 273.15)
    return {"n": float(s / ut), "i0": float(math.exp(-b / s)), "ut": ut,
            "fit_residual_mv": float(np.max(np.abs(v - (s * li + b))) * 1e3)}


@functools.lru_cache(maxsize=None)
def bias_tree(path=SCH):
    """The VCO's bias devices found in its netlist by their connections (not by name): the ICTL
    diode, the nmos that feeds the pmos diode, the pmos diode, the pmos sources it mirrors (the
    charging source is the one whose drain is a timing-cap plate), the clamp and its pull-down,
    and the timing capacitor. Read once per netlist."""
    insts = netlist.instances(path, CELL)
    nmos = [i for i in insts if i["model"].endswith("nmos")]
    pmos = [i for i in insts if i["model"].endswith("pmos")]
    cap = next(i for i in insts if i["model"] == "cap_cmim")
    diode = next(i for i in nmos if i["nodes"][0] == i["nodes"][1] == "ICTL")
    pdiode = next(i for i in pmos if i["nodes"][0] == i["nodes"][1])
    mirrored = [i for i in pmos if i["nodes"][1] == pdiode["nodes"][0] and i is not pdiode and i["nodes"][2] == "VDD"]
    clamp = clamp_instance(insts)
    return {"diode": diode, "pdiode": pdiode, "mirrored": mirrored, "cap": cap, "clamp": clamp,
            "feed": next(i for i in nmos if i["nodes"][1] == "ICTL" and i["nodes"][0] == pdiode["nodes"][0]),
            "source": next(i for i in mirrored if i["nodes"][0] in cap["nodes"][:2]),
            "pull": next(i for i in nmos if i["nodes"][1] == "ICTL" and i["nodes"][0] == clamp["nodes"][0])}


def mirror_ratios(path=SCH):
    """From the netlist: I1/I_ctl (charging source) and Ip/I_ctl (pull-down), and the timing cap's w, l."""
    t, wl = bias_tree(path), netlist.w_over_l
    return {"i1": wl(t["feed"]) / wl(t["diode"]) * wl(t["source"]) / wl(t["pdiode"]),
            "ip": wl(t["pull"]) / wl(t["diode"]),
            "cap_w": t["cap"]["params"]["w"], "cap_l": t["cap"]["params"]["l"]}


def hand_supply(i_ctl, path=SCH):
    """The whole VCO's current by hand: I_ctl into the pin, the leg that feeds the pmos diode, and
    every pmos current source the diode mirrors (the charging sources and the followers' sources),
    each at its W/L ratio in the netlist. The switches and pull-downs only pass these on."""
    t, wl = bias_tree(path), netlist.w_over_l
    i_pb = i_ctl * wl(t["feed"]) / wl(t["diode"])
    return i_ctl + i_pb + sum(i_pb * wl(i) / wl(t["pdiode"]) for i in t["mirrored"])


def hand_f(i_ctl, cap_section, law, path=SCH):
    """f = I1/(4*C*dV) for the MOS clamp: I1 = I_ctl * ratio (netlist), C from the kit's cmim
    densities and the netlist's w, l; dV = n*UT*ln(I_clamp/I0) with the on-side clamp current
    I_clamp = 2*I1 - Ip (the on switch carries its own I1 and the other side's through C, the
    pull-down takes Ip) and n, I0 of the clamp's DC bench (law)."""
    m = mirror_ratios(path)
    i1, ip = i_ctl * m["i1"], i_ctl * m["ip"]
    c = kit.cmim_capacitance(m["cap_w"], m["cap_l"], cap_section)
    dv = law["n"] * law["ut"] * math.log((2 * i1 - ip) / law["i0"])
    return {"f": i1 / (4.0 * c * dv), "i1": i1, "c": c, "dv": dv, "i_clamp": 2 * i1 - ip}


def startup(path, t_ramp):
    """Periods from the end of the ramp until every half period of V(OUTP)-V(OUTN) reaches 90 %
    of the settled amplitude (None: no oscillation)."""
    d = np.loadtxt(path)
    t, v = d[:, 0], d[:, 1]
    up = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    if len(up) < 8:
        return None
    tc = t[up]
    period = float(np.mean(np.diff(tc[-5:])))
    settled = float(np.max(np.abs(v[t > tc[-5]])))
    # half-period extremes between zero crossings
    zc = np.where(np.sign(v[:-1]) != np.sign(v[1:]))[0]
    ext = [(t[b], float(np.max(np.abs(v[a:b + 1])))) for a, b in zip(zc[:-1], zc[1:])]
    bad = [te for te, e in ext if e < 0.9 * settled]     # end of each half period short of full swing
    t_full = max(bad) if bad else t_ramp
    return {"periods": max(0.0, (t_full - t_ramp) / period), "period": period, "amplitude": settled,
            "t_full": float(t_full)}


def wave_terms(path, i1, c_hand):
    """Size the terms between the textbook law and the simulation from the schematic's internal
    waveforms at one point: the clamp swing at D, the follower swing at the switch gates, the
    switching threshold offset, the ramp's effective capacitance, the plate swing per half period."""
    d = np.loadtxt(path)
    t, s1, s2, d1, g2, g1 = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 9], d[:, 11]
    keep = t > t[-1] * 0.4
    t, s1, s2, d1, g1, g2 = t[keep], s1[keep], s2[keep], d1[keep], g1[keep], g2[keep]
    dv_d = float(np.max(d1) - np.min(d1))
    dv_g = float(np.max(g1) - np.min(g1))
    # switching instants: OUTP-OUTN crossings; just before one, the rising plate is the off side
    z = np.where(np.sign(g2[:-1] - g1[:-1]) != np.sign(g2[1:] - g1[1:]))[0]
    vsg_on, vsg_sw, slopes, vc_jump = [], [], [], []
    vc = s1 - s2
    for a, b in zip(z[:-1], z[1:]):
        seg = slice(a + (b - a) // 5, b - (b - a) // 5)
        # during the ramp one plate holds (on side), the other rises at I1/C_eff
        r1, r2 = np.ptp(s1[seg]), np.ptp(s2[seg])
        on, off, g_on, g_off = (s1, s2, g1, g2) if r1 < r2 else (s2, s1, g2, g1)
        vsg_on.append(float(np.median(on[seg] - g_on[seg])))
        vsg_sw.append(float(np.max(off[a:b]) - np.median(g_off[seg])))
        slopes.append(float(np.polyfit(t[seg], off[seg], 1)[0]))
    half = float(np.median(np.diff(t[z])))
    vc_pp = float(np.max(vc) - np.min(vc))
    slope = float(np.median(slopes))
    return {"dv_d": dv_d, "dv_g": dv_g, "vsg_on": float(np.median(vsg_on)), "vsg_switch": float(np.median(vsg_sw)),
            "delta": float(np.median(vsg_on) - np.median(vsg_sw)), "c_eff": i1 / slope, "c_hand": c_hand,
            "vc_pp": vc_pp, "ramp": slope * half, "half_period": half}


def tuning_untrimmed(recs, seed):
    """The chain's first pass for one seed: the range ends per code, f at both ends at the
    untrimmed code, and the code the trim procedure picks from them (with its prediction)."""
    p, table = chain_points(recs, 0, seed), chain_codes(recs, seed)
    t = trim(table, p["lo"]["f"], p["hi"]["f"], block_iref.code_nom())
    return {"code0": p["code"], "f_lo": p["lo"]["f"], "f_hi": p["hi"]["f"], "i_lo": p["lo"]["i"], "i_hi": p["hi"]["i"],
            "codes": {str(k): {"i_lo": v[0], "i_hi": v[1]} for k, v in sorted(table.items())}, "trim": t}


def tuning_trim(recs, seed):
    """The chain's second pass for one seed: f at both ends with the picked code (vco_f_low, vco_f_high)."""
    p = chain_points(recs, 1, seed)
    return {"code": p["code"], "i_lo": p["lo"]["i"], "i_hi": p["hi"]["i"], "f_lo": p["lo"]["f"], "f_hi": p["hi"]["f"],
            "supply_hi": p["hi"]["supply"]}


# ---- Pelgrom: the chain's Monte Carlo sigma of f by hand, from the kit's mismatch parameters -----
# f = I1/(4*C*dV) at the range's low end: I1 = I_lo (the reference's ILO: block_iref.pelgrom) through
# the control mirror MN0 -> MN1 -> MP0 -> MI1/MI2; dV the clamps'. Every sigma(VT) from the kit's
# cards and the netlist's W*L (kit.mos_sigma_vt), sigma(C) from the cmim card (kit.cmim_sigma_c),
# gm/Id from the nominal chain run's op (benches/vco_chain_op_sch.ctl), dV from the clamp's law.
# Left out: the switches' and followers' thresholds (each enters one switching level with + and
# the other with -, the period takes their sum: they move the duty cycle, not f, to first order),
# the pull-downs (0.1 % of f per % of Ip) and every beta draw (factuo).

def vco_key(inst):
    return inst["name"][1:].lower()


def clamps(path=SCH):
    """Both clamps: diode-connected nmos (gate on drain, not ICTL) with the source on VSS."""
    return [i for i in netlist.instances(path, CELL) if i["model"].endswith("nmos")
            and i["nodes"][0] == i["nodes"][1] != "ICTL" and i["nodes"][2] == "VSS"]


def pelgrom_f_terms(op, law, cap_section, i_ctl, path=SCH):
    """d(ln f) per volt of each VCO device's threshold draw at one range end, and kf = d(ln f)/d(ln I_ctl).
    I1 = I_ctl*(MN1/MN0)*(MI/MP0): the feed MN1 against the diode MN0 (g = MN1's gm/Id), the
    charging sources against MP0 (each source carries one half period: half weight each); f moves
    with I1 as kf = 1 - n*UT/dV (dV = n*UT*ln(I_clamp/I0) grows with I). The period traverses the
    capacitor's swing Vc1 + Vc2, each clamp's level moving with its own threshold: -1/(2*dV) each."""
    t = bias_tree(path)
    h = hand_f(i_ctl, cap_section, law, path)
    kf = 1.0 - law["n"] * law["ut"] / h["dv"]

    def g(i):
        return op[f"gm_{vco_key(i)}"] / abs(op[f"id_{vco_key(i)}"])

    src = [i for i in t["mirrored"] if i["nodes"][0] in t["cap"]["nodes"][:2]]
    coef = {vco_key(t["diode"]): kf * g(t["feed"]), vco_key(t["feed"]): -kf * g(t["feed"]),
            vco_key(t["pdiode"]): kf * float(np.mean([g(i) for i in src]))}
    for i in src:
        coef[vco_key(i)] = -kf * g(i) / len(src)
    for c in clamps(path):
        coef[vco_key(c)] = -1.0 / (2.0 * h["dv"])
    return {"coef": coef, "kf": kf, "dv": h["dv"]}


def pelgrom_f(op, law, cap_section, i_ctl, ilo_sigma_pct, path=SCH):
    """sigma [%] of f at the low end by hand: the reference's ILO sigma (times kf) and each VCO
    device's term, with the timing capacitor's own draw."""
    t = pelgrom_f_terms(op, law, cap_section, i_ctl, path)
    insts = {vco_key(i): i for i in netlist.instances(path, CELL)}
    terms = {k: abs(c) * block_iref.sigma_vt(insts[k]) * 100.0 for k, c in t["coef"].items()}
    cap = bias_tree(path)["cap"]["params"]
    terms["cap"] = kit.cmim_sigma_c(cap["w"], cap["l"]) * 100.0
    terms["ilo"] = t["kf"] * ilo_sigma_pct
    return {"sigma_pct": math.sqrt(sum(v * v for v in terms.values())), "terms": terms, "kf": t["kf"], "dv": t["dv"]}


def chain_ops(recs):
    return {(int(r["seed"]), int(r["end"])): r for r in recs if r.get("run") == "chainop"}


def tuning_mc_corner(run_dir, view, corner, law):
    """The chain over one corner's Monte Carlo: each sample's first pass, its trim and the second
    pass; how many samples the trim brought into range, the worst margin at each end, the codes the
    trim used; the sigma of f at the low end at the untrimmed code with its Pelgrom estimate (the
    nominal chain run's op and the reference's codes run at this corner) and, sample by sample, f's
    deviation against the one its measured I_lo and its VCO draws give."""
    first = load_parts(run_dir, view, "vco_tuning", corner, "untrimmedmc")
    second = load_parts(run_dir, view, "vco_tuning", corner, "trimmc")
    samples = {s: {**tuning_untrimmed(first, s), **{"trimmed": tuning_trim(second, s)}} for s in seeds_in_order(second)}
    lo = {s: x["trimmed"]["f_lo"] for s, x in samples.items()}
    hi = {s: x["trimmed"]["f_hi"] for s, x in samples.items()}
    f8 = np.array([x["f_lo"] for x in samples.values()])
    hist = {}
    for x in samples.values():
        hist[str(x["trimmed"]["code"])] = hist.get(str(x["trimmed"]["code"]), 0) + 1
    out = {"n": len(samples), "seeds": sorted(samples), "samples": samples,
           "in_range": sum(1 for s in samples if lo[s] <= F_LOW and hi[s] >= F_HIGH),
           "f_lo_worst": max(lo.values()), "f_hi_worst": min(hi.values()),
           "margin_lo_khz": (F_LOW - max(lo.values())) * 1e-3, "margin_lo_pct": (F_LOW / max(lo.values()) - 1.0) * 100.0,
           "margin_hi_khz": (min(hi.values()) - F_HIGH) * 1e-3, "margin_hi_pct": (min(hi.values()) / F_HIGH - 1.0) * 100.0,
           "codes": dict(sorted(hist.items(), key=lambda x: int(x[0]))),
           "f_lo8_sigma_pct": float(f8.std(ddof=1) / f8.mean() * 100.0) if len(f8) > 1 else 0.0,
           "band": block_iref.sigma_ratio_band(len(samples))}
    npath = os.path.join(run_dir, view, f"vco_tuning.{corner}.untrimmed", "results.txt")
    rpath = os.path.join(run_dir, view, f"iref_codes.{corner}.nom", "results.txt")
    if view == "pex" or law is None or not (os.path.exists(npath) and os.path.exists(rpath)):
        return out
    nrecs, rrecs = parse(npath), parse(rpath)
    nop, c8 = chain_ops(nrecs), block_iref.code_nom()
    rop = block_iref.ops(rrecs)
    rcodes = {int(r["code"]): r for r in rrecs if r.get("run") == "codes"}
    if (0, 1) not in nop or (0, c8) not in rop:
        return out
    n0 = tuning_untrimmed(nrecs, 0)
    ilo = block_iref.pelgrom(rop[(0, c8)], rcodes[c8]["vr"], c8)["ilo"]["sigma_pct"]
    cn = spec.corner(corner)
    pel = pelgrom_f(nop[(0, 1)], law, cn["cap"], n0["i_lo"], ilo)
    out["pelgrom"], out["ratio"] = pel, out["f_lo8_sigma_pct"] / pel["sigma_pct"]
    ops = chain_ops(first)
    coef = pelgrom_f_terms(nop[(0, 1)], law, cn["cap"], n0["i_lo"])["coef"]
    if all((s, 1) in ops for s in samples):
        out["per_sample"] = block_iref.sample_slope(
            [x["f_lo"] / n0["f_lo"] - 1.0 for x in samples.values()],
            [pel["kf"] * (x["i_lo"] / n0["i_lo"] - 1.0) + sum(c * ops[(s, 1)][f"dvt_{k}"] for k, c in coef.items())
             for s, x in samples.items()])
        # the VCO's own part: f less kf times the sample's measured I_lo, against the VCO's terms alone
        own = np.array([math.log(x["f_lo"]) - pel["kf"] * math.log(x["i_lo"]) for x in samples.values()])
        out["vco_only"] = {"sigma_pct": float(own.std(ddof=1) * 100.0),
                           "pelgrom_pct": math.sqrt(sum(v * v for k, v in pel["terms"].items() if k != "ilo")),
                           "i_lo_sigma_pct": float(np.std([x["i_lo"] for x in samples.values()], ddof=1)
                                                   / np.mean([x["i_lo"] for x in samples.values()]) * 100.0)}
        insts = {vco_key(i): i for i in netlist.instances(SCH, CELL)}
        z = [ops[(s, 1)][f"dvt_{k}"] / block_iref.sigma_vt(insts[k]) for s in samples for k in coef]
        out["draws"] = {"z_rms": float(np.sqrt(np.mean(np.square(z)))), "count": len(z),
                        "repeated": len(samples) - len({tuple(round(ops[(s, 1)][f"dvt_{k}"], 12) for k in coef) for s in samples})}
    return out


def well_followers(run_dir, root=spec.ROOT):
    """(area um2, perimeter um) of the follower wells on OUTP/OUTN the extraction gave a junction
    (run/pex/vco/pex.json), or None before the extraction ran."""
    p = os.path.join(root, "run", "pex", CELL, "pex.json")
    if not os.path.exists(p):
        return None
    ws = [w for w in json.load(open(p)).get("wells", []) if w["added"] and w["node"] in ("OUTP", "OUTN")]
    return (sum(w["area_um2"] for w in ws) / len(ws), sum(w["perimeter_um"] for w in ws) / len(ws)) if ws else None


def wells_point(r, follower):
    """f with and without the n-well junctions at one control current, and the hand shift: each
    output's rising edge is its pull-up (I_ctl/2, MI3/MI4) charging the follower well's junction
    C_w (at the output's mean level, flow/wells.py) through the swing dV = vhi - vlo, a delay of
    2*C_w*dV/I_ctl per edge and two output edges per period: df/f = -4*C_w*dV*f/I_ctl. The switch
    wells on the timing plates cancel to first order: the step one plate passes to the other divides
    between the timing capacitor and the well as the ramp current does, so the ramp's length is kept."""
    import wells
    f_w, f_n = 8.0 / (r["tr8"] - r["tr0"]), 8.0 / (r["nr8"] - r["nr0"])
    dv, vmid = r["vhi"] - r["vlo"], (r["vhi"] + r["vlo"]) / 2.0
    cw = wells.hand_cap(*follower, vmid) if follower else None
    hand = -4.0 * cw * dv * f_n / r["i"] * 100.0 if cw else None
    return {"i": r["i"], "f_wells": f_w, "f_nowells": f_n, "shift_pct": (f_w / f_n - 1.0) * 100.0,
            "hand_pct": hand, "c_w": cw, "dv": dv}


def wells_ratio(view, pick):
    """The wells' f shift over its hand estimate (wells_point), the least (pick=min) or the largest
    (pick=max) over the corners and currents of a view; None where vco_wells did not run."""
    r = [p["shift_pct"] / p["hand_pct"] for pts in (view.get("wells") or {}).values() for p in pts
         if p.get("hand_pct")]
    return pick(r) if r else None


def measure_view(run_dir, view):
    """Every figure a view's runs support; absent benches are simply not in the result."""
    out = {"corners": {}}
    corners = {c["name"]: c for c in spec.corners("full", "all temps")}

    def each(bench, tag="nom"):
        for d in sorted(glob.glob(os.path.join(run_dir, view, f"{bench}.*.{tag}"))):
            yield os.path.basename(d).split(".")[1], d, parse(os.path.join(d, "results.txt"))

    # the clamp's law per corner: a single-device bench, the same device model for every view
    laws = {}
    for d in sorted(glob.glob(os.path.join(run_dir, "sch", "vco_clamp_dc.*.nom"))):
        c = os.path.basename(d).split(".")[1]
        laws[c] = clamp_law(parse(os.path.join(d, "results.txt")), float(corners[c]["temp"]))
        if view == "sch":
            out["corners"].setdefault(c, {})["clamp"] = laws[c]
    for c, d, recs in each("vco_sweep"):
        e = out["corners"].setdefault(c, {})
        pts = [point(r) for r in recs if r.get("run") == "sweep"]
        rep = [point(r) for r in recs if r.get("run") == "repeat"]
        base = next((p for p in pts if abs(p["i"] - rep[0]["i"]) < 1e-15), None) if rep else None
        if base is None and rep:
            base = {"f": f_at([(p["i"], p["f"]) for p in pts], rep[0]["i"])}
        e["sweep"] = {"points": pts}
        if rep:
            e["sweep"]["repeat"] = {"i": rep[0]["i"], "f_fine": rep[0]["f"], "f": base["f"],
                                    "error_pct": abs(base["f"] / rep[0]["f"] - 1.0) * 100.0}
        w = next((r for r in recs if r.get("run") == "wave"), None)
        if w and c in laws:
            h = hand_f(w["i"], corners[c]["cap"], laws[c])
            e["sweep"]["terms"] = wave_terms(os.path.join(d, w["file"]), h["i1"], h["c"])
            e["sweep"]["terms"].update(dv_hand=h["dv"], f_hand=h["f"], f_sim=rep[0]["f"] if rep else None)
    for c, d, recs in each("vco_linearity"):
        pts = [point(r) for r in recs if r.get("run") == "lin"]
        lin = linearity([(p["i"], p["f"]) for p in pts])
        lo, hi = pts[0], pts[-1]
        out["corners"].setdefault(c, {})["linearity"] = {
            "points": pts, **lin, "f_first": lo["f"], "f_last": hi["f"],
            "supply_50k": lo["supply"], "supply_200k": hi["supply"],
            "nw_per_khz_200k": hi["supply"] * float(corners[c]["vdd"]) / (hi["f"] * 1e-3) * 1e9}
    for c, d, recs in each("vco_tuning", "untrimmed"):
        out["corners"].setdefault(c, {})["tuning_untrimmed"] = tuning_untrimmed(recs, 0)
    for c, d, recs in each("vco_tuning", "trim"):
        out["corners"].setdefault(c, {})["tuning"] = tuning_trim(recs, 0)
    # the n-wells' effect on f: the extracted VCO with and without their junctions (pex only)
    wl = well_followers(run_dir)
    for c, d, recs in each("vco_wells"):
        out.setdefault("wells", {})[c] = [wells_point(r, wl) for r in recs if r.get("run") == "wells"]
    for c, d, recs in each("vco_startup"):
        res = {}
        for r in recs:
            if r.get("run") == "startup":
                res[f"{r['i']:.6g}"] = startup(os.path.join(d, r["file"]), r["t_ramp"])
        out["corners"].setdefault(c, {})["startup"] = res
    for c, d, recs in each("vco_drift"):
        p = point(next(r for r in recs if r.get("run") == "drift"))
        out["corners"].setdefault(c, {})["drift"] = {"temp": float(corners[c]["temp"]), **p}
    # period jitter: the seeded figure (tag nom) and ngspice's trnoise cross-check
    for tag, key in (("nom", "jitter"), ("trnoise", "jitter_trnoise")):
        for c, d, recs in each("vco_jitter", tag):
            pts = [jitter_point(r, d) for r in recs if r.get("run") == "jitter"]
            out["corners"].setdefault(c, {})[key] = {"points": pts}
    # hand law beside every sweep point of the schematic corners that have their clamp law
    for c, e in out["corners"].items():
        if "sweep" in e:
            law = laws.get(c)
            if law:
                for p in e["sweep"]["points"]:
                    p["f_hand"] = hand_f(p["i"], corners[c]["cap"], law)["f"]
    drift = {e["drift"]["temp"]: e["drift"]["f"] for e in out["corners"].values() if "drift" in e}
    if {-40.0, 27.0, 125.0} <= set(drift):
        out["drift"] = {"f": drift, "pct": (max(drift.values()) - min(drift.values())) / drift[27.0] * 100.0,
                        "sense": "rises" if drift[125.0] > drift[-40.0] else "falls"}
    # the VCO alone over the Monte Carlo at each of its corners (selector mcs: tt and the two
    # extremes in the full form), on the corner's own linearity grid
    for corner in mc_corners(run_dir, view, "vco_linearity", "mc"):
        recs = load_parts(run_dir, view, "vco_linearity", corner, "mc")
        samples = {}
        for seed in sorted({int(r["seed"]) for r in recs}):
            pts = sorted((point(r) for r in recs if r.get("run") == "lin" and int(r["seed"]) == seed),
                         key=lambda p: p["i"])
            curve = [(p["i"], p["f"]) for p in pts]
            samples[seed] = {**linearity(curve), "f_mid": pts[len(pts) // 2]["f"],
                             "duty": float(np.mean([p["duty"] for p in pts]))}
        fm = np.array([s["f_mid"] for s in samples.values()])
        out.setdefault("lin_mc", {})[corner] = {
            "corner": corner, "samples": samples, "f_mid_mean": float(fm.mean()),
            "f_mid_sigma_pct": float(fm.std(ddof=1) / fm.mean() * 100.0) if len(fm) > 1 else 0.0,
            "linearity_worst": max(s["linearity"] for s in samples.values()),
            "duty_worst": max(abs(s["duty"] - 0.5) for s in samples.values()) + 0.5}
    # the chain over the Monte Carlo at each of its corners (selector mcs: tt and the two extremes in
    # the full form): the same samples in both passes (reference and VCO mismatch)
    for corner in mc_corners(run_dir, view, "vco_tuning", "trimmc"):
        out.setdefault("tuning_mc", {})[corner] = tuning_mc_corner(run_dir, view, corner, laws.get(corner))
    return out

def figure(view, rid):
    """Worst measured value of a vco row in one view's measurements, or None."""
    cs = view.get("corners", {})
    if rid == "vco_f_low":
        v = [e["tuning"]["f_lo"] * 1e-3 for e in cs.values() if "tuning" in e]
        v += [x["f_lo_worst"] * 1e-3 for x in view.get("tuning_mc", {}).values()]
        return max(v) if v else None
    if rid == "vco_f_high":
        v = [e["tuning"]["f_hi"] * 1e-3 for e in cs.values() if "tuning" in e]
        v += [x["f_hi_worst"] * 1e-3 for x in view.get("tuning_mc", {}).values()]
        return min(v) if v else None
    if rid == "vco_linearity":
        v = [e["linearity"]["linearity"] for e in cs.values() if "linearity" in e]
        v += [m["linearity_worst"] for m in view.get("lin_mc", {}).values()]
        return max(v) if v else None
    if rid == "vco_drift":
        return view["drift"]["pct"] if view.get("drift") else None
    if rid == "vco_jitter":
        # the seeded (trrandom) points only: the trnoise cross-check changes from run to run
        return jitter_worst_ns(view)
    return None


# ---- report sections ----------------------------------------------------------------------------

def plot(bm, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.6))
    for view, style in (("sch", "o-"), ("pex", "x--")):
        for c, e in sorted(bm.get(view, {}).get("corners", {}).items()):
            s = e.get("sweep")
            if not s:
                continue
            i = [p["i"] * 1e9 for p in s["points"]]
            line, = ax.plot(i, [p["f"] * 1e-3 for p in s["points"]], style, ms=3, lw=1, label=f"{view} {c}")
            if view == "sch" and all("f_hand" in p for p in s["points"]):
                ax.plot(i, [p["f_hand"] * 1e-3 for p in s["points"]], ":", color=line.get_color(), lw=1)
    for f in (F_LOW, F_HIGH):
        ax.axhline(f * 1e-3, color="r", lw=0.8)
    ax.set_xscale("log"); ax.set_yscale("log")
    ax.set_xlabel("control current I_ctl [nA]")
    ax.set_ylabel("f [kHz]  (red: 50, 200 kHz; dotted: hand I1/(4*C*dV))")
    ax.grid(alpha=.3, which="both")
    ax.legend(fontsize=7, ncol=2)
    ax.set_title("vco: f against control current")
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def _f(x, scale=1.0, fmt="{:.1f}"):
    return "-" if x is None else fmt.format(x * scale)


def tuning_mc_report(sch):
    """The chain's Monte Carlo at each corner (markdown lines): trimmed into range, worst margins,
    codes used, the sigma of f at the low end with its Pelgrom estimate, and every seed."""
    tms = sch.get("tuning_mc") or {}
    if not tms:
        return []
    some = next(iter(tms.values()))
    seeds = sorted(int(k) for k in some["samples"])
    c8 = block_iref.code_nom()
    L = ["", "### The chain over the Monte Carlo (tt and the two extremes in the full form, tt in CI)", "",
         f"{len(seeds)} samples per corner (setseed {seeds[0]}..{seeds[-1]}, reference and VCO mismatch together, each "
         "corner with its own *_mismatch sections), each trimmed by the procedure from its own first pass. Margins: "
         f"{F_LOW*1e-3:g} kHz less the worst f_lo, the worst f_hi less {F_HIGH*1e-3:g} kHz (and in %: F_LOW/f_lo - 1, "
         f"f_hi/F_HIGH - 1). Pelgrom: sigma of f at the low end at code {c8} by hand (block_vco.pelgrom_f: the "
         "reference's ILO sigma, the control mirror MN0/MN1, MP0 and the charging sources with gm/Id from the "
         "nominal chain run's op, the clamps' thresholds over 2*dV, the timing capacitor's draw); per sample, f's "
         "deviation against the one its measured I_lo and printed VCO draws give.", "",
         "| corner | samples | trimmed into range | worst f_lo [kHz] (margin kHz, %) | worst f_hi [kHz] (margin kHz, %) "
         f"| codes used (samples) | sigma f_lo at code {c8} [%] | Pelgrom [%] | sim/Pelgrom (band) | per-sample slope |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for c, m in tms.items():
        ps = m.get("per_sample") or {}
        L.append(f"| {c} | {m['n']} | {'yes' if m['in_range'] == m['n'] else 'no'} ({m['in_range']} of {m['n']}) | "
                 f"{m['f_lo_worst']*1e-3:.2f} ({m['margin_lo_khz']:.2f}, {m['margin_lo_pct']:.1f} %) | "
                 f"{m['f_hi_worst']*1e-3:.2f} ({m['margin_hi_khz']:.2f}, {m['margin_hi_pct']:.1f} %) | "
                 + ", ".join(f"{k}: {v}" for k, v in m["codes"].items()) + f" | {m['f_lo8_sigma_pct']:.2f} | "
                 f"{_f((m.get('pelgrom') or {}).get('sigma_pct'), 1, '{:.2f}')} | {_f(m.get('ratio'), 1, '{:.2f}')} "
                 f"({m['band'][0]:.2f}..{m['band'][1]:.2f}) | {_f(ps.get('slope'), 1, '{:.3f}')} |")
    for c, m in tms.items():
        p = m.get("pelgrom")
        if p:
            L.append(f"\n{c}: Pelgrom terms of f_lo [%]: " + ", ".join(f"{k.upper()} {v:.2f}" for k, v in
                                                                      sorted(p["terms"].items(), key=lambda x: -x[1]))
                     + f" (kf = d ln f/d ln I = {p['kf']:.3f}, dV {p['dv']*1e3:.0f} mV)"
                     + (f"; split: I_lo over the samples {m['vco_only']['i_lo_sigma_pct']:.2f} % (Pelgrom ILO "
                        f"{p['terms']['ilo'] / p['kf']:.2f} %), f less kf x I_lo {m['vco_only']['sigma_pct']:.2f} % (Pelgrom, "
                        f"the VCO's terms alone, {m['vco_only']['pelgrom_pct']:.2f} %)" if m.get("vco_only") else "")
                     + (f"; VCO draws: rms draw/kit sigma {m['draws']['z_rms']:.3f} over {m['draws']['count']}, seeds "
                        f"repeating another's draws {m['draws']['repeated']}" if m.get("draws") else "") + ".")
    names = list(tms)
    L += ["", "| seed | " + " | ".join(f"{c}: code 8 f_lo / f_hi, picked code, trimmed f_lo / f_hi [kHz]" for c in names)
          + " |", "|---|" + "---|" * len(names)]
    for k in seeds:
        row = []
        for c in names:
            x = tms[c]["samples"].get(k) or tms[c]["samples"].get(str(k))
            row.append("-" if x is None else f"{x['f_lo']*1e-3:.1f} / {x['f_hi']*1e-3:.1f}, {x['trimmed']['code']}, "
                       f"{x['trimmed']['f_lo']*1e-3:.2f} / {x['trimmed']['f_hi']*1e-3:.2f}")
        L.append(f"| {k} | " + " | ".join(row) + " |")
    return L


def report(bm, run_dir, out_dir, mode):
    """vco's own report sections (markdown lines) and its plot, from its measurements bm."""
    png = os.path.join(out_dir, "vco_f_vs_i.png")
    plot(bm, png)
    sch, pex = bm["sch"], bm.get("pex", {})
    m = mirror_ratios()
    lim = spec.limits("vco")
    L = [f"Conditions (spec/conditions.csv, spec/corners.csv): VDD 3.3 V, 27 C; the control range comes from "
         f"the reference cell (cells/iref): I_lo from its ILO output, I_hi from IHI, both trimmed by its 4-bit "
         f"code; netlist: I1 = {m['i1']:g} x I_ctl, pull-down Ip = {m['ip']:g} x I_ctl, "
         f"C_timing cap_cmim {m['cap_w']*1e6:g} x {m['cap_l']*1e6:g} um. Each frequency point: 8 periods from the "
         f"3rd rising zero crossing of V(OUTP)-V(OUTN), max step 1/{spec.runsize('vco_steps_per_period', mode):g} (schematic) and 1/{spec.runsize('vco_steps_per_period', mode, 'pex'):g} (extracted) of the slowest "
         f"expected period, reltol {COND['vco_reltol']:g}. The VCO's devices depend on cornerMOShv and cornerCAP; "
         "on the chain the reference's rppd adds cornerRES (spec/corners.csv sets res and cap together).", ""]
    L += ["## f against control current, with the hand law", "",
          "Hand: f = I1/(4*C*dV) (ref 000_683f865c993cb302.txt eq. 9-43) with I1 from I_ctl and the netlist's "
          "mirror ratios, C from the netlist's w, l and the corner's cmim densities (flow/kit.py), and "
          "dV = n*UT*ln(I_clamp/I0), I_clamp = 2*I1 - Ip, n and I0 fitted to the clamp device alone "
          "(benches/vco_clamp_dc.spice) at that corner.", "",
          "| view | corner | n | I0 [A] | f at each I_ctl [kHz] (sim / hand) | sim/hand min..max | repeat error [%] |",
          "|---|---|---|---|---|---|---|"]
    for view, name in ((sch, "sch"), (pex, "pex")):
        for c, e in sorted(view.get("corners", {}).items()):
            s = e.get("sweep")
            if not s:
                continue
            law = (sch["corners"].get(c) or {}).get("clamp") or {}
            r = [p["f"] / p["f_hand"] for p in s["points"] if "f_hand" in p]
            pts = ", ".join(f"{p['i']*1e9:g} nA: {p['f']*1e-3:.1f}" + (f"/{p['f_hand']*1e-3:.1f}" if "f_hand" in p else "")
                            for p in s["points"])
            L.append(f"| {name} | {c} | {_f(law.get('n'), 1, '{:.3f}')} | {_f(law.get('i0'), 1, '{:.3g}')} | {pts} | "
                     f"{(f'{min(r):.3f}..{max(r):.3f}') if r else '-'} | "
                     f"{_f((s.get('repeat') or {}).get('error_pct'), 1, '{:.3f}')} |")
    L += ["", f"![f against I_ctl]({os.path.basename(png)})", ""]
    if pex.get("corners"):
        L += ["### Schematic against extracted layout (Magic RC extraction)", "",
              "| corner | I_ctl [nA] | f schematic [kHz] | f extracted [kHz] | shift [%] |", "|---|---|---|---|---|"]
        for c, e in sorted(pex["corners"].items()):
            s0 = (sch["corners"].get(c) or {}).get("sweep")
            if not (s0 and e.get("sweep")):
                continue
            for p, q in zip(s0["points"], e["sweep"]["points"]):
                L.append(f"| {c} | {p['i']*1e9:g} | {p['f']*1e-3:.2f} | {q['f']*1e-3:.2f} | {(q['f']/p['f']-1)*100:+.2f} |")
        L.append("")
    t = (sch["corners"].get("tt") or {}).get("sweep", {}).get("terms")
    if t:
        fac = {"clamp drop (hand dV / clamp swing at D)": t["dv_hand"] / t["dv_d"],
               "level shift (clamp swing / follower swing at the switch gates; the followers' and switches' "
               "wells are tied to their sources, so the switch's body effect is designed out: this is what is left)":
                   t["dv_d"] / t["dv_g"],
               "switching threshold offset (follower swing / the timing capacitor's half swing: the off switch "
               "starts to conduct before its Vsg reaches the on switch's, lifts its own drain off the pull-down "
               "and with it, through the follower, the on switch's gate and source, so the capacitor turns "
               "short of the full swing)": t["dv_g"] / (t["vc_pp"] / 2.0),
               "parasitic capacitance (C / the ramp's effective C = I1 / slope)": t["c_hand"] / t["c_eff"],
               "transition (capacitor swing / ramp over a half period)": t["vc_pp"] / t["ramp"]}
        prod = 1.0
        for v in fac.values():
            prod *= v
        L += ["### Why simulation and hand differ (tt, schematic, at the repeat point "
              f"{(sch['corners']['tt']['sweep']['repeat']['i'])*1e9:g} nA)", "",
              f"Sized from the cell's internal waveforms (benches/vco_wave_sch.ctl): clamp swing {t['dv_d']*1e3:.1f} mV "
              f"(hand dV {t['dv_hand']*1e3:.1f} mV), follower swing {t['dv_g']*1e3:.1f} mV, on-switch Vsg "
              f"{t['vsg_on']*1e3:.0f} mV against {t['vsg_switch']*1e3:.0f} mV at the take-over, capacitor swing "
              f"{t['vc_pp']*1e3:.0f} mV pp, effective C {t['c_eff']*1e15:.1f} fF against {t['c_hand']*1e15:.1f} fF.", "",
              "| term | factor on f (sim / hand) |", "|---|---|"]
        L += [f"| {k} | {v:.4f} |" for k, v in fac.items()]
        L += [f"| product of the terms | {prod:.4f} |",
              f"| simulated / hand | {t['f_sim'] / t['f_hand']:.4f} |", ""]
    L += ["## Linearity per corner", "",
          f"Least-squares line of f against I_ctl on {spec.runsize('vco_lin_points', mode)} points uniform "
          "between the corner's I(50 kHz) and I(200 kHz) (from the corner's sweep); worst deviation in % of the "
          "local f (gated by vco_linearity) and in % of 200 kHz.", "",
          "| view | corner | grid f ends [kHz] | linearity [% local f] | [% of 200 kHz] | supply at 50 / 200 kHz [nA] "
          "| nW/kHz at 200 kHz |", "|---|---|---|---|---|---|---|"]
    for view, name in ((sch, "sch"), (pex, "pex")):
        for c, e in sorted(view.get("corners", {}).items()):
            li = e.get("linearity")
            if not li:
                continue
            L.append(f"| {name} | {c} | {_f(li['f_first'], 1e-3)} .. {_f(li['f_last'], 1e-3)} | "
                     f"{li['linearity']:.2f} | {li['of_top']:.2f} | {li['supply_50k']*1e9:.0f} / "
                     f"{li['supply_200k']*1e9:.0f} | {li['nw_per_khz_200k']:.2f} |")
    L += ["", "## Tuning after trim on the real chain (vco_f_low, vco_f_high)", "",
          "benches/vco_tuning.spice holds the reference cell and the VCO. First pass (the tester's "
          "measurement before trim): the reference's two range ends at every code, each into a sink at the "
          "ICTL pin's voltage, and f at both ends at the untrimmed code. The trim procedure "
          "(flow/block_vco.py trim) scales each end's f with its current and picks the code with the "
          "largest smaller log margin to 50 and 200 kHz. Second pass: f at both ends at that code: the "
          "rows' figures.", "",
          "| view | corner | code 8: I_lo / I_hi [nA] | code 8: f_lo / f_hi [kHz] | picked code (predicted "
          "f_lo / f_hi) | codes predicted to cover | trimmed I_lo / I_hi [nA] | f_lo [kHz] | f_hi [kHz] |",
          "|---|---|---|---|---|---|---|---|---|"]
    for view, name in ((sch, "sch"), (pex, "pex")):
        for c, e in sorted(view.get("corners", {}).items()):
            t8, tu = e.get("tuning_untrimmed"), e.get("tuning")
            if not (t8 and tu):
                continue
            cov = t8["trim"]["cover"]
            L.append(f"| {name} | {c} | {t8['i_lo']*1e9:.2f} / {t8['i_hi']*1e9:.1f} | {t8['f_lo']*1e-3:.1f} / "
                     f"{t8['f_hi']*1e-3:.1f} | {t8['trim']['code']} ({t8['trim']['f_lo']*1e-3:.1f} / "
                     f"{t8['trim']['f_hi']*1e-3:.1f}) | {(str(min(cov)) + '..' + str(max(cov))) if cov else 'none'} | "
                     f"{tu['i_lo']*1e9:.2f} / {tu['i_hi']*1e9:.1f} | {tu['f_lo']*1e-3:.2f} | {tu['f_hi']*1e-3:.2f} |")
    codes_used = [e["tuning"]["code"] for e in sch.get("corners", {}).values() if "tuning" in e]
    if codes_used:
        L += ["", f"Process needs codes {min(codes_used)}..{max(codes_used)} of the reference's 0..15 on the "
              "schematic corners run."]
    L += tuning_mc_report(sch)
    for c, mc in sorted(sch.get("lin_mc", {}).items()):
        seeds = sorted(int(k) for k in mc["samples"])
        L += ["", f"Monte Carlo of the VCO alone at {c} ({len(seeds)} samples, seeds {seeds[0]}..{seeds[-1]}, "
              f"kit *_mismatch sections, the corner's own linearity grid): f at the grid's middle point mean "
              f"{mc['f_mid_mean']*1e-3:.2f} kHz, sigma {mc['f_mid_sigma_pct']:.2f} %; worst linearity "
              f"{mc['linearity_worst']:.2f} %; worst duty cycle {mc['duty_worst']*100:.2f} %.", ""]
        if len(seeds) <= 8:
            L += ["| seed | linearity [%] | f mid [kHz] | duty [%] |", "|---|---|---|---|"]
            for k in seeds:
                x = mc["samples"][k] if k in mc["samples"] else mc["samples"][str(k)]
                L.append(f"| {k} | {x['linearity']:.2f} | {x['f_mid']*1e-3:.2f} | {x['duty']*100:.2f} |")
    L.append("")
    L += ["## Start-up, supply, drift", "",
          f"Start-up: VDD and I_ctl ramp from 0 in {COND['vco_t_ramp']*1e6:g} us, no initial condition, no kick; "
          f"periods after the ramp until every half period reaches 90 % of the settled swing (limit "
          f"{lim['vco_startup_periods']['value']:g}, spec/limits.csv), at the sweep grid's two ends (below the "
          "reference's lowest I_lo and above its highest I_hi).", "",
          "| view | corner | I_ctl [nA]: periods to full swing (settled differential amplitude [mV]) |", "|---|---|---|"]
    for view, name in ((sch, "sch"), (pex, "pex")):
        for c, e in sorted(view.get("corners", {}).items()):
            if "startup" in e:
                L.append(f"| {name} | {c} | " + "; ".join(
                    f"{float(i)*1e9:.1f}: " + ("no oscillation" if r is None else f"{r['periods']:.2f} ({r['amplitude']*1e3:.0f})")
                    for i, r in e["startup"].items()) + " |")
    sup = [(c, e["linearity"]["supply_200k"]) for c, e in sch.get("corners", {}).items() if "linearity" in e]
    if sup:
        c, w = max(sup, key=lambda x: x[1])
        L += ["", f"Supply at 200 kHz (whole VCO, control current included): worst {w*1e9:.0f} nA at {c} "
              f"(limit {lim['vco_supply_200k']['value']*1e9:g} nA, goal 500 nA). The VCO's part of core_current."]
    dr = sch.get("drift")
    if dr:
        L += ["", f"Drift at a fixed I_ctl = {COND['vco_i_drift']*1e9:g} nA (bench source): "
              + ", ".join(f"{t:g} C {f*1e-3:.2f} kHz" for t, f in sorted((float(a), b) for a, b in dr["f"].items()))
              + f"; (max - min)/f(27 C) = {dr['pct']:.2f} % (f {dr['sense']} with temperature: the clamp's dV "
              "falls with temperature, since its Vgs at fixed current has a negative tempco)."]
    L.append("")
    L += jitter_report(sch, pex)
    return L


# ---- Milestone 1's table from hand analysis (flow/confirm.py, reports/spec.md) -----------------

def _worst_corner(view, key, field, pick):
    """The schematic corner of the 27 C matrix whose measured figure is the worst (pick: max or min)."""
    cs = {c: e for c, e in view.get("corners", {}).items()
          if key in e and spec.corner(c)["set"] == "matrix" and "clamp" in e}
    return pick(cs, key=lambda c: cs[c][key][field]) if cs else None


def hand_trim(corner, law):
    """The trim procedure done on the hand law alone: f at both range ends of every code from the
    reference's hand currents (block_iref.hand_current times its output mirror) through hand_f,
    and the code with the largest smaller log margin to 50 and 200 kHz."""
    cn = spec.corner(corner)
    m = block_iref.mirror()
    best = None
    for code in block_iref.codes():
        i = block_iref.hand_current(code, cn["res"], float(cn["temp"]))
        flo, fhi = (hand_f(m[k] * i, cn["cap"], law)["f"] for k in ("ilo", "ihi"))
        mg = min(math.log(F_LOW / flo), math.log(fhi / F_HIGH))
        if best is None or mg > best["margin"]:
            best = {"code": code, "f_lo": flo, "f_hi": fhi, "margin": mg}
    return best


def hand_row(meas, rid):
    """The hand prediction of a VCO row at the corner where the schematic's figure is worst:
    vco_f_low / vco_f_high: f = I1/(4*C*dV) (hand_f) at the reference's hand ILO / IHI
    (block_iref: UT*ln(K)/R(code) times the output mirror) with the code the trim picked there;
    vco_linearity: the straight-line deviation of the hand law itself over that corner's grid (the
    clamp's log law makes dV grow with I). None where the corner's runs are missing."""
    sch = (meas.get(CELL) or {}).get("sch", {})
    if rid in ("vco_f_low", "vco_f_high"):
        lo = rid == "vco_f_low"
        c = _worst_corner(sch, "tuning", "f_lo" if lo else "f_hi", max if lo else min)
        if c is None:
            return None
        h = hand_trim(c, sch["corners"][c]["clamp"])
        return {"value": h["f_lo" if lo else "f_hi"] * 1e-3, "corner": c,
                "how": "the trim done by hand: f = I1/(4*C*dV) with the clamp's law at each code's hand ILO and IHI "
                       "(the reference's mirror x UT*ln(K)/R(code)), the code with the largest smaller margin "
                       f"(code {h['code']} at {c}; the simulated trim picked {sch['corners'][c]['tuning']['code']})"}
    if rid == "vco_linearity":
        c = _worst_corner(sch, "linearity", "linearity", max)
        if c is None:
            return None
        e, cn = sch["corners"][c], spec.corner(c)
        pts = [(p["i"], hand_f(p["i"], cn["cap"], e["clamp"])["f"]) for p in e["linearity"]["points"]]
        return {"value": linearity(pts)["linearity"], "corner": c,
                "how": "the hand law f = I1/(4*C*dV), dV = n*UT*ln(I_clamp/I0), over the corner's linearity grid, "
                       "against its own least-squares line"}
    return None


def mc_row(view, rid):
    """The worst of a VCO row over the Monte Carlo samples alone (every corner run), or None."""
    ts = list(view.get("tuning_mc", {}).values())
    if rid == "vco_f_low" and ts:
        return max(x["f_lo_worst"] for x in ts) * 1e-3
    if rid == "vco_f_high" and ts:
        return min(x["f_hi_worst"] for x in ts) * 1e-3
    ms = list(view.get("lin_mc", {}).values())
    if rid == "vco_linearity" and ms:
        return max(x["linearity_worst"] for x in ms)
    return None


# ---- period jitter (stretch row vco_jitter, benches/vco_jitter.spice) ----------------------------
# The bench sizes white current noise at the timing plates from the cell's own .noise (the kit's
# device models), injects it with ngspice's transient noise sources and writes V(OUTP)-V(OUTN) of
# a noise-on and a noise-off transient. Here: the periods, the hand estimate from the noise charge,
# and the three checks the issue asks for (printed, not gated: the row is stretch; tests hold them).

Q_E = 1.602176634e-19
JIT_HAND_FACTOR = 2.0    # simulated jitter within this factor of the hand estimate, either way
JIT_FLOOR_RATIO = 10.0   # the noise-off (numerical) jitter at least this many times smaller
JIT_MIN_PERIODS = 200    # periods counted with the noise on


def jitter_targets(mode):
    """The target f of the jitter points (spec/runs.csv vco_jit_f) in Hz."""
    return [float(x) for x in str(spec.runsize("vco_jit_f", mode)).split()]


def jitter_args(dut, needs, mode):
    """vco_jitter's arguments: the timing capacitor's two plate nodes as the DUT names them (the
    schematic's S1/S2, the extraction's plate nodes; found by the cap_cmim instance, not by name)
    and the control currents that give the target f at this corner and view (its vco_sweep)."""
    cap = next(i for i in netlist.instances(dut, CELL) if i["model"] == "cap_cmim")
    a, b = (n.lower() for n in cap["nodes"][:2])
    curve = sweep_curve(parse(needs))
    cur = [i_at(curve, f) for f in jitter_targets(mode)]
    return [f"VCO_JIT_NODE_A={a}", f"VCO_JIT_NODE_B={b}", "VCO_JIT_CURRENTS=" + ",".join(f"{x:.6g}" for x in cur)]


def rising_crossings(t, v):
    """Times where v crosses zero going up, linearly interpolated between the two samples around
    each crossing."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    k = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def period_stats(t, v, first):
    """The periods between consecutive rising zero crossings of v from the first-th (1-based: the
    start-up crossings before it are skipped): how many, their mean and their rms jitter (standard
    deviation, ddof=1)."""
    p = np.diff(rising_crossings(t, v)[first - 1:])
    if len(p) < 2:
        raise ValueError(f"{len(p)} periods: no jitter")
    return {"periods": int(len(p)), "period": float(p.mean()), "jitter": float(p.std(ddof=1))}


def window_density(freq, s, f):
    """The one-sided noise current density S (A^2/Hz) seen by a half-period integrator at
    oscillation frequency f: the mean of S(freq) weighted by |sinc(pi*freq*T/2)|^2 over the
    spectrum given (a log grid, so each point stands for a band proportional to freq): what the
    deck computes in nutmeg to size its sources."""
    freq, s = np.asarray(freq, float), np.asarray(s, float)
    x = np.pi * freq / (2.0 * f)
    w = (np.sin(x) / x) ** 2
    return float(np.sum(s * w * freq) / np.sum(w * freq))


def jitter_hand(s_i, i1, period):
    """Hand estimate of the rms period jitter from the noise charge: white current noise of one-sided
    density s_i (A^2/Hz, two-sided s_i/2) integrated on the timing plate over a half period T/2
    gives sigma_Q^2 = (s_i/2)*(T/2); the plate ramps at I1/C, so at the switching point
    sigma_t = (sigma_Q/C)/(I1/C) = sigma_Q/I1; a period is two half periods, independent (each
    starts from the switching threshold): sigma_T = sqrt(2)*sigma_t."""
    sigma_q = math.sqrt(s_i / 2.0 * period / 2.0)
    return math.sqrt(2.0) * sigma_q / i1


def jitter_shot_bound(path=SCH):
    """The charging current's noise by hand, in units of 2*q*I1, as full shot noise of the chain that
    sets I1 (from the netlist's W/L): each device adds 2*q*I of its own current times its current
    gain to I1 squared: the charging source 1, the pmos diode and the nmos feeding it b each
    (b = I1 over their current, the pmos mirror's ratio), the ICTL diode a*b (a the feed's nmos
    ratio): 1 + 2*b + a*b. Full shot noise holds in deep weak inversion; nearer moderate inversion a
    device makes less, and the mirror's pole filters its chain near f, so the .noise density lies
    between the charging source's own 1 and this bound."""
    t, wl = bias_tree(path), netlist.w_over_l
    a, b = wl(t["feed"]) / wl(t["diode"]), wl(t["source"]) / wl(t["pdiode"])
    return 1.0 + 2.0 * b + a * b


def jitter_point(r, d, first=None):
    """One jitter point of a run folder d from its RESULT line r: f, the periods counted and their
    rms jitter with the noise on and off, the density injected (the deck's, and recomputed here from
    the spectrum it wrote), the hand estimate with I1 from the netlist's mirror ratio."""
    first = int(COND["vco_jit_first"] if first is None else first)
    on = np.loadtxt(os.path.join(d, r["file_on"]))
    off = np.loadtxt(os.path.join(d, r["file_off"]))
    sp = np.loadtxt(os.path.join(d, r["file_noise"]))
    a, b = period_stats(on[:, 0], on[:, 1], first), period_stats(off[:, 0], off[:, 1], first)
    i1 = r["i"] * mirror_ratios()["i1"]
    hand = jitter_hand(r["s_i"], i1, a["period"])
    return {"i": r["i"], "f": 1.0 / a["period"], "period": a["period"], "periods": a["periods"],
            "jitter": a["jitter"], "periods_off": b["periods"], "jitter_off": b["jitter"],
            "s_i": r["s_i"], "s_i_spectrum": window_density(sp[:, 0], sp[:, 1], r["f_est"]),
            "s_i_white": float(np.mean(sp[(sp[:, 0] >= r["f_est"] / 10) & (sp[:, 0] <= r["f_est"]), 1])),
            "s_i_shot": r["s_i"] / (2.0 * Q_E * i1), "s_i_bound": jitter_shot_bound(), "i1": i1,
            "i_hold": r["i_hold"], "vmid": r["vmid"],
            "hand": hand, "ratio": a["jitter"] / hand, "floor_ratio": a["jitter"] / b["jitter"],
            "source": r["source"], "seed": int(r["seed"]), "ts": r["ts"], "na": r["na"]}


def jitter_checks(p):
    """The issue's three checks on one point: sim within JIT_HAND_FACTOR of the hand, the noise-off
    jitter JIT_FLOOR_RATIO times smaller, at least JIT_MIN_PERIODS periods."""
    return {"hand": 1.0 / JIT_HAND_FACTOR <= p["ratio"] <= JIT_HAND_FACTOR,
            "floor": p["jitter"] >= JIT_FLOOR_RATIO * p["jitter_off"],
            "periods": p["periods"] >= JIT_MIN_PERIODS}


def jitter_worst_ns(view, key="jitter"):
    """The worst (largest) rms period jitter in ns over every corner and point of a view, or None."""
    v = [p["jitter"] * 1e9 for e in view.get("corners", {}).values() for p in (e.get(key) or {}).get("points", [])]
    return max(v) if v else None


def jitter_report(sch, pex):
    """The report's jitter section (markdown lines)."""
    rows = [(name, c, k, p) for view, name in ((sch, "sch"), (pex, "pex"))
            for c, e in sorted(view.get("corners", {}).items())
            for k in ("jitter", "jitter_trnoise") for p in (e.get(k) or {}).get("points", [])]
    if not rows:
        return []
    L = ["## Period jitter (stretch row vco_jitter, printed)", "",
         "benches/vco_jitter.spice at each point: (1) a transient with the noise sources at zero amplitude (the "
         "numerical floor, f, the timing plate's ramp); (2) .noise with the VCO held in one state (plate A at its "
         "mid-ramp voltage through 1 ohm, its switch off): the short-circuit noise current into the plate from "
         "every device of the cell with the kit's models, weighted by the half-period integrator "
         "|sinc(pi*f*T/2)|^2 from f/periods to 2*f; (3) a transient with white current noise of that density "
         "across both charging sources (VDD to each plate), rms sqrt(S/(2*TS)) per sample, TS the max step "
         f"(1/{COND['vco_jit_steps_per_period']:g} of the slowest expected period), reltol "
         f"{COND['vco_jit_reltol']:g}, fixed seed (trrandom; the trnoise rows are ngspice's trnoise source, "
         "whose generator setseed does not seed in ngspice 45: a printed cross-check). Periods between rising "
         f"zero crossings of V(OUTP)-V(OUTN) from crossing {COND['vco_jit_first']:g} on. Hand: "
         "sigma_T = sqrt(2)*sigma_Q/I1, sigma_Q^2 = (S/2)*(T/2), I1 from I_ctl and the netlist's mirror ratio. "
         f"Held by tests: sim/hand within {JIT_HAND_FACTOR:g}x, noise off at least {JIT_FLOOR_RATIO:g}x smaller, "
         f"at least {JIT_MIN_PERIODS} periods. S / white level: the density injected over the spectrum's mean "
         "between f/10 and f (what the band's low end, near the flicker corner, adds). The density in units of "
         "2*q*I1 lies between the charging source's own "
         f"shot noise (1) and the whole chain's in deep weak inversion ({jitter_shot_bound():g}, jitter_shot_bound).", "",
         "| view | corner | source | I_ctl [nA] | f [kHz] | periods on / off | jitter [ns] | noise off [ns] | "
         "hand [ns] | sim/hand | jitter/T [ppm] | S^0.5 [fA/rtHz] (x 2qI1) | S / white level |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, c, k, p in rows:
        L.append(f"| {name} | {c} | {p['source']} | {p['i']*1e9:.2f} | {p['f']*1e-3:.1f} | {p['periods']} / "
                 f"{p['periods_off']} | {p['jitter']*1e9:.2f} | {p['jitter_off']*1e9:.3f} | {p['hand']*1e9:.2f} | "
                 f"{p['ratio']:.3f} | {p['jitter']/p['period']*1e6:.0f} | {math.sqrt(p['s_i'])*1e15:.0f} "
                 f"({p['s_i_shot']:.2f}) | {p['s_i'] / p['s_i_white']:.3f} |")
    w = {v: jitter_worst_ns(x) for v, x in (("sch", sch), ("pex", pex))}
    L += ["", "Row figure: the worst rms period jitter over the seeded (trrandom) points run: "
          + ", ".join(f"{v} {x:.2f} ns" for v, x in w.items() if x is not None) + ".", ""]
    return L
