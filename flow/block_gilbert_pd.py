"""gilbert_pd: the phase detector's own measurement functions and hand analysis.

Each function takes parsed RESULT records (dicts) and returns plain numbers; the ngspice decks
print, this file measures, flow/check.py judges against spec/. The hand analysis takes the bench
conditions from spec/conditions.csv, device sizes from the cell netlist (flow/netlist.py) and
resistor values from the kit's model files (flow/kit.py): nothing it uses is read back from the
simulation it is held against, unless a function says so.
"""
import glob
import math
import os

import numpy as np

import kit
import netlist
import spec
from measure import load_parts, mc_corner, parse

COND = spec.conditions()
PHI_LO, PHI_HI = 10.0, 170.0      # pd_linearity window of the brief (degrees)
FC = 1.0 / COND["pd_period"]      # carrier of the modulator bench (the PD drive frequency)
FM = COND["mod_fm"]               # modulating tone
VM = COND["mod_vm"]               # its amplitude, V peak differential
A1 = COND["pd_v1_hi"] - COND["pd_v1_lo"]      # carrier amplitude, V peak differential
CELL = "gilbert_pd"
SCH = os.path.join(spec.ROOT, "cells", CELL, CELL + ".spice")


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
    wl = netlist.w_over_l
    diode = [i for i in insts if i["model"].endswith("nmos") and i["nodes"][0] == i["nodes"][1] == "IBIAS"]
    out = [i for i in insts if i["model"].endswith("nmos") and i["nodes"][1] == "IBIAS" and i["nodes"][0] == "TAIL"]
    if len(diode) != 1 or len(out) != 1:
        raise ValueError("tail mirror not found (one IBIAS diode, one IBIAS->TAIL device)")
    return wl(out[0]) / wl(diode[0])


def load_resistance(insts, node, section, top="VDD"):
    """Hand resistance of the rppd chain from node up to VDD: each strip's kit value at the res
    section (flow/kit.py) from its netlist w and l, summed along the series chain."""
    return sum(kit.rppd_resistance(i["params"]["w"], i["params"]["l"], section) / i["params"].get("m", 1.0)
               for i, _, _ in netlist.series_chain(insts, node, top))


def hand_full_scale(res_section, path=SCH):
    """Full scale I*R of the switched transfer (ref 000 eq. 9-39) by hand: the bench's IBIAS
    (spec/conditions.csv) times the netlist's mirror ratio, times the mean of the two loads from
    the kit's rppd values. res_section: the corner's cornerRES.lib section."""
    insts = netlist.instances(path, CELL)
    i_tail = COND["pd_ibias"] * mirror_ratio(insts)
    r = 0.5 * (load_resistance(insts, "OUTP", res_section) + load_resistance(insts, "OUTN", res_section))
    return {"i_tail": i_tail, "r_load": r, "full_scale": i_tail * r,
            "supply": COND["pd_ibias"] + i_tail}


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



def figure(view, rid):
    """Worst measured value of a gilbert_pd row in one view's measurements, or None."""
    if rid == "pd_linearity":
        v = [c["sweep"]["pd_linearity"] for c in view.get("corners", {}).values() if "sweep" in c]
        return max(v) if v else None
    if rid == "pd_offset":
        mc = view.get("offset_mc")
        return abs(mc["worst"]) if mc else None
    if rid == "mod_feedthrough":
        mc = view.get("modulator", {}).get("square", {}).get("mc")
        return mc["worst"] if mc else None
    return None


# ---- the report's block sections (flow/report.py writes the header, rows, faults, sign-off) ----

def plot(meas, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax, ax2) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True,
                                  gridspec_kw={"height_ratios": [2, 1]})
    for view, style in (("sch", "o"), ("pex", "x")):
        for corner, c in meas.get(view, {}).get("corners", {}).items():
            s = c.get("sweep")
            if not s:
                continue
            lab = f"{view} {corner}"
            ax.plot(s["phases"], [1e3 * v for v in s["vav"]], style, ms=4, label=lab)
            dev = [100 * (v - i) / s["full_scale"] for v, i in zip(s["vav"], s["ideal"])]
            ax2.plot(s["phases"], dev, style + "-", ms=3, label=lab)
    tt = meas["sch"]["corners"]["tt"]["sweep"]
    ax.plot(tt["phases"], [1e3 * v for v in tt["ideal"]], "k-", lw=1, label="I*R*(2phi/pi-1), tt")
    ax.set_ylabel("average V(OUTP)-V(OUTN) [mV]")
    ax.legend(fontsize=7)
    ax.grid(alpha=.3)
    lim = spec.row("pd_linearity").limit
    for y in (lim, -lim):
        ax2.axhline(y, color="r", lw=.8)
    ax2.axvspan(0, 10, color="0.9"); ax2.axvspan(170, 180, color="0.9")
    ax2.set_ylabel("deviation [% FS]")
    ax2.set_xlabel("phase phi [deg]")
    ax2.grid(alpha=.3)
    fig.suptitle("gilbert_pd large-signal phase sweep (both inputs square)")
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def conditions_line(meas):
    """The bench conditions, from spec/ (never typed here)."""
    c = spec.conditions()
    corners = spec.corners("full", "all")
    vdd = sorted({float(x["vdd"]) for x in corners})
    temp = sorted({float(x["temp"]) for x in corners})
    v1cm, v2cm = (c["pd_v1_lo"] + c["pd_v1_hi"]) / 2, (c["pd_v2_lo"] + c["pd_v2_hi"]) / 2
    ratio = mirror_ratio(netlist.instances(SCH, CELL))
    return (f"Conditions (spec/conditions.csv, spec/corners.csv): VDD {'/'.join(f'{v:g}' for v in vdd)} V, "
            f"{'/'.join(f'{t:g}' for t in temp)} C, {c['pd_ibias']*1e6:g} uA into IBIAS "
            f"({c['pd_ibias']*ratio*1e6:g} uA tail by the netlist's {ratio:g}:1 mirror), square drive at "
            f"{1e-3/c['pd_period']:g} kHz with {c['pd_t_edge']*1e9:g} ns edges, V1 {v1cm:g} V +-{(c['pd_v1_hi']-v1cm):g} V and "
            f"V2 {v2cm:g} V +-{(c['pd_v2_hi']-v2cm):g} V per side; modulator V2 sine {c['mod_vm']*1e3:g} mV peak "
            f"differential at {c['mod_fm']*1e-3:g} kHz.")


def report(bm, run_dir, out_dir, mode):
    """gilbert_pd's own report sections (markdown lines) and its plot, from its measurements bm."""
    import check
    png = os.path.join(out_dir, "pd_phase_sweep.png")
    plot(bm, png)
    sch, pex = bm["sch"], bm.get("pex", {})
    L = [conditions_line(bm), ""]
    L += ["## Figures per corner", "",
          "I and R are each corner's own tail current and mean load resistance from the operating point "
          "of the two switch states; the ideal line is I*R*(2*phi/pi - 1) "
          "(ref 000_683f865c993cb302.txt, eq. 9-39). FS sim = half the swing of the simulated sweep from "
          "0 to 180 deg; FS hand = IBIAS (spec/conditions.csv) x the netlist's mirror ratio x the loads "
          "from the kit's rppd sheet and head resistance of the corner's cornerRES.lib section "
          "(flow/kit.py). Supply = current from VDD (the tail) plus the current drawn by IBIAS.", "",
          "| corner | res section | I tail [uA] | R_a [kohm] | R_b [kohm] | FS sim / hand [mV] | "
          "linearity [% FS] (at phi) | offset nominal sim / hand [deg] | supply sim / hand [uA] |",
          "|---|---|---|---|---|---|---|---|---|"]
    sections = {c["name"]: c["res"] for c in spec.corners("full")}
    edge = {}
    for view, name in ((sch, "sch"), (pex, "pex")):
        for corner, c in view.get("corners", {}).items():
            s, o = c.get("sweep"), c.get("offset_nominal")
            if not s:
                continue
            h = hand_full_scale(sections[corner])
            he = (o or {}).get("hand_edge") or edge.get(corner)
            if name == "sch" and he:
                edge[corner] = he
            off = f"{o['offset']:.3f} / {o['hand'] + he['offset']:.3f}" if o and he else "-"
            L.append(f"| {corner}{' (extracted)' if name == 'pex' else ''} | {sections[corner]} | "
                     f"{s['i_tail']*1e6:.3f} | {s['r_a']/1e3:.2f} | {s['r_b']/1e3:.2f} | "
                     f"{check.fmt(s['sim_full_scale'] and s['sim_full_scale']*1e3)} / {h['full_scale']*1e3:.2f} | "
                     f"{s['pd_linearity']:.3f} ({s['worst_phase']:g}) | {off} | "
                     f"{s['supply']*1e6:.3f} / {h['supply']*1e6:.3f} |")
    L += ["", "Offset hand = static term from the two load drops + the edge term estimated from the "
          "capacitances at X1 of the schematic's operating point (flow/py hand_edge_offset; the "
          "extracted rows reuse the schematic's estimate, which does not know the layout's junction areas "
          "and wiring)."]
    if "tt" in edge:
        e = edge["tt"]
        L.append(f"At tt: C_gd {e['c_gd']*1e15:.1f} fF, C_X {e['c_x']*1e15:.1f} fF, dV_X {e['dv_x']*1e3:.0f} mV, "
                 f"charge per edge {e['q_edge']*1e15:.1f} fC, edge term {e['offset']:.3f} deg.")
    L += ["", f"![phase sweep]({os.path.basename(png)})", ""]

    L += ["## Static phase offset, Monte Carlo (kit *_mismatch sections, `setseed N` + `reset`)", "",
          "| view | corner | samples | seeds | mean [deg] | sigma [deg] | worst [deg] | sim - static hand: "
          "mean, spread [deg] |", "|---|---|---|---|---|---|---|---|"]
    for name, view in (("schematic", sch), ("extracted", pex)):
        mc = view.get("offset_mc")
        if mc:
            seeds = sorted(int(k) for k in mc["samples"])
            res = [x["offset"] - x["hand"] for x in mc["samples"].values()]
            L.append(f"| {name} | {mc['corner']} | {len(seeds)} | {seeds[0]}..{seeds[-1]} | {mc['mean']:.3f} | "
                     f"{mc['sigma']:.3f} | {mc['worst']:.3f} | {sum(res)/len(res):.3f}, {max(res)-min(res):.3f} |")
    L += ["", "Static hand per sample: a hard-switched cell crosses zero where the two load drops balance, "
          "offset = 180*(drop_a/(drop_a+drop_b) - 1/2) deg. What is left, sim - static hand, is the edge "
          "term: the same in every sample (its spread), estimated by hand above.", ""]

    L += ["## Balanced modulator", "",
          "Hand analysis per sample from that sample's quasi-static DC transfers (V2D swept with the "
          "carrier held at each state, V1D swept with V2 held at each state; both differential at a fixed "
          "common mode; flow/py hand_modulator): with the square carrier the output is the V2 "
          "transfer of the carrier's state, with the sine the Gilbert cell's bilinear form A(V1d) + "
          "p(V2d)*B(V1d); the lines are their 2-D Fourier coefficients. For the square carrier the "
          "third-to-first ratio is A3/A1 of A_n = sin(n*pi/2)/(n*pi/4) (ref 000 eq. 9-34). The fault "
          "rows show where a fault leaves the quasi-static picture (the sine carrier crossing a "
          "mis-sized quad).", "",
          "| view | carrier | nominal feedthrough [dB] | MC worst sim / hand [dB] | MC mean [dB] | samples | "
          "worst |sim - hand| [dB] | third/first sim / hand | first sideband sim / hand [mV] |",
          "|---|---|---|---|---|---|---|---|---|"]
    for name, view in [("schematic", sch), ("extracted", pex)] + [
            (f"fault {k[6:]}", v) for k, v in bm.items() if k.startswith("fault_")]:
        for carrier, e in view.get("modulator", {}).items():
            nom = e.get("nominal", {}).get("samples", {}).get("0")
            mc = e.get("mc")
            worst = mc and min(mc["samples"].values(), key=lambda x: x["feedthrough_db"])
            dd = mc and max(abs(x["feedthrough_db"] - x["hand"]["feedthrough_db"]) for x in mc["samples"].values()
                            if x["hand"]["feedthrough_db"] < 60)
            ref = nom or worst
            L.append(f"| {name} | {carrier} | {check.fmt(nom and nom['feedthrough_db'])} | "
                     f"{check.fmt(mc and mc['worst'])} / {check.fmt(worst and worst['hand']['feedthrough_db'])} | "
                     f"{check.fmt(mc and mc['mean'])} | {len(mc['samples']) if mc else 0} | {check.fmt(dd)} | "
                     f"{ref['third_to_first']:.4f} / {ref['hand']['third_to_first']:.4f} | "
                     f"{ref['sideband1']*1e3:.3f} / {ref['hand']['sideband1']*1e3:.3f} |")
    vos = sch.get("modulator", {}).get("square", {}).get("vos")
    if vos:
        v0 = vos["samples"]["0"]
        L.append(f"\nA known {v0['vos']*1e3:g} mV offset on V2: simulated {check.fmt(v0['feedthrough_db'], 'dB')}, "
                 f"hand {check.fmt(v0['hand']['feedthrough_db'], 'dB')}.")
    L.append("")

    return L
