"""iref: the self-biased current reference's own measurement functions and hand analysis, and the
core's current budget (the reference's core bench holds the PD, the VCO and the VCO's buffer too).

The reference has four bias outputs (OUTPUTS): ILO and IHI (the VCO's control range ends), IPD
(the PD's IBIAS) and IVB (the VCO buffer's IB, cells/vco_buffer). The benches print RESULT lines:
the dc operating point per trim code (iref_codes), the start-up waveforms (iref_startup), line and
temperature sweeps, the PD's full scale from the reference (iref_pd_fs) and the supply currents of
the four cells together (core_current). The hand law is
I = UT*ln(K)/R(code): K from the netlist's K-pair widths, R(code) from the netlist's rppd strips
and trim switches with the kit's sheet resistance, heads and temperature coefficients
(flow/kit.py), UT = k*T/q; nothing of it is read back from the simulation it is held against.
"""
import functools
import glob
from fractions import Fraction
import math
import os
import re

import numpy as np

import kit
import netlist
import spec
from measure import load_parts, mc_corners, parse

COND = spec.conditions()
CELL = "iref"
SCH = os.path.join(spec.ROOT, "cells", CELL, CELL + ".spice")
K_BOLTZ_Q = 1.380649e-23 / 1.602176634e-19    # UT = k*T/q, V/K
OUTPUTS = ("ilo", "ihi", "ipd", "ivb")
# the outputs that bias a cell of the core whose current is that cell's, not the reference's own:
# IPD feeds the PD's tail mirror, IVB the VCO buffer's mirrors (ILO and IHI stay counted in the
# reference's own current, as the iref_own_current gate has always held them)
DELIVERED = ("ipd", "ivb")
BUF_SCH = os.path.join(spec.ROOT, "cells", "vco_buffer", "vco_buffer.spice")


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
    of every other pmos on that gate (the two core branches and the cascode's bias leg; every
    output's pmos, MVB included, is left out): the cell's own current less the outputs is inner
    times the core current."""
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
    """One code's operating point: the outputs, the cell's own current (VDD less what IPD and IVB
    deliver to the PD and the VCO buffer, DELIVERED) and the core branch current (own less ILO and
    IHI, over the inner branches: the two core branches and the cascode's bias leg at its netlist
    ratio)."""
    own = -r["i_vdd"] - sum(r[o] for o in DELIVERED)
    return {"code": int(r["code"]), **{o: r[o] for o in OUTPUTS}, "own": own,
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
    reference moved to it (PD: its supply + IPD; VCO: its supply + its control current IHI;
    buffer: its supply + IVB); the reference's share is what it draws less what it delivers."""
    total = -(r["i_vddr"] + r["i_vddp"] + r["i_vddv"] + r["i_vddb"])
    return {"code": int(r["code"]), "seed": int(r["seed"]), "total": total,
            "pd": -r["i_vddp"] + r["ipd"], "vco": -r["i_vddv"] + r["ihi"], "buf": -r["i_vddb"] + r["ivb"],
            "iref": -r["i_vddr"] - r["ipd"] - r["ihi"] - r["ivb"], "f_vco": 4.0 / (r["tb"] - r["ta"]),
            "ipd": r["ipd"], "ihi": r["ihi"], "ivb": r["ivb"]}


@functools.lru_cache(maxsize=None)
def buffer_tree(path=BUF_SCH):
    """The VCO buffer's bias devices by connection (cells/vco_buffer, not a block: read here, where
    the core bench biases it from IVB): the nmos diode on IB, the nmos that mirrors it into the pmos
    diode, that diode and the pmos sources it mirrors (the pull-ups)."""
    insts = netlist.instances(path, "vco_buffer")
    nmos = [i for i in insts if i["model"].endswith("nmos")]
    pmos = [i for i in insts if i["model"].endswith("pmos")]
    diode = next(i for i in nmos if i["nodes"][0] == i["nodes"][1] == "IB")
    feed = next(i for i in nmos if i["nodes"][1] == "IB" and i is not diode)
    pdiode = next(i for i in pmos if i["nodes"][0] == i["nodes"][1] == feed["nodes"][0])
    mirrored = [i for i in pmos if i["nodes"][1] == pdiode["nodes"][0] and i is not pdiode]
    return {"diode": diode, "feed": feed, "pdiode": pdiode, "mirrored": mirrored}


def buffer_hand_supply(i_b, path=BUF_SCH):
    """The buffer's whole current by hand at its pin current i_b (IVB): the pin current, the leg
    that feeds the pmos diode and the pull-ups it mirrors, at the netlist's W/L ratios (10 x i_b:
    1 + 1 + 4 + 4); the followers only pass the pull-ups' currents on to VSS."""
    t, wl = buffer_tree(path), netlist.w_over_l
    i_pb = i_b * wl(t["feed"]) / wl(t["diode"])
    return i_b + i_pb + sum(i_pb * wl(i) / wl(t["pdiode"]) for i in t["mirrored"])


# ---- Pelgrom: each Monte Carlo sigma by hand, from the kit's mismatch parameters ------------------
# sigma(VT) of every device from the kit's *_mismatch cards and the netlist's W*L (kit.mos_sigma_vt),
# sigma(R) of every strip from the rppd card (kit.rppd_sigma_r), and each device's gm/Id at the
# nominal operating point of the same corner and code (the probe's run=codesop line of the nominal
# run): nothing of it comes from the Monte Carlo it is held against.
# Left out, each under 0.1 % of the output in quadrature (measured one device at a time at tt, code
# 8, 400 seeds): the beta draws (factuo, 0.5 %/sqrt(W*L)), the cascode MC2 and its bias leg, the trim
# switches and the start-up devices.
PELGROM_TOL = 1.15     # the hand estimate's own allowance (its coefficients came within 3 % of the
                       # simulated ones device by device, tt code 8); the sampling spread adds to it
SLOPE_BAND = (0.8, 1.25)   # per-sample check: simulated against predicted deviation, a factor 2 outside

def pelgrom_devices(path=SCH):
    """The devices that set the outputs, by connection: the K pair (diode, K device), the pmos
    diode on N2 and the pmos that feeds the K pair's diode, each output's pmos; keyed by the
    probe's names (the instance name less its X, lower case)."""
    st = structure(path)
    insts = netlist.instances(path, CELL)
    pmos = [i for i in insts if i["model"].endswith("pmos")]
    pdiode = next(i for i in pmos if i["nodes"][0] == i["nodes"][1])
    feed = next(i for i in pmos if i["nodes"][1] == pdiode["nodes"][0] and i["nodes"][0] == st["diode"]["nodes"][0])
    out = {"n1": st["diode"], "n2": st["k"], "p1": pdiode, "p2": feed}
    for o in OUTPUTS:
        out[o] = next(i for i in pmos if i["nodes"][1] == pdiode["nodes"][0] and i["nodes"][0] == o.upper())
    return out


def probe_key(inst):
    return inst["name"][1:].lower()


def sigma_vt(inst):
    p = inst["params"]
    return kit.mos_sigma_vt(inst["model"], p["w"], p["l"], p.get("m", 1.0))


def sigma_r(code, path=SCH):
    """sigma(dR/R) of the reference resistor at a code: the strips in the path, each its own draw."""
    st = structure(path)
    shorted = {n for b, sw in st["switches"].items() if (code >> b) & 1 for n in sw["strips"]}
    strips = [c["inst"] for c in st["chain"] if c["inst"]["name"] not in shorted]
    r = [s["params"]["l"] / s["params"]["w"] for s in strips]          # equal sheets: R ~ l/w
    s = [kit.rppd_sigma_r(x["params"]["w"], x["params"]["l"], x["params"].get("m", 1.0)) for x in strips]
    return math.sqrt(sum((a * b) ** 2 for a, b in zip(r, s))) / sum(r)


def pelgrom_terms(op, vr, code, path=SCH):
    """dI/I per volt of each device's threshold draw, for the core current and each output, from
    the nominal op (gm/Id) of that code. The beta multiplier: MN1 (diode) and MN2 (K device, source
    on R at VS = I*R) carry the same current up to the pmos mirror's error eps; linearised,
    g1*(dVG - dVT1) = dI/I + eps and g2*(dVG - dVT2) - gs2*VS*(dI/I + dR/R) = dI/I, so
      dI/I = [g2*(dVT1 - dVT2) + (g2/g1)*eps - gs2*VS*dR/R] / (1 - g2/g1 + gs2*VS)
    (weak inversion: g1 = g2 = 1/(n*UT), gs2 = 1/UT, the denominator ln(K): dI/I = dVT/(n*UT*ln K)).
    eps = g_p2*(dVT_p1 - dVT_p2): the feed pmos against the pmos diode. An output mirrors the diode:
    dIo/Io = dI/I + g_o*(dVT_p1 - dVT_o). Returns {quantity: {device key: coefficient [1/V]}}."""
    d = pelgrom_devices(path)
    g = {k: op[f"gm_{probe_key(i)}"] / abs(op[f"id_{probe_key(i)}"]) for k, i in d.items()}
    k2 = probe_key(d["n2"])
    gs2 = (op[f"gm_{k2}"] + op[f"gmb_{k2}"] + op[f"gds_{k2}"]) / abs(op[f"id_{k2}"])
    den = 1.0 - g["n2"] / g["n1"] + gs2 * vr
    sn, sp = g["n2"] / den, g["p2"] * (g["n2"] / g["n1"]) / den
    core = {"n1": sn, "n2": -sn, "p1": sp, "p2": -sp}
    out = {"core": core, "r_gain": gs2 * vr / den}
    for o in OUTPUTS:
        out[o] = dict(core, p1=sp + g[o], **{o: -g[o]})
    return out


def pelgrom(op, vr, code, path=SCH):
    """sigma [%] of the core current and of each output at a code by hand (pelgrom_terms times each
    device's kit sigma(VT), the resistor's kit sigma), with the terms (% each) for the report."""
    d, t = pelgrom_devices(path), pelgrom_terms(op, vr, code, path)
    sr = sigma_r(code, path) * t["r_gain"]
    out = {}
    for q in ("core",) + OUTPUTS:
        terms = {probe_key(d[k]): abs(c) * sigma_vt(d[k]) * 100.0 for k, c in t[q].items()}
        terms["rppd"] = sr * 100.0
        out[q] = {"sigma_pct": math.sqrt(sum(v * v for v in terms.values())), "terms": terms}
    return out


def draw_check(samples, path=SCH):
    """The raw threshold draws of the devices that set the outputs, over the samples: each one's
    sample sigma against the kit's sigma(VT) (pooled, the ratio of rms z), and how many seeds
    drew a vector of draws some other seed drew too (0: every seed its own sample)."""
    d = pelgrom_devices(path)
    keys = [probe_key(i) for i in d.values()]
    z, vecs = [], []
    for s in samples.values():
        vecs.append(tuple(round(s["dvt"][k], 12) for k in keys))
        z += [s["dvt"][k] / sigma_vt(i) for k, i in zip(keys, d.values())]
    z = np.array(z)
    per = {k: {"sigma_mv": float(np.std([s["dvt"][k] for s in samples.values()], ddof=1) * 1e3) if len(samples) > 1 else 0.0,
               "kit_mv": sigma_vt(i) * 1e3} for k, i in zip(keys, d.values())}
    return {"devices": per, "z_rms": float(np.sqrt(np.mean(z ** 2))), "count": int(z.size),
            "repeated": len(vecs) - len(set(vecs))}


def pelgrom_core(op_core, op_ref, vr, nom, code, path=SCH):
    """sigma [%] of the core bench's total supply current by hand at a code: every branch's current
    (the nominal core run: the reference's inner branches and outputs, the PD's tail, the VCO's
    supply split over its pmos sources by the op's currents, the VCO buffer's supply split over its
    pmos diode's leg and its pull-ups likewise) times the dI/I per volt of each draw that moves it
    (pelgrom_terms for the reference's core and outputs; the PD's tail mirror, the VCO's and the
    buffer's nmos and pmos mirrors from their op gm/Id), summed per device, times the kit's
    sigma(VT) of that device; the reference resistor through the core current. op_core holds the
    core bench's coreop and bufop lines (core_ops). Returns sigma_pct, terms [%] and coefficients
    [1/V of total].
    Not exact, as for the VCO: the buffer's legs are split and their gm/Id taken at the op before
    the transient (the VCO at its balanced point), while the budget is the transient's average; the
    pull-ups' drains follow the VCO's swing, and what that does to their current (channel-length
    modulation) is in neither the split nor the coefficients. The buffer's beta draws are left out
    as the reference's are (PELGROM_TOL)."""
    import measure
    vco, pdm = measure.block_module("vco"), measure.block_module("gilbert_pd")
    d, t = pelgrom_devices(path), pelgrom_terms(op_ref, vr, code, path)

    def keyed(q):
        return {probe_key(d[k]): c for k, c in t[q].items()}

    def g(k):
        return op_core[f"gm_{k}"] / abs(op_core[f"id_{k}"])

    sigmas = {probe_key(i): sigma_vt(i) for i in d.values()}
    pd_n = [i for i in netlist.instances(pdm.SCH, pdm.CELL) if i["model"].endswith("nmos")]
    pd_diode = next(i for i in pd_n if i["nodes"][0] == i["nodes"][1] == "IBIAS")
    pd_tail = next(i for i in pd_n if i["nodes"][1] == "IBIAS" and i is not pd_diode)
    tree, btree = vco.bias_tree(), buffer_tree()
    vkey = lambda i: "vco_" + probe_key(i)
    pkey = lambda i: "pd_" + probe_key(i)
    bkey = lambda i: "buf_" + probe_key(i)
    for i in (pd_diode, pd_tail):
        sigmas[pkey(i)] = sigma_vt(i)
    for i in [tree["diode"], tree["feed"], tree["pdiode"]] + tree["mirrored"]:
        sigmas[vkey(i)] = sigma_vt(i)
    for i in [btree["diode"], btree["feed"], btree["pdiode"]] + btree["mirrored"]:
        sigmas[bkey(i)] = sigma_vt(i)
    inner = -nom["i_vddr"] - sum(nom[o] for o in OUTPUTS)
    gt = g(pkey(pd_tail))
    branches = [(inner, keyed("core"))] + [(nom[o], keyed(o)) for o in OUTPUTS]
    branches.append((-nom["i_vddp"], {**keyed("ipd"), pkey(pd_diode): gt, pkey(pd_tail): -gt}))
    def mirror_supply(t, key, fed, supply, leg0):
        """A cell's supply over its bias mirror's legs, in the op's split: the nmos diode on the
        pin fed from the reference (output fed) mirrored by t["feed"] into the pmos diode's leg,
        and each pmos source the diode mirrors. leg0 names the device whose op current stands for
        the diode's leg (the feed or the pmos diode: the same current)."""
        legs = [t[leg0]] + t["mirrored"]
        cur = {key(i): abs(op_core[f"id_{key(i)}"]) for i in legs}
        gn = g(key(t["feed"]))
        common = {**keyed(fed), key(t["diode"]): gn, key(t["feed"]): -gn}
        for i in legs:
            c = dict(common)
            if i is not t[leg0]:
                c[key(t["pdiode"])] = c.get(key(t["pdiode"]), 0.0) + g(key(i))
                c[key(i)] = -g(key(i))
            branches.append((supply * cur[key(i)] / sum(cur.values()), c))

    # the VCO's supply follows IHI: MN1's leg (the pmos diode MP0) and each pmos source MP0 mirrors
    mirror_supply(tree, vkey, "ihi", -nom["i_vddv"], "feed")
    # the buffer's supply follows IVB as the PD's tail follows IPD: MN1 (the feed) mirrors the IB
    # diode MN0 into the pmos diode MP0's leg, MP0 into each pull-up (10 x IVB with the pin current)
    mirror_supply(btree, bkey, "ivb", -nom["i_vddb"], "pdiode")
    total = sum(a for a, _ in branches)
    coef = {}
    for a, c in branches:
        for k, v in c.items():
            coef[k] = coef.get(k, 0.0) + a * v / total
    terms = {k: abs(v) * sigmas[k] * 100.0 for k, v in coef.items()}
    terms["rppd"] = sigma_r(code, path) * t["r_gain"] * 100.0          # through the core current: every branch
    return {"sigma_pct": math.sqrt(sum(v * v for v in terms.values())), "terms": terms, "coef": coef, "total": total}


def sigma_ratio_band(n, tol=None):
    """The band the ratio simulated/hand sigma must fall in with n samples: the 0.1 % and 99.9 %
    points of a sample sigma's spread, sqrt(chi2(n-1)/(n-1)) (Wilson-Hilferty), widened by the
    hand estimate's own tolerance PELGROM_TOL either way. 40 samples: about [0.58, 1.56] (a
    factor 2 either way falls outside); 8 samples: about [0.23, 2.2] (it does not: CI holds the
    hand coefficients sample by sample instead, sample_slope)."""
    from statistics import NormalDist
    tol = PELGROM_TOL if tol is None else tol
    k, z = n - 1, NormalDist().inv_cdf(0.999)
    q = [math.sqrt(max(0.0, 1.0 - 2.0 / (9 * k) + s * z * math.sqrt(2.0 / (9 * k))) ** 3) for s in (-1, 1)]
    return q[0] / tol, q[1] * tol


def sample_slope(sim, pred):
    """Least-squares slope of the simulated deviations of the samples against those predicted from
    each sample's own printed draws and the hand coefficients (an intercept takes the kit's mean
    shifts), and the rms residual against the simulated spread: slope 1 holds the coefficients."""
    sim, pred = np.asarray(sim, float), np.asarray(pred, float)
    if len(sim) < 3 or np.std(pred) == 0:
        return {"slope": None, "residual": None, "n": len(sim)}
    b, a = np.polyfit(pred, sim, 1)
    res = sim - (a + b * pred)
    return {"slope": float(b), "residual": float(np.std(res) / np.std(sim)), "n": len(sim)}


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
    # the Monte Carlo at each of its corners (selector mcs: tt and the two extremes in the full form)
    for corner in mc_corners(run_dir, view, "iref_codes", "mc"):
        out.setdefault("codes_mc", {})[corner] = codes_mc(run_dir, view, corner)
    for corner in mc_corners(run_dir, view, "core_current", "mc"):
        out.setdefault("core_mc", {})[corner] = core_mc(run_dir, view, corner)
    return out


def nominal(run_dir, view, bench, corner):
    """The records of a nominal run (tag nom) at a corner, or [] where it did not run."""
    path = os.path.join(run_dir, view, f"{bench}.{corner}.nom", "results.txt")
    return parse(path) if os.path.exists(path) else []


def ops(recs, run="codesop"):
    return {(int(r["seed"]), int(r["code"])): r for r in recs if r.get("run") == run}


def core_ops(recs):
    """The core bench's op lines per (seed, code): the PD's and VCO's mirrors (coreop) and the VCO
    buffer's (bufop, printed by the bench itself) in one record."""
    out = {k: dict(v) for k, v in ops(recs, "coreop").items()}
    for k, v in ops(recs, "bufop").items():
        out.setdefault(k, {}).update(v)
    return out


def codes_mc(run_dir, view, corner):
    """The codes over one corner's Monte Carlo: per sample the summary of codes_summary (monotonic:
    its smallest step > 0), the outputs at the codes 0, 8, 15 and the raw draws; per output and code
    the sigma over the samples; beside it the Pelgrom sigma from the nominal run's op at the same
    corner (schematic names: the schematic and its fault views), the draws against the kit's sigma
    and, sample by sample, IHI's deviation at the untrimmed code against the one its own draws give."""
    recs = load_parts(run_dir, view, "iref_codes", corner, "mc")
    pts = [code_point(r) for r in recs if r.get("run") == "codes"]
    op = ops(recs)
    by_seed = {}
    for p in pts:
        by_seed.setdefault(p["seed"], []).append(p)
    c8 = code_nom()
    samples = {}
    for s, v in sorted(by_seed.items()):
        sm = codes_summary(v, None)
        at = {p["code"]: p for p in v}
        samples[s] = {"step_min": sm["step_min"], "step_max": sm["step_max"], "own_max": sm["own_max"],
                      "monotonic": sm["step_min"] > 0,
                      **{f"{o}{c}": at[c][o] for o in OUTPUTS for c in (0, c8, max(codes())) if c in at}}
        if (s, c8) in op:
            samples[s]["dvt"] = {k[4:]: op[(s, c8)][k] for k in op[(s, c8)] if k.startswith("dvt_")}
    sig = {o: {c: float(np.std(v, ddof=1) / np.mean(v) * 100.0) if len(v) > 1 else 0.0
               for c in codes() for v in [[p[o] for p in pts if p["code"] == c]]} for o in OUTPUTS}
    out = {"n": len(samples), "seeds": sorted(samples), "sigma_pct": sig, "samples": samples,
           "monotonic": sum(1 for x in samples.values() if x["monotonic"]),
           "step_min": min(x["step_min"] for x in samples.values()),
           "step_max": max(x["step_max"] for x in samples.values()),
           "own_max": max(x["own_max"] for x in samples.values()),
           "band": sigma_ratio_band(len(samples))}
    nom = nominal(run_dir, view, "iref_codes", corner)
    nop, ncodes = ops(nom), {int(r["code"]): r for r in nom if r.get("run") == "codes"}
    if view != "pex" and nop:
        out["pelgrom"] = {c: pelgrom(nop[(0, c)], ncodes[c]["vr"], c) for c in (0, c8, max(codes())) if (0, c) in nop}
        out["ratio"] = {o: {c: sig[o][c] / out["pelgrom"][c][o]["sigma_pct"] for c in out["pelgrom"]} for o in OUTPUTS}
        if all("dvt" in x for x in samples.values()):
            out["draws"] = draw_check(samples)
            coef = {probe_key(pelgrom_devices()[k]): v for k, v in pelgrom_terms(nop[(0, c8)], ncodes[c8]["vr"], c8)["ihi"].items()}
            out["per_sample"] = sample_slope([x[f"ihi{c8}"] / ncodes[c8]["ihi"] - 1.0 for x in samples.values()],
                                             [sum(v * x["dvt"][k] for k, v in coef.items()) for x in samples.values()])
    return out


def core_mc(run_dir, view, corner):
    """The core current over one corner's Monte Carlo: per sample the total at each code, the worst
    sample, the mean and sigma at the code of the worst; the Pelgrom sigma of the total from the
    nominal runs' ops (core bench and codes bench at that corner and code) and, sample by sample,
    the total's deviation against the one predicted from the sample's measured reference currents
    and the printed draws of the PD's tail mirror, the VCO's mirrors and the VCO buffer's mirrors."""
    recs = load_parts(run_dir, view, "core_current", corner, "mc")
    pts = [core_point(r) for r in recs if r.get("run") == "core"]
    worst = max(pts, key=lambda p: p["total"])
    top = [p for p in pts if p["code"] == worst["code"]]
    tot = np.array([p["total"] for p in top])
    out = {"n": len({p["seed"] for p in pts}), "worst": worst, "mean_top": float(tot.mean()),
           "sigma_top_pct": float(tot.std(ddof=1) / tot.mean() * 100.0) if len(tot) > 1 else 0.0,
           "totals": {str(p["seed"]): p["total"] for p in top}, "band": sigma_ratio_band(len(top))}
    code = worst["code"]
    nom_core = {(int(r["code"])): r for r in nominal(run_dir, view, "core_current", corner) if r.get("run") == "core"}
    nop_core = core_ops(nominal(run_dir, view, "core_current", corner))
    nref = nominal(run_dir, view, "iref_codes", corner)
    nop_ref, ncodes = ops(nref), {int(r["code"]): r for r in nref if r.get("run") == "codes"}
    if view != "pex" and code in nom_core and (0, code) in nop_core and (0, code) in nop_ref:
        pel = pelgrom_core(nop_core[(0, code)], nop_ref[(0, code)], ncodes[code]["vr"], nom_core[code], code)
        out["pelgrom"] = {k: v for k, v in pel.items() if k != "coef"}
        out["ratio"] = out["sigma_top_pct"] / pel["sigma_pct"]
        # sample by sample: the reference's supply as measured, IPD, IHI and IVB as measured,
        # carried through the PD's tail, the VCO and the VCO buffer at their nominal ratios, plus
        # the tail's, the VCO mirrors' and the buffer mirrors' own draws times their coefficients
        n0 = core_point(nom_core[code])
        sop = core_ops(recs)
        own = {k for k in pel["coef"] if k.startswith(("pd_", "vco_", "buf_"))}
        fed = ("ipd", "ihi", "ivb")                                      # what the reference delivers
        sim, pred = [], []
        for p in top:
            o = sop.get((p["seed"], code))
            if o is None:
                break
            d = (p["iref"] + sum(p[k] for k in fed)) - (n0["iref"] + sum(n0[k] for k in fed))  # the reference's supply
            d += (n0["pd"] - n0["ipd"]) * (p["ipd"] / n0["ipd"] - 1.0)       # the PD's tail follows IPD
            d += (n0["vco"] - n0["ihi"]) * (p["ihi"] / n0["ihi"] - 1.0)      # the VCO's supply follows IHI
            d += (n0["buf"] - n0["ivb"]) * (p["ivb"] / n0["ivb"] - 1.0)      # the buffer's supply follows IVB
            d += pel["total"] * sum(pel["coef"][k] * o[f"dvt_{k}"] for k in own)
            sim.append(p["total"] / n0["total"] - 1.0)
            pred.append(d / n0["total"])
        else:
            out["per_sample"] = sample_slope(sim, pred)
    return out

def figure(view, name):
    """Worst measured value of an iref row or gate (spec/spec.csv, spec/limits.csv) in one view."""
    cs = view.get("corners", {})
    if name == "core_current":
        v = [p["total"] for e in cs.values() for p in e.get("core", {}).values()]
        v += [m["worst"]["total"] for m in view.get("core_mc", {}).values()]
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
        v += [m[key[0]] for m in view.get("codes_mc", {}).values() if key[0] in m]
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


def codes_mc_report(sch):
    """The codes' Monte Carlo at each corner (markdown lines): monotonic per sample, steps, own
    current, sigma of each output at codes 0, 8, 15 with the Pelgrom sigma beside it, the terms,
    the draws against the kit and the per-sample check."""
    mcs = sch.get("codes_mc") or {}
    if not mcs:
        return []
    c8, top = code_nom(), max(codes())
    some = next(iter(mcs.values()))
    L = ["", "### Monte Carlo of the codes (tt and the two extremes in the full form, tt in CI)", "",
         f"{some['n']} samples per corner (setseed {some['seeds'][0]}..{some['seeds'][-1]}, each corner with its own "
         "cornerMOShv/cornerRES/cornerCAP *_mismatch sections, the same seeds). Pelgrom: the hand sigma of each output "
         "from the kit's mismatch cards (delvto_mm/sqrt(W*L) of the K pair, the pmos mirror and the output device; "
         "rppd's smm_ terms of the strips in the path), the netlist's W and L, and gm/Id at the nominal run's op of "
         "the same corner and code (block_iref.pelgrom). The ratio sim/Pelgrom must lie in the band of a sample "
         "sigma's 0.1..99.9 % spread with that many samples, widened by the hand estimate's own "
         f"{(PELGROM_TOL - 1) * 100:.0f} %.", "",
         "| corner | samples | monotonic samples | step min..max [%] | own current max [nA] |", "|---|---|---|---|---|"]
    for c, m in mcs.items():
        L.append(f"| {c} | {m['n']} | {m['monotonic']} of {m['n']} | {m['step_min']:.2f}..{m['step_max']:.2f} | "
                 f"{m['own_max']*1e9:.0f} |")
    L += ["", f"| corner | output | sigma sim at code 0 / {c8} / {top} [%] | Pelgrom [%] | sim/Pelgrom at {c8} | band |",
          "|---|---|---|---|---|---|"]
    for c, m in mcs.items():
        for o in OUTPUTS:
            s = m["sigma_pct"][o]
            sg = lambda k: s.get(k, s.get(str(k)))
            pel = m.get("pelgrom") or {}
            pp = lambda k: (pel.get(k) or pel.get(str(k)) or {}).get(o, {}).get("sigma_pct")
            r = (m.get("ratio") or {}).get(o, {})
            rr = r.get(c8, r.get(str(c8)))
            L.append(f"| {c} | {o.upper()} | {sg(0):.2f} / {sg(c8):.2f} / {sg(top):.2f} | "
                     + " / ".join(_f(pp(k), 1, "{:.2f}") for k in (0, c8, top)) + f" | {_f(rr, 1, '{:.2f}')} | "
                     f"{m['band'][0]:.2f}..{m['band'][1]:.2f} |")
    L += ["", f"Pelgrom terms of IHI at code {c8} [% of IHI] (each device's kit sigma(VT) times its dI/I per volt):", ""]
    keys = None
    for c, m in mcs.items():
        pel = m.get("pelgrom") or {}
        t = (pel.get(c8) or pel.get(str(c8)) or {}).get("ihi")
        if not t:
            continue
        if keys is None:
            keys = list(t["terms"])
            L += ["| corner | " + " | ".join(k.upper() for k in keys) + " | total |", "|---|" + "---|" * (len(keys) + 1)]
        L.append(f"| {c} | " + " | ".join(f"{t['terms'][k]:.3f}" for k in keys) + f" | {t['sigma_pct']:.3f} |")
    for c, m in mcs.items():
        d, ps = m.get("draws"), m.get("per_sample")
        if d and ps and ps.get("slope") is not None:
            L.append(f"\n{c}: raw threshold draws of the {len(d['devices'])} devices over {m['n']} seeds: rms of "
                     f"draw/kit sigma {d['z_rms']:.3f} ({d['count']} draws), seeds that repeat another's draws: "
                     f"{d['repeated']}; IHI at code {c8} sample by sample against the deviation its own draws give: "
                     f"slope {ps['slope']:.3f} (band {SLOPE_BAND[0]:g}..{SLOPE_BAND[1]:g}), residual "
                     f"{ps['residual']*100:.1f} % of the spread.")
    return L


def core_mc_report(sch):
    """The core current's Monte Carlo at each corner (markdown lines)."""
    cms = sch.get("core_mc") or {}
    if not cms:
        return []
    L = ["", "Monte Carlo of the core current (tt and the two extremes in the full form, tt in CI; the worst sample is the row's figure). "
         "Pelgrom: every branch of the total (the reference's own branches and outputs, the PD's tail from IPD, "
         "the VCO's supply from IHI, the VCO buffer's supply from IVB) with the dI/I per volt of each draw that "
         "moves it (block_iref.pelgrom_core: gm/Id from the nominal runs' op at that corner and code), times the "
         "kit's sigma(VT); per sample, the total's deviation against the one predicted from the sample's measured "
         "reference currents and the printed draws of the PD's tail mirror, the VCO's mirrors and the buffer's "
         "mirrors.", "",
         "| corner | samples | worst total [uA] (seed, code) | mean [uA] | sigma [%] | Pelgrom [%] (largest terms) | "
         "sim/Pelgrom (band) | per-sample slope |", "|---|---|---|---|---|---|---|---|"]
    for c, m in cms.items():
        w, pel = m["worst"], m.get("pelgrom") or {}
        big = sorted((pel.get("terms") or {}).items(), key=lambda x: -x[1])[:3]
        ps = m.get("per_sample") or {}
        L.append(f"| {c} | {m['n']} | {w['total']*1e6:.3f} ({w['seed']}, {w['code']}) | {m['mean_top']*1e6:.3f} | "
                 f"{m['sigma_top_pct']:.2f} | {_f(pel.get('sigma_pct'), 1, '{:.2f}')} ("
                 + ", ".join(f"{k} {v:.2f}" for k, v in big) + f") | {_f(m.get('ratio'), 1, '{:.2f}')} "
                 f"({m['band'][0]:.2f}..{m['band'][1]:.2f}) | {_f(ps.get('slope'), 1, '{:.3f}')} |")
    L.append("\nGoal 2 uA, brief 8 uA.")
    return L


def report(bm, run_dir, out_dir, mode):
    """iref's own report sections (markdown lines), its plots and the core current budget."""
    plot_codes(bm, os.path.join(out_dir, "iref_codes.png"))
    plot_startup(bm, os.path.join(out_dir, "iref_startup.png"))
    sch, pex = bm["sch"], bm.get("pex", {})
    st, mir, lim = structure(), mirror(), spec.limits("iref")
    L = [f"Conditions (spec/conditions.csv): VDD 3.3 V; outputs into {COND['iref_v_vco']:g} V (ILO, IHI: the VCO's "
         f"ICTL diode; IVB: the VCO buffer's IB diode, an nmos diode like ICTL's) and {COND['iref_v_pd']:g} V (IPD: "
         f"the PD's IBIAS diode); untrimmed code {code_nom()}. From the "
         f"netlist: K = {st['K']:g}, {len(st['chain'])} rppd strips in the reference resistor, trim switches on "
         + ", ".join(f"bit {b}: {len(sw['strips'])} strips" for b, sw in sorted(st['switches'].items()))
         + "; outputs " + " / ".join(o.upper() for o in OUTPUTS) + " = "
         + " / ".join(f"{mir[o]:g}" for o in OUTPUTS) + " x the core branch.", "",
         "## Hand law against simulation, code by code", "",
         "Hand: I = UT*ln(K)/R(code) (both K-pair bulks on VSS, so n cancels: I*R = UT*ln(K) exactly in weak "
         "inversion); R(code) = the strips a high bit does not short, each at the kit's sheet resistance, heads "
         "and temperature coefficients for the corner (flow/kit.py). The cell's own current: VDD's less what "
         + " and ".join(o.upper() for o in DELIVERED) + " deliver to the cells they bias. Simulated core current = "
         f"(the cell's own current - ILO - IHI)/{mirror()['inner']:g} (two core branches and the cascode's bias leg, "
         "netlist ratios). Trim law: I(code)/I(8) by hand (R(8)/R(code)) against simulation.", "",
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
          "### Current per code (schematic, IHI in nA; "
          + ", ".join(f"{o.upper()} {Fraction(mir[o] / mir['ihi']).limit_denominator(64)}" for o in OUTPUTS if o != "ihi")
          + " of it)", ""]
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
    L += codes_mc_report(sch)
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
          f"benches/core_current.spice: the reference, the PD, the VCO and the VCO's buffer (cells/vco_buffer, its "
          f"inputs on the VCO's outputs, its outputs unloaded), each on its own supply source; the PD's IBIAS from "
          f"IPD, the VCO's ICTL from IHI, the buffer's IB from IVB, ILO into a sink. Each block's share holds the "
          f"bias it takes from the reference; the reference's is what it draws less what it delivers. "
          f"Code {int(COND['core_code'])} (every bit high: "
          f"the most current any trim gives) and code {code_nom()}; averages over the last "
          f"{COND['core_t_avg']*1e6:g} us of {COND['core_t_run']*1e6:g} us.", "",
          "| view | corner | code | reference [uA] | PD [uA] | VCO [uA] (f [kHz]) | buffer [uA] (IVB [nA]) | total [uA] |",
          "|---|---|---|---|---|---|---|---|"]
    for view, name in ((sch, "sch"), (pex, "pex")):
        for c, e in sorted(view.get("corners", {}).items()):
            for code, p in sorted(e.get("core", {}).items(), key=lambda x: -int(x[0])):
                L.append(f"| {name} | {c} | {code} | {p['iref']*1e6:.3f} | {p['pd']*1e6:.3f} | {p['vco']*1e6:.3f} "
                         f"({p['f_vco']*1e-3:.0f}) | {p['buf']*1e6:.3f} ({p['ivb']*1e9:.1f}) | {p['total']*1e6:.3f} |")
    L += core_mc_report(sch)
    L.append("")
    return L


# ---- Milestone 1's table from hand analysis (flow/confirm.py, reports/spec.md) -----------------

def hand_core(code, corner):
    """The core's supply by hand at a code and corner (benches/core_current.spice: ILO into a
    bench sink, IPD into the PD's IBIAS, IHI into the VCO's ICTL, IVB into the VCO buffer's IB):
    the reference's own branches (inner x I) and its outputs ILO, IHI, IPD, the PD's tail (IPD times
    its tail mirror, the PD's own hand full scale), the VCO's supply less the ICTL current it takes
    from the reference (block_vco.hand_supply) and the buffer's whole current, IVB included
    (buffer_hand_supply: IVB counted once, there).
    I = UT*ln(K)/R(code) at the corner's resistor section and temperature."""
    import measure
    pd, vco = measure.block_module("gilbert_pd"), measure.block_module("vco")
    cn = spec.corner(corner)
    i = hand_current(code, cn["res"], float(cn["temp"]))
    m = mirror()
    ilo, ihi, ipd, ivb = (m[o] * i for o in OUTPUTS)
    tail = ipd * pd.hand_full_scale(cn["res"], temp=float(cn["temp"]))["i_tail"] / COND["pd_ibias"]
    return {"total": i * m["inner"] + ilo + ihi + ipd + tail + vco.hand_supply(ihi) - ihi + buffer_hand_supply(ivb),
            "iref": i * m["inner"] + ilo + ihi, "pd": ipd + tail, "vco": vco.hand_supply(ihi),
            "buf": buffer_hand_supply(ivb)}


def hand_row(meas, rid):
    """The hand prediction of core_current at the corner and code where the schematic's core
    bench is worst (every corner run, -40 and 125 C included: the row holds at all of them)."""
    if rid != "core_current":
        return None
    cs = (meas.get(CELL) or {}).get("sch", {}).get("corners", {})
    pts = [(p["total"], c, int(code)) for c, e in cs.items() for code, p in e.get("core", {}).items()]
    if not pts:
        return None
    _, c, code = max(pts)
    h = hand_core(code, c)
    return {"value": h["total"] * 1e6, "corner": f"{c} code {code}",
            "how": "the reference's branches and outputs from UT*ln(K)/R(code) and its mirror ratios, the PD's "
                   "tail from IPD and its tail mirror, the VCO's hand supply at IHI (less IHI itself), the VCO "
                   "buffer's at IVB (its mirror ratios: 10 x IVB with IVB itself)"}


def mc_row(view, rid):
    """core_current's worst over the Monte Carlo samples alone (every corner run), or None."""
    if rid != "core_current":
        return None
    mc = view.get("core_mc")
    if not mc:
        return None
    es = [mc] if "worst" in mc else [x for x in mc.values() if isinstance(x, dict) and "worst" in x]
    return max(x["worst"]["total"] for x in es) * 1e6 if es else None
