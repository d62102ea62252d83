"""iref: the self-biased current reference's own measurement functions and hand analysis, and the
core's current budget (the reference's core bench holds the PD and the VCO too).

The benches print RESULT lines: the dc operating point per trim code (iref_codes), the start-up
waveforms (iref_startup), line and temperature sweeps, the PD's full scale from the reference
(iref_pd_fs) and the supply currents of the three cells together (core_current). The hand law is
I = UT*ln(K)/R(code): K from the netlist's K-pair widths, R(code) from the netlist's rppd strips
and trim switches with the kit's sheet resistance, heads and temperature coefficients
(flow/kit.py), UT = k*T/q; nothing of it is read back from the simulation it is held against.
"""
import functools
import glob
import math
import os
import re

import numpy as np

import kit
import netlist
import spec
from measure import load_parts, mc_corner, parse

COND = spec.conditions()
CELL = "iref"
SCH = os.path.join(spec.ROOT, "cells", CELL, CELL + ".spice")
K_BOLTZ_Q = 1.380649e-23 / 1.602176634e-19    # UT = k*T/q, V/K
OUTPUTS = ("ilo", "ihi", "ipd")


# ---- the cell read from its netlist --------------------------------------------------------------

def subckt_pins(path=SCH, cell=CELL):
    with open(path) as f:
        m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", f.read(), re.M | re.I)
    return m.group(1).split()


def trim_bits(path=SCH):
    """The trim pins T0 (LSB) .. Tn-1 of the cell."""
    bits = sorted((p for p in subckt_pins(path) if re.fullmatch(r"T\d+", p, re.I)), key=lambda p: int(p[1:]))
    if [int(p[1:]) for p in bits] != list(range(len(bits))):
        raise ValueError(f"{path}: trim pins {bits} are not T0..Tn-1")
    return bits


def codes(path=SCH):
    return list(range(2 ** len(trim_bits(path))))


def code_nom():
    return int(COND["iref_code_nom"])


@functools.lru_cache(maxsize=None)
def structure(path=SCH):
    """Found by connections, not names: the diode of the K pair (nmos, gate on drain, source on
    VSS), the K device (nmos, gate on the diode's drain, source on the resistor), the rppd strips
    from the K device's source down to VSS in series order, and each trim switch (nmos whose gate
    is a trim pin) with the strips between its drain and source."""
    insts = netlist.instances(path, CELL)
    nmos = [i for i in insts if i["model"].endswith("nmos")]
    diode = next(i for i in nmos if i["nodes"][0] == i["nodes"][1] and i["nodes"][2] == "VSS"
                 and any(j["nodes"][1] == i["nodes"][0] and j is not i and j["nodes"][2] != "VSS" for j in nmos))
    kdev = next(j for j in nmos if j["nodes"][1] == diode["nodes"][0] and j is not diode and j["nodes"][2] != "VSS")
    chain = [{"inst": i, "top": a, "bottom": b} for i, a, b in netlist.series_chain(insts, kdev["nodes"][2], "VSS")]
    nodes = [s["top"] for s in chain] + ["VSS"]
    bits = trim_bits(path)
    switches = {}
    for i in nmos:
        if i["nodes"][1] in bits:
            d, s = i["nodes"][0], i["nodes"][2]
            lo, hi = sorted((nodes.index(d), nodes.index(s)))
            switches[int(i["nodes"][1][1:])] = {"inst": i, "strips": [c["inst"]["name"] for c in chain[lo:hi]]}
    return {"diode": diode, "k": kdev, "chain": chain, "switches": switches,
            "K": netlist.w_over_l(kdev) / netlist.w_over_l(diode)}


def strip_r(inst, section, temp=27.0):
    p = inst["params"]
    return kit.rppd_resistance(p["w"], p["l"], section, temp) / p.get("m", 1.0)


def hand_r(code, section, temp=27.0, path=SCH):
    """R(code): every strip of the chain at the kit's values, less the strips a high bit's switch
    shorts (its on resistance, a few hundred ohms against a ~28 kohm strip, is left out)."""
    st = structure(path)
    shorted = {n for b, sw in st["switches"].items() if (code >> b) & 1 for n in sw["strips"]}
    return sum(strip_r(c["inst"], section, temp) for c in st["chain"] if c["inst"]["name"] not in shorted)


def hand_current(code, section, temp=27.0, path=SCH):
    """I = UT*ln(K)/R(code): the beta multiplier with both K-pair bulks on VSS (n cancels)."""
    ut = K_BOLTZ_Q * (temp + 273.15)
    return ut * math.log(structure(path)["K"]) / hand_r(code, section, temp, path)


@functools.lru_cache(maxsize=None)
def mirror(path=SCH):
    """Each output's ratio to the core branch from the netlist: W/L of the pmos that drives the
    output pin from the pmos diode's gate, over the diode's; and "inner", the sum of the ratios
    of every other pmos on that gate (the two core branches and the cascode's bias leg): the
    cell's own current less the outputs is inner times the core current."""
    insts = netlist.instances(path, CELL)
    pmos = [i for i in insts if i["model"].endswith("pmos")]
    pdiode = next(i for i in pmos if i["nodes"][0] == i["nodes"][1])
    on_gate = [i for i in pmos if i["nodes"][1] == pdiode["nodes"][0]]
    out = {o: netlist.w_over_l(next(i for i in on_gate if i["nodes"][0] == o.upper())) / netlist.w_over_l(pdiode)
           for o in OUTPUTS}
    out["inner"] = sum(netlist.w_over_l(i) for i in on_gate if i["nodes"][0] not in {o.upper() for o in OUTPUTS}) \
        / netlist.w_over_l(pdiode)
    return out


# ---- arguments of the runs (flow/bench_args.py) -------------------------------------------------

def bench_args(bench, corner, dut, needs):
    """Every iref bench that sets a code gets the code list from the cell's trim pins."""
    return ["IREF_CODE_LIST=" + ",".join(str(c) for c in codes())]


# ---- measurements -------------------------------------------------------------------------------

def code_point(r):
    """One code's operating point: the outputs, the cell's own current (VDD less what IPD delivers
    to the PD) and the core branch current (own less ILO and IHI, over the inner branches: the two
    core branches and the cascode's bias leg at its netlist ratio)."""
    own = -r["i_vdd"] - r["ipd"]
    return {"code": int(r["code"]), "ilo": r["ilo"], "ihi": r["ihi"], "ipd": r["ipd"], "own": own,
            "core": (own - r["ilo"] - r["ihi"]) / mirror()["inner"], "vr": r.get("vr"), "vkick": r.get("vkick"),
            "seed": int(r["seed"])}


def steps(points, key):
    """Step of each code over the one below, in % (monotonic: every step > 0)."""
    v = [p[key] for p in sorted(points, key=lambda p: p["code"])]
    return [(b / a - 1.0) * 100.0 for a, b in zip(v[:-1], v[1:])]


def codes_summary(points, corner):
    """Per corner: steps, range, LSB, own current, the hand law and the trim law code by code."""
    pts = sorted(points, key=lambda p: p["code"])
    nom = next(p for p in pts if p["code"] == code_nom())
    out = {"points": pts}
    st = {k: steps(pts, k) for k in OUTPUTS}
    out["steps"] = st
    out["step_min"] = min(min(v) for v in st.values())
    out["step_max"] = max(max(v) for v in st.values())
    out["range"] = {k: pts[-1][k] / pts[0][k] for k in OUTPUTS}
    out["lsb_mean"] = float(np.mean(st["ihi"]))
    out["own_max"] = max(p["own"] for p in pts)
    if corner:
        for p in pts:
            p["hand"] = hand_current(p["code"], corner["res"], float(corner["temp"]))
            p["ratio"] = p["core"] / p["hand"]
            # the trim law: I(code)/I(nom) by hand (R(nom)/R(code)) against the simulated ratio
            p["law_hand"] = p["hand"] / hand_current(code_nom(), corner["res"], float(corner["temp"]))
            p["law_sim"] = p["core"] / nom["core"]
            p["law_err"] = (p["law_sim"] / p["law_hand"] - 1.0) * 100.0
        out["ratio_min"] = min(p["ratio"] for p in pts)
        out["ratio_max"] = max(p["ratio"] for p in pts)
        out["law_err_max"] = max(abs(p["law_err"]) for p in pts)
    return out


def settle(path, t_ramp, target, pct=COND["iref_settle_pct"]):
    """Time after the ramp's end from which the ILO current stays within pct % of target (the
    operating point); inf when the run ends outside that band (the reference did not start)."""
    d = np.loadtxt(path)
    t, i = d[:, 0], d[:, 1]
    out = np.abs(i - target) > pct / 100.0 * abs(target)
    if out[-1]:
        return {"settle": math.inf, "i_end": float(i[-1]), "target": target, "t_start": None}
    last = np.where(out)[0]
    t_in = float(t[last[-1] + 1]) if len(last) else float(t[0])
    # when the reference started: from then on ILO stays above half its operating point
    low = np.where(i < 0.5 * target)[0]
    return {"settle": max(0.0, t_in - t_ramp), "i_end": float(i[-1]), "target": target,
            "t_start": float(t[low[-1] + 1]) if len(low) else float(t[0])}


def line(recs):
    """%/V of each output from the line sweep's ends, against its value at the nominal VDD."""
    pts = {r["vdd"]: r for r in recs if r.get("run") == "line"}
    lo, hi = pts[COND["iref_line_v_lo"]], pts[COND["iref_line_v_hi"]]
    mid = next(r for v, r in pts.items() if v not in (COND["iref_line_v_lo"], COND["iref_line_v_hi"]))
    dv = COND["iref_line_v_hi"] - COND["iref_line_v_lo"]
    return {k: (hi[k] - lo[k]) / mid[k] / dv * 100.0 for k in OUTPUTS}


def temp_sweep(recs, res_section):
    """I against temperature with the hand PTAT law beside it (rppd's tempco from the kit)."""
    pts = sorted((r for r in recs if r.get("run") == "temp"), key=lambda r: r["temp"])
    k_ilo = mirror()["ilo"]
    for p in pts:
        p["ilo_hand"] = hand_current(int(p["code"]), res_section, p["temp"]) * k_ilo
    t = np.array([p["temp"] for p in pts])
    i = np.array([p["ilo"] for p in pts])
    i27 = float(np.interp(27.0, t, i))
    return {"points": pts, "ratio_hot_cold": float(i[-1] / i[0]),
            "tc_ppm": float(np.polyfit(t, i, 1)[0] / i27 * 1e6),
            "hand_ratio_hot_cold": pts[-1]["ilo_hand"] / pts[0]["ilo_hand"]}


def core_point(r):
    """The budget of one core run: each cell's supply, with the bias each takes from the
    reference moved to it (PD: its supply + IPD; VCO: its supply + its control current)."""
    total = -(r["i_vddr"] + r["i_vddp"] + r["i_vddv"])
    return {"code": int(r["code"]), "seed": int(r["seed"]), "total": total,
            "pd": -r["i_vddp"] + r["ipd"], "vco": -r["i_vddv"] + r["ihi"],
            "iref": -r["i_vddr"] - r["ipd"] - r["ihi"], "f_vco": 4.0 / (r["tb"] - r["ta"]),
            "ipd": r["ipd"], "ihi": r["ihi"]}


def measure_view(run_dir, view):
    """Every figure a view's runs support; absent benches are simply not in the result."""
    out = {"corners": {}}
    corners = {c["name"]: c for c in spec.corners("full", "all temps")}

    def each(bench, tag="nom", v=view):
        for d in sorted(glob.glob(os.path.join(run_dir, v, f"{bench}.*.{tag}"))):
            yield os.path.basename(d).split(".")[1], d, parse(os.path.join(d, "results.txt"))

    for c, d, recs in each("iref_codes"):
        out["corners"].setdefault(c, {})["codes"] = codes_summary(
            [code_point(r) for r in recs if r.get("run") == "codes"], corners.get(c))
    # start-up against the operating point of the same corner and code: the view's own codes
    # for the schematic and the extraction, the good schematic's for a planted fault (the
    # reference it should reach)
    ref_view = view if view in ("sch", "pex") else "sch"
    targets = {}
    for c, d, recs in each("iref_codes", v=ref_view):
        targets[c] = {int(r["code"]): r["ilo"] for r in recs if r.get("run") == "codes"}
    for c, d, recs in each("iref_startup"):
        res = []
        for r in recs:
            if r.get("run") != "startup":
                continue
            tgt = targets.get(c, {}).get(int(r["code"]))
            s = settle(os.path.join(d, r["file"]), r["t_ramp"], tgt) if tgt else {"settle": math.inf}
            res.append({"code": int(r["code"]), "t_ramp": r["t_ramp"], "file": os.path.join(d, r["file"]), **s})
        out["corners"].setdefault(c, {})["startup"] = res
    for c, d, recs in each("iref_line"):
        out["corners"].setdefault(c, {})["line"] = line(recs)
        mid = next(r for r in recs if r.get("run") == "line" and r["vdd"] not in (COND["iref_line_v_lo"], COND["iref_line_v_hi"]))
        out["corners"][c]["line_mid"] = {k: mid[k] for k in OUTPUTS}
        sw = sorted((r["vdd"], r["ilo"]) for r in recs if r.get("run") == "linesweep")
        if sw:
            v, i = np.array(sw).T
            out["corners"][c]["line_fit"] = {"ilo": float(np.polyfit(v, i, 1)[0] / np.interp(float(corners[c]["vdd"]), v, i) * 100.0),
                                             "points": len(sw)}
    for c, d, recs in each("iref_temp"):
        out["corners"].setdefault(c, {})["temp"] = temp_sweep(recs, corners[c]["res"])
    for c, d, recs in each("iref_pd_fs"):
        st = {int(r["v2"]): r for r in recs if r.get("run") == "fs"}
        out["corners"].setdefault(c, {})["pd_fs"] = {
            "ref": abs((st[1]["rp"] - st[1]["rn"]) - (st[-1]["rp"] - st[-1]["rn"])) / 2.0,
            "src": abs((st[1]["sp"] - st[1]["sn"]) - (st[-1]["sp"] - st[-1]["sn"])) / 2.0, "ipd": st[1]["ipd"]}
    for c, d, recs in each("core_current"):
        out["corners"].setdefault(c, {})["core"] = {int(r["code"]): core_point(r) for r in recs if r.get("run") == "core"}
    fs = {c: e["pd_fs"] for c, e in out["corners"].items() if "pd_fs" in e}
    if fs:
        spread = {}
        for k in ("ref", "src"):
            v = np.array([x[k] for x in fs.values()])
            spread[k] = {"min": float(v.min()), "max": float(v.max()), "spread_pct": float((v.max() - v.min()) / v.mean() * 100.0)}
        out["pd_fs_spread"] = spread
    corner = mc_corner(run_dir, view, "iref_codes", "mc")
    if corner:
        pts = [code_point(r) for r in load_parts(run_dir, view, "iref_codes", corner, "mc") if r.get("run") == "codes"]
        by_seed = {}
        for p in pts:
            by_seed.setdefault(p["seed"], []).append(p)
        samples = {s: codes_summary(v, None) for s, v in by_seed.items()}
        sig = {}
        for code in codes():
            v = np.array([p["ihi"] for p in pts if p["code"] == code])
            sig[code] = float(v.std(ddof=1) / v.mean() * 100.0) if len(v) > 1 else 0.0
        out["codes_mc"] = {"corner": corner, "n": len(samples), "sigma_pct": sig,
                           "step_min": min(s["step_min"] for s in samples.values()),
                           "step_max": max(s["step_max"] for s in samples.values()),
                           "own_max": max(s["own_max"] for s in samples.values())}
    corner = mc_corner(run_dir, view, "core_current", "mc")
    if corner:
        pts = [core_point(r) for r in load_parts(run_dir, view, "core_current", corner, "mc") if r.get("run") == "core"]
        worst = max(pts, key=lambda p: p["total"])
        out["core_mc"] = {"corner": corner, "n": len({p["seed"] for p in pts}), "worst": worst,
                          "mean_top": float(np.mean([p["total"] for p in pts if p["code"] == worst["code"]]))}
    return out


def figure(view, name):
    """Worst measured value of an iref row or gate (spec/spec.csv, spec/limits.csv) in one view."""
    cs = view.get("corners", {})
    if name == "core_current":
        v = [p["total"] for e in cs.values() for p in e.get("core", {}).values()]
        if view.get("core_mc"):
            v.append(view["core_mc"]["worst"]["total"])
        return max(v) * 1e6 if v else None
    if name == "ref_line_sensitivity":
        v = [abs(x) for e in cs.values() for x in e.get("line", {}).values()]
        return max(v) if v else None
    if name == "iref_settle_time":
        v = [s["settle"] for e in cs.values() for s in e.get("startup", [])]
        return max(v) if v else None
    key = {"iref_step_min": ("step_min", min), "iref_step_max": ("step_max", max),
           "iref_own_current": ("own_max", max), "iref_hand_ratio_min": ("ratio_min", min),
           "iref_hand_ratio_max": ("ratio_max", max), "iref_law_error": ("law_err_max", max)}.get(name)
    if key:
        v = [e["codes"][key[0]] for e in cs.values() if key[0] in e.get("codes", {})]
        if view.get("codes_mc") and key[0] in view["codes_mc"]:
            v.append(view["codes_mc"][key[0]])
        return key[1](v) if v else None
    return None


# ---- report sections ----------------------------------------------------------------------------

def plot_codes(bm, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.6))
    for view, style in (("sch", "o-"), ("pex", "x--")):
        for c, e in sorted(bm.get(view, {}).get("corners", {}).items()):
            cs = e.get("codes")
            if not cs:
                continue
            x = [p["code"] for p in cs["points"]]
            line, = ax.plot(x, [p["ihi"] * 1e9 for p in cs["points"]], style, ms=3, lw=1, label=f"{view} {c}")
            if view == "sch" and all("hand" in p for p in cs["points"]):
                k = mirror()["ihi"]
                ax.plot(x, [p["hand"] * k * 1e9 for p in cs["points"]], ":", color=line.get_color(), lw=1)
    ax.set_xlabel("trim code (T3..T0)")
    ax.set_ylabel("IHI [nA]  (dotted: hand UT*ln(K)/R(code) x mirror)")
    ax.grid(alpha=.3)
    ax.legend(fontsize=6, ncol=3)
    ax.set_title("iref: the VCO range's top end against the trim code")
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def plot_startup(bm, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    runs = (bm.get("sch", {}).get("corners", {}).get("tt") or {}).get("startup", [])
    fig, axs = plt.subplots(1, 2, figsize=(8.4, 3.6))
    for ax, tr in zip(axs, (COND["iref_t_ramp_fast"], COND["iref_t_ramp_slow"])):
        for r in runs:
            if abs(r["t_ramp"] - tr) > 1e-12 or not os.path.exists(r["file"]):
                continue
            d = np.loadtxt(r["file"])
            ax.plot(d[:, 0] * 1e6, d[:, 1] * 1e9, lw=1, label=f"ILO, code {r['code']}")
        if runs and os.path.exists(runs[0]["file"]):
            d = np.loadtxt(next(r["file"] for r in runs if abs(r["t_ramp"] - tr) < 1e-12))
            ax2 = ax.twinx()
            ax2.plot(d[:, 0] * 1e6, d[:, 2], "k:", lw=0.8)
            ax2.set_ylabel("VDD [V] (dotted)")
        top = max([abs(r["target"]) for r in runs if r.get("target")] or [1e-9])
        ax.set_ylim(-0.1 * top * 1e9, 1.25 * top * 1e9)
        ax.set_xlabel("t [us]")
        ax.set_ylabel("ILO [nA]")
        ax.set_title(f"tt, VDD ramp {tr*1e6:g} us", fontsize=9)
        ax.legend(fontsize=7, loc="lower right")
        ax.grid(alpha=.3)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def _f(x, scale=1.0, fmt="{:.1f}"):
    return "-" if x is None else fmt.format(x * scale)


def _t(x):
    return "never" if x is None or math.isinf(x) else f"{x*1e6:.2f} us"


def report(bm, run_dir, out_dir, mode):
    """iref's own report sections (markdown lines), its plots and the core current budget."""
    plot_codes(bm, os.path.join(out_dir, "iref_codes.png"))
    plot_startup(bm, os.path.join(out_dir, "iref_startup.png"))
    sch, pex = bm["sch"], bm.get("pex", {})
    st, mir, lim = structure(), mirror(), spec.limits("iref")
    L = [f"Conditions (spec/conditions.csv): VDD 3.3 V; outputs into {COND['iref_v_vco']:g} V (ILO, IHI: the VCO's "
         f"ICTL diode) and {COND['iref_v_pd']:g} V (IPD: the PD's IBIAS diode); untrimmed code {code_nom()}. From the "
         f"netlist: K = {st['K']:g}, {len(st['chain'])} rppd strips in the reference resistor, trim switches on "
         + ", ".join(f"bit {b}: {len(sw['strips'])} strips" for b, sw in sorted(st['switches'].items()))
         + f"; outputs ILO / IHI / IPD = {mir['ilo']:g} / {mir['ihi']:g} / {mir['ipd']:g} x the core branch.", "",
         "## Hand law against simulation, code by code", "",
         "Hand: I = UT*ln(K)/R(code) (both K-pair bulks on VSS, so n cancels: I*R = UT*ln(K) exactly in weak "
         "inversion); R(code) = the strips a high bit does not short, each at the kit's sheet resistance, heads "
         "and temperature coefficients for the corner (flow/kit.py). Simulated core current = (the cell's own "
         f"current - ILO - IHI)/{mirror()['inner']:g} (two core branches and the cascode's bias leg, netlist "
         "ratios). Trim law: I(code)/I(8) by hand (R(8)/R(code)) against simulation.", "",
         "| view | corner | I(0) .. I(8) .. I(15) core [nA] | sim/hand min..max | I*R at code 8 [mV] (UT*ln K) | "
         "trim law error max [%] | step min..max [%] | range I(15)/I(0) | own current max [nA] |",
         "|---|---|---|---|---|---|---|---|---|"]
    corners = {c["name"]: c for c in spec.corners("full", "all temps")}
    for view, name in ((sch, "sch"), (pex, "pex")):
        for c, e in sorted(view.get("corners", {}).items()):
            cs = e.get("codes")
            if not cs:
                continue
            p = cs["points"]
            nom = next(x for x in p if x["code"] == code_nom())
            ut = K_BOLTZ_Q * (float(corners[c]["temp"]) + 273.15)
            L.append(f"| {name} | {c} | {p[0]['core']*1e9:.1f} .. {nom['core']*1e9:.1f} .. {p[-1]['core']*1e9:.1f} | "
                     f"{cs['ratio_min']:.3f}..{cs['ratio_max']:.3f} | {_f(nom['vr'], 1e3, '{:.2f}')} ({ut*math.log(st['K'])*1e3:.2f}) | "
                     f"{cs['law_err_max']:.2f} | {cs['step_min']:.2f}..{cs['step_max']:.2f} | {cs['range']['ihi']:.3f} | "
                     f"{cs['own_max']*1e9:.0f} |")
    L += ["", f"Gates (spec/limits.csv): sim/hand in [{lim['iref_hand_ratio_min']['value']:g}, "
          f"{lim['iref_hand_ratio_max']['value']:g}]; trim law error <= {lim['iref_law_error']['value']:g} %; every "
          f"step in [{lim['iref_step_min']['value']:g}, {lim['iref_step_max']['value']:g}] % (monotonic); own "
          f"current <= {lim['iref_own_current']['value']*1e9:g} nA (goal 500 nA).", "",
          "![current per code](iref_codes.png)", "",
          "### Current per code (schematic, IHI in nA; ILO is 1/7 of it, IPD 32/7)", ""]
    rows = sorted((c, e["codes"]) for c, e in sch.get("corners", {}).items() if "codes" in e)
    if rows:
        L += ["| corner | " + " | ".join(str(k) for k in codes()) + " |", "|---|" + "---|" * len(codes())]
        for c, cs in rows:
            L.append(f"| {c} | " + " | ".join(f"{p['ihi']*1e9:.1f}" for p in cs["points"]) + " |")
    if pex.get("corners"):
        L += ["", "### Schematic against extracted layout, per code (IHI)", "",
              "| corner | code: sch / pex [nA] (shift %) |", "|---|---|"]
        for c, e in sorted(pex["corners"].items()):
            s0 = (sch["corners"].get(c) or {}).get("codes")
            if not (s0 and e.get("codes")):
                continue
            L.append(f"| {c} | " + "; ".join(f"{a['code']}: {a['ihi']*1e9:.2f}/{b['ihi']*1e9:.2f} ({(b['ihi']/a['ihi']-1)*100:+.2f})"
                                             for a, b in zip(s0["points"], e["codes"]["points"])) + " |")
    mc = sch.get("codes_mc")
    if mc:
        L += ["", f"Monte Carlo at {mc['corner']} ({mc['n']} samples): sigma of IHI per code "
              + ", ".join(f"{k}: {v:.2f} %" for k, v in sorted(mc["sigma_pct"].items(), key=lambda x: int(x[0])))
              + f"; over the samples step min {mc['step_min']:.2f} %, max {mc['step_max']:.2f} %, own current max "
              f"{mc['own_max']*1e9:.0f} nA."]
    L += ["", "## Start-up", "",
          f"VDD ramps from 0 to 3.3 V in {COND['iref_t_ramp_fast']*1e6:g} us and {COND['iref_t_ramp_slow']*1e6:g} us "
          "(uic: every node at 0), trim bits following VDD (code 15) or held low (code 0). Settled: ILO stays within "
          f"{COND['iref_settle_pct']:g} % of its operating point (the codes bench's dc value) from then on; "
          f"limit {lim['iref_settle_time']['value']*1e6:g} us after the ramp's end. Start: ILO first reaches half "
          "its operating point.", "",
          "| view | corner | code, ramp: settled after the ramp's end (started at VDD's t) |", "|---|---|---|"]
    for view, name in ((sch, "sch"), (pex, "pex")):
        for c, e in sorted(view.get("corners", {}).items()):
            if e.get("startup"):
                L.append(f"| {name} | {c} | " + "; ".join(
                    f"{r['code']}, {r['t_ramp']*1e6:g} us: {_t(r['settle'])} (start {_t(r.get('t_start'))})"
                    for r in e["startup"]) + " |")
    L += ["", "![start-up](iref_startup.png)", "",
          "## Line and temperature", ""]
    ln = [(c, e["line"]) for c, e in sorted(sch.get("corners", {}).items()) if "line" in e]
    if ln:
        L += [f"Line sensitivity, VDD {COND['iref_line_v_lo']:g} -> {COND['iref_line_v_hi']:g} V at code {code_nom()} "
              "(%/V of the value at 3.3 V): " + "; ".join(
                  f"{c} " + ", ".join(f"{k.upper()} {v:.2f}" for k, v in x.items()) for c, x in ln), ""]
    for c, e in sorted(sch.get("corners", {}).items()):
        t = e.get("temp")
        if t:
            L.append(f"- {c}: ILO from {t['points'][0]['ilo']*1e9:.2f} nA at {t['points'][0]['temp']:g} C to "
                     f"{t['points'][-1]['ilo']*1e9:.2f} nA at {t['points'][-1]['temp']:g} C: x{t['ratio_hot_cold']:.3f} "
                     f"(hand PTAT law with rppd's tempco x{t['hand_ratio_hot_cold']:.3f}), {t['tc_ppm']:.0f} ppm/K at 27 C.")
    # the measurement file's keys are strings (JSON)
    drift = {c: e["core"][str(code_nom())]["f_vco"] for c, e in sch.get("corners", {}).items()
             if str(code_nom()) in e.get("core", {})}
    L += ["", "PTAT by design (I = UT*ln(K)/R). What it does: the PD's full scale I*R_load goes as T (its "
          "input's n*UT scale goes as T too, so gm*R = I*R/(2*n*UT) stays flat); the VCO's f at a range end "
          "rises with T both through the current and through the clamp's falling dV."]
    t = (sch.get("corners", {}).get("tt") or {}).get("temp")
    if t:
        lo, hi = t["points"][0], t["points"][-1]
        load = next(i for i in netlist.instances(os.path.join(spec.ROOT, "cells", "gilbert_pd", "gilbert_pd.spice"),
                                                 "gilbert_pd") if i["model"] == "rppd")["params"]
        r = [kit.rppd_resistance(load["w"], load["l"], "res_typ", x["temp"]) for x in (lo, hi)]
        L.append(f"PD full scale from the reference (IPD times the PD's rppd loads with the kit's tempco), tt: "
                 f"x{hi['ipd'] * r[1] / (lo['ipd'] * r[0]):.3f} from {lo['temp']:g} to {hi['temp']:g} C, against "
                 f"T's own x{(hi['temp'] + 273.15) / (lo['temp'] + 273.15):.3f}.")
    if {"tt", "tt_m40", "tt_125"} <= set(drift):
        L.append(f"VCO f at IHI, code {code_nom()}, on the reference (core bench): -40 C {drift['tt_m40']*1e-3:.1f} kHz, "
                 f"27 C {drift['tt']*1e-3:.1f} kHz, 125 C {drift['tt_125']*1e-3:.1f} kHz: "
                 f"{(drift['tt_125'] - drift['tt_m40']) / drift['tt'] * 100:.0f} % of f(27 C) from -40 to 125 C "
                 "(vco.md gives the VCO's own drift at a fixed current).")
    fs = sch.get("pd_fs_spread")
    if fs:
        L += ["", "## The PD biased from the reference", "",
              f"Full scale I*R (half the output step when the lower pair flips, quad held) at code {code_nom()}, "
              "every corner: from the reference (IPD) and from the bench source "
              f"({COND['pd_ibias']*1e6:g} uA). The reference's current goes as 1/R_rppd, so I*R_load tracks.", "",
              "| corner | IPD [nA] | full scale from the reference [mV] | from the bench source [mV] |", "|---|---|---|---|"]
        for c, e in sorted(sch["corners"].items()):
            if "pd_fs" in e:
                x = e["pd_fs"]
                L.append(f"| {c} | {x['ipd']*1e9:.1f} | {x['ref']*1e3:.2f} | {x['src']*1e3:.2f} |")
        L += ["", f"Spread (max - min)/mean over the corners: {fs['ref']['spread_pct']:.2f} % from the reference against "
              f"{fs['src']['spread_pct']:.2f} % from the bench source. The trim code moves it as it moves the "
              "current (the VCO's trim sets the code)."]
    L += ["", "## Core current budget (core_current)", "",
          f"benches/core_current.spice: the reference, the PD and the VCO, each on its own supply source; the PD's "
          f"IBIAS from IPD, the VCO's ICTL from IHI, ILO into a sink. Code {int(COND['core_code'])} (every bit high: "
          f"the most current any trim gives) and code {code_nom()}; averages over the last "
          f"{COND['core_t_avg']*1e6:g} us of {COND['core_t_run']*1e6:g} us.", "",
          "| view | corner | code | reference [uA] | PD [uA] | VCO [uA] (f [kHz]) | total [uA] |", "|---|---|---|---|---|---|---|"]
    for view, name in ((sch, "sch"), (pex, "pex")):
        for c, e in sorted(view.get("corners", {}).items()):
            for code, p in sorted(e.get("core", {}).items(), key=lambda x: -int(x[0])):
                L.append(f"| {name} | {c} | {code} | {p['iref']*1e6:.3f} | {p['pd']*1e6:.3f} | {p['vco']*1e6:.3f} "
                         f"({p['f_vco']*1e-3:.0f}) | {p['total']*1e6:.3f} |")
    cm = sch.get("core_mc")
    if cm:
        w = cm["worst"]
        L += ["", f"Monte Carlo at {cm['corner']} ({cm['n']} samples): worst total {w['total']*1e6:.3f} uA (seed "
              f"{w['seed']}, code {w['code']}: reference {w['iref']*1e6:.3f}, PD {w['pd']*1e6:.3f}, VCO "
              f"{w['vco']*1e6:.3f} uA); mean at that code {cm['mean_top']*1e6:.3f} uA. Goal 2 uA, brief 8 uA."]
    L.append("")
    return L
