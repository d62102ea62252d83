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
from measure import load_parts, mc_corners, parse

COND = spec.conditions()
PHI_LO, PHI_HI = COND["pd_phi_lo"], COND["pd_phi_hi"]   # pd_linearity window of the brief (degrees)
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


def offsets(recs, period=COND["pd_period"]):
    """pd_offset per sample: zero crossing minus 90 deg, with the static hand prediction beside it
    (and the edge-term estimate at the run's drive period where the run printed the capacitances
    it needs; its tail by hand: the run's bias current into IBIAS times the netlist's mirror ratio)."""
    out = {}
    ratio = mirror_ratio(netlist.instances(SCH, CELL))
    for seed in sorted({r["seed"] for r in recs}):
        rs = [r for r in recs if r["seed"] == seed]
        st = states(rs)
        pts = sorted((r["phase"], r["vav"]) for r in rs if "phase" in r)
        off = zero_crossing([p for p, _ in pts], [v for _, v in pts]) - 90.0
        out[int(seed)] = {"offset": float(off), "hand": hand_offset(st["drop_a"], st["drop_b"]),
                          "hand_edge": hand_edge_offset(rs, st["i_bias"] * ratio, period), **st}
    return out


# ---- the top of the PD's working range (pd_offset; spec/benches.csv pd_offset_mc top, topmc) ----
#
# In the core the PD's IBIAS is the reference's IPD and the VCO's ICTL comes from its IHI: two
# mirrors of one core branch, so IPD = (IPD/IHI) x IHI whatever the trim code. The VCO runs at f
# only where ICTL reaches its control current there, so at the range's top f_top (200 kHz) the
# tail is at least (IPD/IHI) x I_ctl(f_top): the trim code that just reaches f_top. The offset's
# edge term goes as f/I_tail, so that is the worst point of the working range (50..200 kHz, every
# code); the row is judged there on the schematic and the extracted view, nominal and Monte Carlo.
F_TOP = 1.0 / COND["pd_period_fast"]


def top_bias(sweep_recs):
    """IBIAS at the top of the working range: the VCO's control current at F_TOP from its f-vs-I
    sweep (benches/vco_sweep.spice at the run's corner and view) times the reference's IPD/IHI
    mirror ratio (its netlist). Returns (ibias, i_ctl, ratio)."""
    import block_iref
    import block_vco
    i_ctl = block_vco.i_at(block_vco.sweep_curve(sweep_recs), F_TOP)
    m = block_iref.mirror()
    return i_ctl * m["ipd"] / m["ihi"], i_ctl, m["ipd"] / m["ihi"]


def top_buffer_bias(i_ctl):
    """The VCO buffer's IB in the core at that point: the reference's IVB, IVB/IHI times I_ctl."""
    import block_iref
    m = block_iref.mirror()
    return i_ctl * m["ivb"] / m["ihi"]


def top_hand(o, sch_o):
    """Hand offset of a top-of-range run o: its own load drops' static term plus the edge charge of
    the schematic's run at the corner (sch_o; an extracted run prints no device capacitances) over
    this run's own tail (its IBIAS times the netlist's mirror ratio) and period."""
    he = o.get("hand_edge") or (sch_o or {}).get("hand_edge")
    if not he:
        return None
    i_tail = o["i_bias"] * mirror_ratio(netlist.instances(SCH, CELL))
    return o["hand"] - 180.0 * he["q_edge"] / (i_tail / F_TOP)


def bench_args(bench, corner, dut, needs):
    """The working range's top: a run that needs the VCO's sweep (the offset's and the phase sweep's
    ideal-square runs, the VCO-driven run) takes IBIAS from it, and the
    VCO-driven bench (pd_vco_drive) also the VCO's control current there and the buffer's IB, all
    three as the core's reference gives them."""
    if bench in ("pd_offset_mc", "pd_phase_sweep", "pd_vco_drive") and needs:
        ibias, i_ctl, _ = top_bias(parse(needs))
        args = [f"PD_IBIAS={ibias:.6g}"]
        if bench == "pd_vco_drive":
            args += [f"PD_VCO_ICTL={i_ctl:.6g}", f"VBUF_IBIAS={top_buffer_bias(i_ctl):.6g}"]
        return args
    return []


# ---- pd_linearity over the Monte Carlo: benches/pd_phase_sweep.spice with mc=1 ----
SWEEP_ZC = (45.0, 135.0)     # the sweep's own zero crossing: a line through its points in this range


def sweep_offset(phases, vav, lo=SWEEP_ZC[0], hi=SWEEP_ZC[1]):
    """Static offset from a phase sweep: the zero crossing of a line through its points from lo
    to hi deg (CI: 45/90/135; full: 50..130), minus 90 deg."""
    pts = [(p, v) for p, v in zip(phases, vav) if lo <= p <= hi]
    return float(zero_crossing([p for p, _ in pts], [v for _, v in pts]) - 90.0)


def sweep_mc(recs):
    """The phase sweep over the Monte Carlo of one corner: sweep() per seed (its own I and R), and
    the worst sample (pd_linearity is a max row: the largest), mean and sample sigma."""
    smp = {}
    for seed in sorted({r["seed"] for r in recs}):
        s = sweep([r for r in recs if r["seed"] == seed])
        smp[int(seed)] = {**{k: s[k] for k in ("pd_linearity", "worst_phase", "full_scale", "sim_full_scale",
                                               "i_tail", "r_a", "r_b", "vav")},
                          "offset_sweep": sweep_offset(s["phases"], s["vav"])}
    k = max(smp, key=lambda x: smp[x]["pd_linearity"])
    v = np.array([x["pd_linearity"] for x in smp.values()])
    return {"samples": smp, "phases": s["phases"], "worst": smp[k]["pd_linearity"], "worst_seed": k,
            "worst_phase": smp[k]["worst_phase"], "mean": float(v.mean()),
            "sigma": float(v.std(ddof=1)) if len(v) > 1 else 0.0, "n": int(len(v))}


def linearity_from_offset(mc, offset_mc, nominal_sweep, nominal_offset):
    """The Monte Carlo linearity predicted from the phase offset alone: a crossing moved by delta deg
    moves the line I*R*(2*phi/pi - 1) by delta/90 of full scale at every phase, so a sample's
    linearity is about 100*|delta|/90 plus what the nominal sweep has beside its own offset (its
    rounding, r0 = nominal linearity - 100*|nominal offset|/90; delta keeps the nominal's sign in
    every sample). delta from pd_offset_mc's sample of the same seed (another bench, points 84/90/96:
    predicted, ratio) and from the sweep's own crossing (predicted_sweep, ratio_sweep)."""
    r0 = nominal_sweep["pd_linearity"] - 100.0 * abs(nominal_offset["offset"]) / 90.0
    r0s = nominal_sweep["pd_linearity"] - 100.0 * abs(sweep_offset(nominal_sweep["phases"], nominal_sweep["vav"])) / 90.0
    out = {}
    for seed, s in mc["samples"].items():
        o = offset_mc.get(seed, offset_mc.get(str(seed)))
        if o is None:
            continue
        p = 100.0 * abs(o["offset"]) / 90.0 + r0
        ps = 100.0 * abs(s["offset_sweep"]) / 90.0 + r0s
        out[seed] = {"offset": o["offset"], "predicted": p, "ratio": s["pd_linearity"] / p,
                     "predicted_sweep": ps, "ratio_sweep": s["pd_linearity"] / ps,
                     "i_tail_offset_mc": o["i_tail"]}
    r = [x["ratio"] for x in out.values()]
    return {"rounding": r0, "rounding_sweep": r0s, "samples": out,
            "ratio_min": min(r) if r else None, "ratio_max": max(r) if r else None}


def linearity_mc_report(bm):
    """The report section of the phase sweep's Monte Carlo (markdown lines): per view and corner the
    samples, the worst linearity and its seed and phase, mean, sigma, and the check against the
    offset of the same seed."""
    rows = [(n, c, e) for n, k in (("schematic", "sch"), ("extracted", "pex"))
            for c, e in sorted(bm.get(k, {}).get("sweep_mc", {}).items())]
    if not rows:
        return []
    L = ["## Linearity, Monte Carlo (kit *_mismatch sections, `setseed N` + `reset`)", "",
         "benches/pd_phase_sweep.spice over the fixed seeds at each Monte Carlo corner; each sample's linearity "
         "as above (its own I and R). Check: a crossing moved by delta deg moves the whole line by delta/90 "
         "of full scale, so each sample should sit at 100*|delta|/90 + r0, delta the pd_offset_mc sample of the "
         "same seed and corner, r0 the nominal sweep's linearity less 100*|nominal offset|/90 at that corner "
         "(flow/block_gilbert_pd.py linearity_from_offset); ratio = sample / that.", "",
         "| view | corner | samples | seeds | nominal [% FS] | worst [% FS] (seed, at phi) | mean [% FS] | "
         "sigma [% FS] | r0 [% FS] | ratio to offset check min..max |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name, corner, e in rows:
        seeds = sorted(int(k) for k in e["samples"])
        nom = bm["sch" if name == "schematic" else "pex"].get("corners", {}).get(corner, {}).get("sweep")
        oc = e.get("offset_check")
        L.append(f"| {name} | {corner} | {e['n']} | {seeds[0]}..{seeds[-1]} | "
                 f"{'-' if not nom else format(nom['pd_linearity'], '.3f')} | "
                 f"{e['worst']:.3f} ({e['worst_seed']}, {e['worst_phase']:g}) | {e['mean']:.3f} | {e['sigma']:.3f} | "
                 + (f"{oc['rounding']:.3f} | {oc['ratio_min']:.3f}..{oc['ratio_max']:.3f} |" if oc else "- | - |"))
    L.append("")
    pex = bm.get("pex", {})
    if not pex.get("sweep_mc"):
        est = []
        for corner, om in sorted(pex.get("offset_mc", {}).items()):
            c = pex.get("corners", {}).get(corner, {})
            if c.get("sweep") and c.get("offset_nominal"):
                r0 = c["sweep"]["pd_linearity"] - 100.0 * abs(c["offset_nominal"]["offset"]) / 90.0
                est.append(f"{corner} {100.0 * abs(om['worst']) / 90.0 + r0:.3f} % FS "
                           f"(worst offset {om['worst']:.3f} deg, r0 {r0:.3f})")
        L += ["Not run on the extracted view (spec/benches.csv says why). Estimate there by the same law from the "
              "extracted pd_offset Monte Carlo's worst sample and the extracted nominal sweep (printed, not gated): "
              + ("; ".join(est) if est else "-") + ".", ""]
    return L


# ---- the cos law of ref 000 9.5, cases 2 and 3 (eqs. 9-40, 9-41): benches/pd_cos_law.spice ----
# Case 1 (both inputs large squares, eq. 9-39) is sweep() above. Cases 2 and 3 put a small sine
# V2D = Vi*sin(w*t - phi) on the lower pair (Vi = pd_vi_small, V peak DIFFERENTIAL) against V1D on
# the quad at the same frequency: a square +-a1 (drive "sinesq", case 2) or a sine a1*sin(w*t)
# (drive "sine", case 3), a1 = A1. The average output then follows A*cos(phi) + B; the hand
# amplitude and its derivation: hand_cos_amplitude.

COS_DRIVES = ("sinesq", "sine")     # V1D square (case 2) or sine (case 3); V2D the small sine in both
VI = COND["pd_vi_small"]            # V peak differential on the lower pair
K_OVER_Q = 8.617333262e-5           # Boltzmann constant over the electron charge, V/K


def thermal_voltage(temp_c):
    """UT = k*T/q at a temperature in C."""
    return K_OVER_Q * (temp_c + 273.15)


def steering_c1(drive, n_q=None, ut=None, a1=A1, m=4096):
    """Fundamental c1 of the quad's steering s = tanh(V1D/(2*n_q*UT)) over a carrier period
    (s = sum c_k*sin(k*theta)), V1D = a1*sign(sin) (drive sinesq) or a1*sin (drive sine).
    Without n_q the ideal switch s = sign(V1D): 4/pi for the square."""
    th = np.linspace(0.0, 2 * math.pi, m, endpoint=False)
    v1 = carrier_wave(th, "square" if drive == "sinesq" else "sine", a1)
    s = np.tanh(v1 / (2.0 * n_q * ut)) if n_q else np.sign(v1)
    return float(2.0 * np.mean(s * np.sin(th)))


def hand_cos_amplitude(drive, gm, r_load, n_q=None, ut=None, vi=VI, a1=A1):
    """A of V_av = A*cos(phi) + B by hand: A = -(c1/2)*gm*R*Vi, which is eq. 9-41 (-2*gm*R*Vi/pi)
    for the square quad drive (c1 = 4/pi), with gm the gate transconductance of ONE lower-pair
    device at balance and Vi the PEAK DIFFERENTIAL amplitude of V2D. Derived for this CMOS cell
    (cells/gilbert_pd/gilbert_pd.spice):

    1. Lower pair ML1 (gate V2P = cm2 + V2D/2, drain X1), ML2 (gate V2N = cm2 - V2D/2, drain X2),
       common source TAIL fed by the mirror. Driven differentially and symmetric, TAIL does not
       move to first order, so each gate-source voltage moves by +-V2D/2: each gate sees Vi/2 peak.
       With gm = dId/dVgs of one device at V2D = 0 (no body term: the source stays put),
       I1 - I2 = gm*V2D/2 - (-gm*V2D/2) = gm*V2D. In weak inversion gm = (I/2)/(n*UT) and gm*V2D is
       the slope at zero of I*tanh(V2D/(2*n*UT)) (eqs. 9-24, 9-25 with n*UT for VT). The bench reads
       gm from ngspice's op (@n.xdut.xml1.nsg13_hv_nmos[gm], mean of ML1 and ML2), so the pair's
       moderate inversion (n = Id/(gm*UT) = 1.46 at tt against the kit's 1.34) is in it.
    2. Quad: V1P drives MQ3 (X1 -> OUTP) and MQ6 (X2 -> OUTN), V1N drives MQ4 (X1 -> OUTN) and MQ5
       (X2 -> OUTP). With the steering s(V1D) = (I3 - I4)/I1 = (I6 - I5)/I2,
       I(OUTP) = (I1 + I2)/2 + s*(I1 - I2)/2, I(OUTN) = (I1 + I2)/2 - s*(I1 - I2)/2, so
       V(OUTP) - V(OUTN) = -R*s*(I1 - I2) - (R_P - R_N)*(I1 + I2)/2 with R = (R_P + R_N)/2:
       vod(t) = -R*gm*Vi*s(w*t)*sin(w*t - phi) + a phase-free term (into B).
    3. Average over a period, theta = w*t: s is odd and half-wave symmetric, s = sum c_k*sin(k*theta)
       (k odd), so <s*sin(theta - phi)> = (c1/2)*cos(phi) and V_av = -(c1/2)*gm*R*Vi*cos(phi) + B.
       Square (case 2): s = tanh(a1/(2*n_q*UT))*sign(sin(theta)), c1 = 4/pi (to 5e-4 at a1 = 0.4 V,
       125 C). Sine (case 3): s = tanh(a1*sin(theta)/(2*n_q*UT)), c1 = 2*<s*sin(theta)> numerically
       (1-2.5 % under 4/pi from -40 to 125 C), n_q = Id/(gm*UT) of a quad device at its crossing
       (op with V1D = V2D = 0, a quarter of the tail in each): the slope of the steering at zero.
       Sign: the bench's square is +a1 in the first half period (as pd_drive.ctl), so in phase
       (phi = 0) the product is positive and V_av = -(c1/2)*gm*R*Vi, as eq. 9-39 gives -I*R there.
    4. R: the mean load from the same op (V2D = 0, V1D = +a1), each load carrying half the tail:
       R = (2*VDD - V(OUTP) - V(OUTN))/I_tail.

    Second-order terms left out (what the ratio gates allow for): the pair's own tanh compresses the
    fundamental by x^2/4, x = Vi/(2*n*UT): 0.4-0.6 % (the measured ratios sit that far under 1);
    the quad's real steering against the tanh of its slope at zero (sine drive; A(sine)/A(sinesq)
    agrees with c1(sine)/(4/pi) to 0.1 %); the phase lag delta of the signal current through the X
    nodes (C_X against the quad's 1/gm) and of V2's gate-drain coupling, which scales A by
    cos(delta) (nothing) and leaves -A*tan(delta)*sin(phi) as the fit's residual (about 1.08 % of
    |A| per degree: 0.45 deg seen); the square's 10 ns edges in 10 us (0.1 %); the pair's Early
    effect between the op's X voltage and the transient's.
    The extracted view's devices carry other names: its gm and n_q come from the schematic run of
    the same corner (cos_law, measure_view), its R from its own op."""
    return -0.5 * steering_c1(drive, n_q, ut, a1) * gm * r_load * vi


def cos_fit(phases_deg, vav):
    """Least-squares V_av = A*cos(phi) + B over the phase grid; residual = max|V_av - fit| over |A|, in %."""
    phi = np.radians(np.asarray(phases_deg, dtype=float))
    v = np.asarray(vav, dtype=float)
    m = np.column_stack([np.cos(phi), np.ones_like(phi)])
    (a, b), *_ = np.linalg.lstsq(m, v, rcond=None)
    fit = m @ np.array([a, b])
    return {"A": float(a), "B": float(b), "residual": float(np.max(np.abs(v - fit)) / abs(a) * 100.0),
            "fit": fit.tolist()}


def cos_ops(recs, temp_c):
    """The op figures of a pd_cos_law run: load R and tail from the op=lower record; the lower pair's
    gm (mean of ML1, ML2) and its n, the quad's n_q from the op=quad record, where printed."""
    lo = next(r for r in recs if r.get("op") == "lower")
    ut = thermal_voltage(temp_c)
    out = {"i_tail": lo["i_tail"], "r_load": (2 * lo["vdd"] - lo["v_outp"] - lo["v_outn"]) / lo["i_tail"], "ut": ut}
    if "gm1" in lo:
        out["gm"] = 0.5 * (lo["gm1"] + lo["gm2"])
        out["n_pair"] = 0.5 * (lo["id1"] + lo["id2"]) / (out["gm"] * ut)
    q = next((r for r in recs if r.get("op") == "quad"), None)
    if q:
        out["n_q"] = (q["idq3"] + q["idq4"]) / (q["gmq3"] + q["gmq4"]) / ut
    return out


def cos_law(recs, drive, temp_c, hand_recs=None):
    """Case 2 (drive sinesq) or 3 (sine) of one run: the cos fit of the average output against the
    hand amplitude. R comes from this run's op; gm and n_q from hand_recs (the schematic run of the
    same corner, for the extracted view) or else from this run. ratio = A sim / A hand, sign kept."""
    ops = cos_ops(recs, temp_c)
    if hand_recs is None:
        hops = ops
    else:                                   # the schematic run's op, or nothing (no hand: ratio None)
        hops = cos_ops(hand_recs, temp_c) if any(r.get("op") == "lower" for r in hand_recs) else {}
    pts = sorted((r["phase"], r["vav"]) for r in recs if "phase" in r)
    phases, vav = [p for p, _ in pts], [v for _, v in pts]
    fit = cos_fit(phases, vav)
    out = {"drive": drive, "phases": phases, "vav": vav, **fit, **ops, "vi": VI,
           "gm": hops.get("gm"), "n_pair": hops.get("n_pair"), "n_q": hops.get("n_q"),
           "hand_from": "own" if hand_recs is None else "sch", "A_hand": None, "ratio": None, "c1": None}
    if out["gm"] is not None and out["n_q"] is not None:
        out["c1"] = steering_c1(drive, out["n_q"], ops["ut"])
        out["A_hand"] = hand_cos_amplitude(drive, out["gm"], ops["r_load"], out["n_q"], ops["ut"])
        out["ratio"] = fit["A"] / out["A_hand"]
    return out


def cos_figure(view, name):
    """Worst value of a cos-law gate of spec/limits.csv in one view, over drives and corners (None:
    not run; a run without a hand amplitude counts as a failing ratio)."""
    es = [e for d in view.get("cos_law", {}).values() for e in d.values()]
    if not es:
        return None
    if name == "pd_cos_ratio_min":
        return min(-math.inf if e["ratio"] is None else e["ratio"] for e in es)
    if name == "pd_cos_ratio_max":
        return max(math.inf if e["ratio"] is None else e["ratio"] for e in es)
    if name == "pd_cos_residual":
        return max(e["residual"] for e in es)
    return None


def plot_cos_modes(bm, png, view="sch"):
    """The phase sweep in the three modes of ref 000 9.5 on one axis, each normalised to its own full
    scale: square V_av/(I*R) (I, R from its op) against 2*phi/pi - 1; the two cos modes V_av/|A|
    (A fitted) against -cos(phi). Below: each mode's deviation from its law, in % of that scale."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    v = bm.get(view, {})
    fig, (ax, ax2) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    phi = np.linspace(0, 180, 181)
    ax.plot(phi, 2 * np.radians(phi) / math.pi - 1, "k-", lw=1, label="2*phi/pi - 1 (eq. 9-39)")
    ax.plot(phi, -np.cos(np.radians(phi)), "k--", lw=1, label="-cos(phi) (eq. 9-41)")
    color = {"square": "C0", "sinesq": "C1", "sine": "C2"}      # one colour per mode, a marker per corner
    cos_corners = sorted({c for d in v.get("cos_law", {}).values() for c in d})
    for corner, mk in zip(cos_corners, "osd^v<>ph*"):
        s = v.get("corners", {}).get(corner, {}).get("sweep")
        if s:
            y = np.array(s["vav"]) / s["full_scale"]
            ax.plot(s["phases"], y, mk, color=color["square"], ms=4, mfc="none",
                    label="square (case 1)" if corner == cos_corners[0] else None)
            ax2.plot(s["phases"], 100 * (y - (2 * np.radians(s["phases"]) / math.pi - 1)), mk + "-",
                     color=color["square"], ms=3, mfc="none", lw=.6)
        for drive in COS_DRIVES:
            e = v.get("cos_law", {}).get(drive, {}).get(corner)
            if not e:
                continue
            y = np.array(e["vav"]) / abs(e["A"])
            ax.plot(e["phases"], y, mk, color=color[drive], ms=4,
                    label=f"{drive} (case {2 if drive == 'sinesq' else 3})" if corner == cos_corners[0] else None)
            ax2.plot(e["phases"], 100 * (np.array(e["vav"]) - np.array(e["fit"])) / abs(e["A"]), mk + "-",
                     color=color[drive], ms=3, lw=.6)
    ax.set_ylabel("V_av / own full scale")
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=.3)
    ax2.set_ylabel("from its law [% FS]")
    ax2.set_xlabel("phase phi [deg] (V2 delayed)")
    ax2.grid(alpha=.3)
    fig.suptitle(f"gilbert_pd, ref 000 9.5 cases 1-3 ({view}, {len(cos_corners)} corners: one marker each)\n"
                 "FS: I*R of the op (square), fitted |A| (sinesq, sine)",
                 fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def cos_report(bm, out_dir):
    """The report section of the three cases (markdown lines) and its figure pd_phase_modes.png."""
    import check
    png = os.path.join(out_dir, "pd_phase_modes.png")
    plot_cos_modes(bm, png)
    lim = spec.limits("gilbert_pd")
    L = ["## Phase detector characteristics: the three cases of ref 000 9.5", "",
         "Case 1 both inputs large squares (eq. 9-39, the phase sweep above); cases 2 and 3 a small sine "
         f"of {VI*1e3:g} mV peak differential (spec/conditions.csv pd_vi_small) on V2 (the lower pair), "
         f"delayed by phi, against V1 (the quad) as a square of +-{A1:g} V differential (case 2, mode sinesq) "
         f"or a sine of {A1:g} V peak (case 3, mode sine), same frequency (benches/pd_cos_law.spice). "
         "Each phase point: two periods, the average of the second. A and B: the least-squares fit "
         "V_av = A*cos(phi) + B over the phase grid; residual = max|V_av - fit| / |A|. "
         "Hand: A = -(c1/2)*gm*R*Vi, gm the gate transconductance of ONE lower-pair device at balance "
         "from ngspice's op (each gate sees Vi/2, so I1 - I2 = gm*Vi), R the mean load from the op's "
         "load drop, c1 the fundamental of the quad's steering tanh(V1d/(2*n_q*UT)) over a carrier "
         "period (4/pi for the square: eq. 9-41), n_q = Id/(gm*UT) of a quad device at its crossing (op). "
         "The extracted view takes gm and n_q from the schematic run of its corner. Square rows: A = minus half "
         "the swing 0..180 deg (V_av at 0 deg is -I*R) against -I*R of the op, residual = the linearity against the ideal line "
         "(10..170 deg), B = V_av at 90 deg.", "",
         f"Gates (spec/limits.csv): ratio sim/hand within {lim['pd_cos_ratio_min']['value']:g}.."
         f"{lim['pd_cos_ratio_max']['value']:g}, residual at most {lim['pd_cos_residual']['value']:g} % "
         "(cos modes, every corner and view).", "",
         f"![three modes]({os.path.basename(png)})", ""]
    for name, view in (("schematic", bm.get("sch", {})), ("extracted", bm.get("pex", {}))):
        cl = view.get("cos_law", {})
        corners = sorted({c for d in cl.values() for c in d})
        if not corners:
            continue
        L += [f"### {name}", "",
              "| corner | mode | A sim / hand [mV] | ratio | residual [%] | B [mV] | gm [uS] | R [kohm] | n_q | c1 |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for corner in corners:
            s = view.get("corners", {}).get(corner, {}).get("sweep")
            if s and s.get("sim_full_scale"):
                b90 = float(np.interp(90.0, s["phases"], s["vav"]))
                L.append(f"| {corner} | square | {-s['sim_full_scale']*1e3:.3f} / {-s['full_scale']*1e3:.3f} | "
                         f"{s['sim_full_scale']/s['full_scale']:.4f} | {s['pd_linearity']:.3f} | {b90*1e3:.4f} | - | "
                         f"{s['r_load']/1e3:.2f} | - | - |")
            for drive in COS_DRIVES:
                e = cl.get(drive, {}).get(corner)
                if not e:
                    continue
                fmt = lambda x, k=1.0, p=".3f": "-" if x is None else f"{x*k:{p}}"
                L.append(f"| {corner} | {drive} | {e['A']*1e3:.3f} / {fmt(e['A_hand'], 1e3)} | {fmt(e['ratio'], 1, '.4f')} | "
                         f"{e['residual']:.3f} | {e['B']*1e3:.4f} | {fmt(e['gm'], 1e6, '.2f')} | {e['r_load']/1e3:.2f} | "
                         f"{fmt(e['n_q'])} | {fmt(e['c1'], 1, '.4f')} |")
        L.append("")
    L += ["Named second-order terms (what the gates allow): the pair's tanh compresses the fundamental by "
          "(Vi/(2*n*UT))^2/4, about 0.45 % (the ratios sit that far under 1); a phase lag of the signal "
          "current through the X nodes leaves a sin(phi) term that the cos fit shows as its residual "
          "(about 1.08 % per degree); the square's edges, the pair's Early effect between the op and "
          "the transient, and the tanh c1 of the moderately inverted quad (sine) stay under 1 %.", ""]
    vals = {g: cos_figure(bm.get("sch", {}), g) for g in ("pd_cos_ratio_min", "pd_cos_ratio_max", "pd_cos_residual")}
    L += [f"Schematic worst: ratio {check.fmt(vals['pd_cos_ratio_min'])}..{check.fmt(vals['pd_cos_ratio_max'])}, "
          f"residual {check.fmt(vals['pd_cos_residual'], '%')}.", ""]
    return L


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
    sb = {n: min(line(n, 1), line(n, -1)) for n in (1, 3, 5)}
    return {"carrier": carrier_line, "sideband1": sb[1], "sideband3": sb[3], "sideband5": sb[5],
            "third_to_first": sb[3] / sb[1], "fifth_to_first": sb[5] / sb[1],
            "feedthrough_db": 20 * math.log10(sb[1] / carrier_line) if carrier_line > 0 else math.inf,
            "gain_at_zero": float(np.interp(0.0, x2, np.gradient(vp, x2)))}


def db_below(ref, x):
    """How far line x lies below line ref, in dB (a line of exactly zero: infinitely far)."""
    return float(20 * math.log10(ref / x)) if x > 0 else math.inf


def spectrum(recs, carrier):
    """Modulator lines per sample: amplitudes by frequency; the weaker sideband of each n*fc +- fm
    (n = 1, 3, 5) and their ratios to the first (A_n/A_1 = 1/3, 1/5 for a square carrier);
    carrier feedthrough in dB below the weaker first sideband; the lines a balanced cell has none
    of (fc itself, 2*fc and 2*fc +- fm), in dB below the first sideband; beside them the hand
    analysis of the same sample from its DC transfers (at the modulating amplitude the run printed)."""
    out = {}
    for seed in sorted({r["seed"] for r in recs}):
        rs = [r for r in recs if r["seed"] == seed]
        amp = {round(r["f"]): r["amp"] for r in rs if "f" in r}
        vos, vm = next((r["vos"], r["vm"]) for r in rs if "vos" in r)
        sb = {n: min(amp[round(n * FC - FM)], amp[round(n * FC + FM)]) for n in (1, 3, 5)}
        second = max(amp[round(2 * FC - FM)], amp[round(2 * FC + FM)])
        out[int(seed)] = {"amp": {str(k): v for k, v in amp.items()}, "sideband1": sb[1],
                          "sideband3": sb[3], "sideband5": sb[5], "carrier": amp[round(FC)],
                          "feedthrough_db": db_below(sb[1], amp[round(FC)]),
                          "second_db": db_below(sb[1], second), "second2fc_db": db_below(sb[1], amp[round(2 * FC)]),
                          "third_to_first": sb[3] / sb[1], "fifth_to_first": sb[5] / sb[1], "vos": vos, "vm": vm,
                          "hand": hand_modulator(rs, carrier, vos, vm=vm)}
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


def load_resistance(insts, node, section, top="VDD", temp=27.0):
    """Hand resistance of the rppd chain from node up to VDD: each strip's kit value at the res
    section and temperature (flow/kit.py) from its netlist w and l, summed along the series chain."""
    return sum(kit.rppd_resistance(i["params"]["w"], i["params"]["l"], section, temp) / i["params"].get("m", 1.0)
               for i, _, _ in netlist.series_chain(insts, node, top))


def hand_full_scale(res_section, path=SCH, temp=27.0):
    """Full scale I*R of the switched transfer (ref 000 eq. 9-39) by hand: the bench's IBIAS
    (spec/conditions.csv) times the netlist's mirror ratio, times the mean of the two loads from
    the kit's rppd values. res_section: the corner's cornerRES.lib section."""
    insts = netlist.instances(path, CELL)
    i_tail = COND["pd_ibias"] * mirror_ratio(insts)
    r = 0.5 * (load_resistance(insts, "OUTP", res_section, temp=temp) + load_resistance(insts, "OUTN", res_section, temp=temp))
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
    # the nominal offset at the VCO range's ends (printed beside the gated 100 kHz figure)
    for tag, period in (("f50", COND["pd_period_slow"]), ("f200", COND["pd_period_fast"])):
        for d in sorted(glob.glob(os.path.join(run_dir, view, f"pd_offset_mc.*.{tag}"))):
            corner = os.path.basename(d).split(".")[1]
            o = offsets(parse(os.path.join(d, "results.txt")), period)[0]
            out.setdefault("offset_freq", {}).setdefault(corner, {})[tag] = dict(o, f=1.0 / period)
    for corner in mc_corners(run_dir, view, "pd_offset_mc", "mc"):
        o = offsets(load_parts(run_dir, view, "pd_offset_mc", corner, "mc"))
        out.setdefault("offset_mc", {})[corner] = {"samples": o, **mc_stats([s["offset"] for s in o.values()])}
    # the top of the working range (F_TOP with the tail the core gives there): nominal and Monte Carlo
    for d in sorted(glob.glob(os.path.join(run_dir, view, "pd_offset_mc.*.top"))):
        corner = os.path.basename(d).split(".")[1]
        out.setdefault("offset_top", {})[corner] = offsets(parse(os.path.join(d, "results.txt")), 1.0 / F_TOP)[0]
    for corner in mc_corners(run_dir, view, "pd_offset_mc", "topmc"):
        o = offsets(load_parts(run_dir, view, "pd_offset_mc", corner, "topmc"), 1.0 / F_TOP)
        out.setdefault("offset_top_mc", {})[corner] = {"samples": o, **mc_stats([s["offset"] for s in o.values()])}
    # pd_linearity there: the phase sweep at F_TOP with the same tail, nominal and over the Monte
    # Carlo (each sample against the top offset of its seed where that ran)
    for d in sorted(glob.glob(os.path.join(run_dir, view, "pd_phase_sweep.*.top"))):
        corner = os.path.basename(d).split(".")[1]
        out.setdefault("sweep_top", {})[corner] = sweep(parse(os.path.join(d, "results.txt")))
    for corner in mc_corners(run_dir, view, "pd_phase_sweep", "topmc"):
        e = out.setdefault("sweep_top_mc", {})[corner] = sweep_mc(load_parts(run_dir, view, "pd_phase_sweep", corner, "topmc"))
        nom, om = out.get("sweep_top", {}).get(corner), out.get("offset_top_mc", {}).get(corner)
        ot = out.get("offset_top", {}).get(corner)
        if om and nom and ot:
            e["offset_check"] = linearity_from_offset(e, om["samples"], nom, ot)
    # the phase sweep over the Monte Carlo at each of its corners (pd_linearity), each sample held
    # against the offset of the same seed and corner (linearity_from_offset) where that ran too
    for corner in mc_corners(run_dir, view, "pd_phase_sweep", "mc"):
        e = out.setdefault("sweep_mc", {})[corner] = sweep_mc(load_parts(run_dir, view, "pd_phase_sweep", corner, "mc"))
        nom, om = out["corners"].get(corner, {}), out.get("offset_mc", {}).get(corner)
        if om and nom.get("sweep") and nom.get("offset_nominal"):
            e["offset_check"] = linearity_from_offset(e, om["samples"], nom["sweep"], nom["offset_nominal"])
    # the modulator: nominal lines per corner, the feedthrough over the Monte Carlo at each of its
    # corners and at the three modulating amplitudes, the known-offset cross-check
    for carrier in ("square", "sine"):
        for kind in ("mc", "mclo", "mchi", "nom", "vos"):
            tag = f"{carrier}.{kind}"
            for corner in mc_corners(run_dir, view, "pd_modulator", tag):
                sp = spectrum(load_parts(run_dir, view, "pd_modulator", corner, tag), carrier)
                entry = {"samples": sp}
                if kind.startswith("mc"):
                    v = np.array([s["feedthrough_db"] for s in sp.values()])
                    entry.update(worst=float(v.min()), mean=float(v.mean()), vm=next(iter(sp.values()))["vm"])
                (out.setdefault("modulator", {}).setdefault(carrier, {})
                 .setdefault("nominal" if kind == "nom" else kind, {}))[corner] = entry
    # the cos law (ref 000 9.5 cases 2 and 3) per drive and corner; an extracted run takes gm and
    # n_q from the schematic run of its corner (its devices carry other names)
    for drive in COS_DRIVES:
        for d in sorted(glob.glob(os.path.join(run_dir, view, f"pd_cos_law.*.{drive}"))):
            corner = os.path.basename(d).split(".")[1]
            sch_res = os.path.join(run_dir, "sch", f"pd_cos_law.{corner}.{drive}", "results.txt")
            hand = None if view == "sch" else (parse(sch_res) if os.path.exists(sch_res) else [])
            out.setdefault("cos_law", {}).setdefault(drive, {})[corner] = cos_law(
                parse(os.path.join(d, "results.txt")), drive, float(spec.corner(corner)["temp"]), hand)
    # the PD driven as the loop drives it (VCO -> buffer -> quad, benches/pd_vco_drive.spice): the
    # nominal run per corner, its hand estimate from the ideal-square offset of the same corner;
    # the Monte Carlo per corner
    # (the quadrature-only run is CI's extracted stand-in for the nominal sweep: its offset, no linearity)
    for d in sorted(glob.glob(os.path.join(run_dir, view, "pd_vco_drive.*.nom"))
                    + glob.glob(os.path.join(run_dir, view, "pd_vco_drive.*.quad"))):
        corner = os.path.basename(d).split(".")[1]
        out.setdefault("vco_drive", {})[corner] = vco_drive_nominal(
            parse(os.path.join(d, "results.txt")), out["corners"].get(corner, {}).get("offset_nominal"))
    # the VCO-driven bench at the top of the working range (the core's own control current, tail
    # and buffer bias there), with the hand estimate from the ideal-square top run of its corner
    for d in sorted(glob.glob(os.path.join(run_dir, view, "pd_vco_drive.*.top"))):
        corner = os.path.basename(d).split(".")[1]
        s = vco_drive(parse(os.path.join(d, "results.txt")))[0]
        sq = out.get("offset_top", {}).get(corner)
        s["hand"] = vd_hand_offset(s, sq, 1.0 / F_TOP) if sq and s.get("hand_edge") and sq.get("hand_edge") else None
        out.setdefault("vco_drive_top", {})[corner] = s
    for corner in mc_corners(run_dir, view, "pd_vco_drive", "mc"):
        out.setdefault("vco_drive_mc", {})[corner] = vco_drive_mc(load_parts(run_dir, view, "pd_vco_drive", corner, "mc"))
    return out


def mc_stats(v):
    """Mean, sample sigma and the worst (largest magnitude, sign kept) of Monte Carlo values."""
    v = np.asarray(v, dtype=float)
    return {"mean": float(v.mean()), "sigma": float(v.std(ddof=1)) if len(v) > 1 else 0.0,
            "worst": float(v[np.argmax(np.abs(v))]), "n": int(len(v))}


def matrix_corners(corners):
    """The 27 C corner matrix among measured corners: the binding rows' conditions (-40 and 125 C
    are printed beside them, not gated)."""
    return {c: v for c, v in corners.items() if spec.corner(c)["set"] == "matrix"}


# ---- the PD driven as the loop drives it (issue 8): benches/pd_vco_drive.spice ----
#
# The VCO cell's outputs, through the level shift cells/vco_buffer/vco_buffer.spice, drive the
# quad; V2 is a bench square locked to the VCO: its rising 50 % points sit phi*T/360 after V1D's
# rising crossings (T and the reference crossing t0 from the run's first transient). A V2 edge
# that falls inside a V1 edge moves V1's crossing by a few ns (it kicks the buffer's slewing output
# through the quad's gate capacitance), so every phase here is the one that really came out: V2's
# crossings against V1D's crossings in the same run (vd_phase). The reference is V1D at the quad,
# the PD's own input; the buffer's delay (the VCO's own crossing to V1D's) is printed beside.
# A second PD (XDUTE) runs on ideal ramps with the measured levels and 10-90 % edges and the same
# V2: the simulation the VCO-driven figures are cross-checked against (offset_edges, linearity_edges).

VD_WINDOW = COND["pd_vco_window"]
VD_OFFSET_GRID = (84.0, 90.0, 96.0)      # the offset's phase grid (as pd_offset_mc.spice)
VD_PARTS = ("rise_first", "rise_last", "fall_first", "fall_last")


VBUF = os.path.join(spec.ROOT, "cells", "vco_buffer", "vco_buffer.spice")


def vbuf_hand_current(i_in=COND["vbuf_ibias"], path=VBUF):
    """The buffer's supply by hand from its netlist's mirror ratios: the IB pin's current, the nmos
    copy k_n*I_in into the pmos diode, and the two pull-ups k_p*k_n*I_in each."""
    insts = netlist.instances(path, "vco_buffer")
    wl = netlist.w_over_l
    one = lambda pred: next(i for i in insts if pred(i))
    mn0 = one(lambda i: i["model"].endswith("nmos") and i["nodes"][0] == i["nodes"][1] == "IB")
    mn1 = one(lambda i: i["model"].endswith("nmos") and i["nodes"][1] == "IB" and i["nodes"][0] != "IB")
    mp0 = one(lambda i: i["model"].endswith("pmos") and i["nodes"][0] == i["nodes"][1] == mn1["nodes"][0])
    ups = [i for i in insts if i["model"].endswith("pmos") and i["nodes"][1] == mp0["nodes"][0] and i is not mp0]
    k_n = wl(mn1) / wl(mn0)
    k_p = [wl(u) / wl(mp0) for u in ups]
    return {"k_n": k_n, "k_p": k_p, "i_pullup": [k * k_n * i_in for k in k_p],
            "i_total": i_in * (1.0 + k_n + k_n * sum(k_p))}


def vd_phase(r, window=VD_WINDOW):
    """The phase (deg) a VCO-driven point really had and its parts: V2D's crossings against V1D's
    of the same sense, rising and falling, at the window's first and last period, in degrees of
    the run's own mean period over the window; each lies in -90..270 (the bench looks for V2D's
    crossing from a quarter period before V1D's). The phase is the mean of the four (both edges
    count in the average output); duty = V1D's high time over the period at the first period."""
    t_run = (r["tb"] - r["ta"]) / window
    deg = lambda a, b: 360.0 * (a - b) / t_run
    parts = {"rise_first": deg(r["t2a"], r["ta"]), "rise_last": deg(r["t2l"], r["tl"]),
             "fall_first": deg(r["t2fa"], r["tfa"]), "fall_last": deg(r["t2fl"], r["tfl"])}
    return {"phase": float(np.mean(list(parts.values()))), **parts, "period": t_run,
            "duty": (r["tfa"] - r["ta"]) / t_run}


def vd_transfer(intended, phases, vav, st, lo=PHI_LO, hi=PHI_HI):
    """sweep()'s definition on the phases that came out: the worst |V_av - I*R*(2*phi/pi - 1)| in %
    of I*R over the points whose INTENDED phase lies in lo..hi (an actual 9.99 deg still counts as
    the window's end), I and R from the run's op states st (states()). Also the full scale of the
    simulation (half the swing between the 0 and 180 deg points, None without them) and the
    fitted slope (V/deg) over the window."""
    intended, phases, vav = (np.asarray(x, dtype=float) for x in (intended, phases, vav))
    r_load = 0.5 * (st["r_a"] + st["r_b"])
    fs = st["i_tail"] * r_load
    ideal = ideal_line(phases, st["i_tail"], r_load)
    win = (intended >= lo - 1e-9) & (intended <= hi + 1e-9)
    if not win.any():
        return {"full_scale": fs, "r_load": r_load, "pd_linearity": None, "worst_phase": None,
                "sim_full_scale": None, "sim_slope": None}
    dev = (vav - ideal)[win] / fs * 100.0
    k = int(np.argmax(np.abs(dev)))
    ends = {p: v for p, v in zip(intended, vav) if p in (0.0, 180.0)}
    return {"full_scale": fs, "r_load": r_load, "pd_linearity": float(abs(dev[k])),
            "worst_phase": float(intended[win][k]),
            "sim_full_scale": float((ends[180.0] - ends[0.0]) / 2.0) if len(ends) == 2 else None,
            "sim_slope": float(np.polyfit(phases[win], vav[win], 1)[0]) if win.sum() > 1 else None,
            "deviation": [float(x) for x in (vav - ideal) / fs * 100.0]}


def vd_offset(intended, phases, vav, grid=VD_OFFSET_GRID):
    """Static offset at quadrature: the zero crossing of the average output, from a straight line
    through the points of the offset grid (at their actual phases), minus 90 deg."""
    pts = [(p, v) for i, p, v in zip(intended, phases, vav) if i in grid]
    if len(pts) < 2:
        return None
    return float(zero_crossing([p for p, _ in pts], [v for _, v in pts]) - 90.0)


def vd_edges(lv, period):
    """V1P's and V1N's levels at the quad and their 10-90 % edge times (s) over the window, the VCO
    outputs' own rising edges loaded (through the buffer) and unloaded, and the longest V1 edge in
    % of the period."""
    e = {"v1p_lo": lv["p_lo"], "v1p_hi": lv["p_hi"], "v1n_lo": lv["n_lo"], "v1n_hi": lv["n_hi"],
         "v1p_rise": lv["pr90"] - lv["pr10"], "v1p_fall": lv["pf10"] - lv["pf90"],
         "v1n_rise": lv["nr90"] - lv["nr10"], "v1n_fall": lv["nf10"] - lv["nf90"],
         "vco_rise_loaded": lv["or90"] - lv["or10"], "vco_rise_unloaded": lv["wr90"] - lv["wr10"],
         "vco_lo": lv["o_lo"], "vco_hi": lv["o_hi"], "vco_unloaded_lo": lv["w_lo"], "vco_unloaded_hi": lv["w_hi"]}
    e["edge_pct"] = 100.0 * max(e[k] for k in ("v1p_rise", "v1p_fall", "v1n_rise", "v1n_fall")) / period
    return e


def vd_cross_level(lv):
    """(V1 high level, V1P = V1N at V1D's rising crossing, time from the start of V1N's fall to it)
    of the ramps that reproduce the measured edges (pd_vco_ramp.ctl): 10-90 % over 0.8 of a ramp,
    50 % points where measured."""
    hi_p, lo_p, hi_n, lo_n = lv["p_hi"], lv["p_lo"], lv["n_hi"], lv["n_lo"]
    sp = 0.8 * (hi_p - lo_p) / (lv["pr90"] - lv["pr10"])          # V1P rising slope, V/s
    sn = 0.8 * (hi_n - lo_n) / (lv["nf10"] - lv["nf90"])          # V1N falling slope
    # V1P = mid_p + sp*(t - pr50), V1N = mid_n - sn*(t - nf50): equal at t_c
    mid_p, mid_n = 0.5 * (hi_p + lo_p), 0.5 * (hi_n + lo_n)
    t_c = (mid_n - mid_p + sp * lv["pr50"] + sn * lv["nf50"]) / (sp + sn)
    v_c = mid_p + sp * (t_c - lv["pr50"])
    t_start = lv["nf50"] - 0.5 * (hi_n - lo_n) / sn
    return 0.5 * (hi_p + hi_n), v_c, t_c - t_start


def vd_hand_offset(s, sq, sq_period=COND["pd_period"], a1=A1, t_edge=COND["pd_t_edge"]):
    """Hand estimate of the VCO-driven offset from the ideal-square bench's nominal offset sq (its
    offsets() entry) at the same corner. Every term of that offset but the static one (the load
    drops) is an edge charge over I*T, so it scales with T_sq/T. One of them changes with the drive:
    at each V1 edge the conducting X node follows max(V1P, V1N) down to the crossing and back up
    (the tail current slews it at I/C_X, about 19 V/us, against the VCO's 1-3 V/us), taking
    Q = C_X*dV from the old output and giving it back through the new one: it moves Q towards the
    new state at both V1 edges of a period, V_av by 4*R*Q/T against a slope of 2*I*R/180 per
    degree, so the crossing by -360*Q/(I*T). The ideal square's 10 ns edges (a dip of a1/2 at the
    crossing, reached after t_edge/2) are too fast for X to follow: there Q = I*t_edge/2 (the quad
    is cut off until the crossing), the smaller of the two bounds in both cases. The quad's
    n*UT*ln(2) (each device carries I/2 at the crossing) is left out: X dips that much less."""
    c_x = s["hand_edge"]["c_x"]
    i, t = s["i_tail"], s["period"]
    v_hi, v_c, t_to = vd_cross_level(s["levels_raw"])
    q_vco = min(c_x * (v_hi - v_c), i * t_to)
    q_sq = min(c_x * a1 / 2.0, i * t_edge / 2.0)
    v1_term = -360.0 * (q_vco - q_sq) / (i * t)
    scaled = (sq["offset"] - sq["hand"]) * sq_period / t
    return {"c_x": c_x, "dip": v_hi - v_c, "q_vco": q_vco, "q_sq": q_sq, "v1_term": v1_term,
            "sq_scaled": scaled, "offset": s["hand_offset"] + scaled + v1_term}


def vco_drive_sample(rs):
    """Every figure of one sample (one seed) of the VCO-driven bench."""
    st = states(rs)
    tm = next(r for r in rs if r.get("run") == "timing")
    lv = next(r for r in rs if r.get("run") == "levels")
    period = tm["tper"]
    pts = sorted((r for r in rs if "vav" in r and "phase" in r), key=lambda r: r["phase"])
    intended = [r["phase"] for r in pts]
    got = [vd_phase(r) for r in pts]
    phases = [g["phase"] for g in got]
    vav = [r["vav"] for r in pts]
    # the ideal-edge PD: V2D's crossings against its ramps' V1D crossings (period T exactly)
    ph_e = [180.0 * ((r["t2a"] - r["tea"]) + (r["t2fa"] - r["tef"])) / period for r in pts]
    vav_e = [r["vav_edges"] for r in pts]
    # the VCO's own outputs as the reference: the buffer's delay rides on the phase
    ph_v = [180.0 * ((r["t2a"] - r["toa"]) + (r["t2fa"] - r["tof"])) / g["period"] for g, r in zip(got, pts)]
    out = {**st, "period": period, "f_loaded": tm["f_loaded"], "f_unloaded": tm["f_unloaded"],
           "f_shift_pct": 100.0 * (tm["f_loaded"] / tm["f_unloaded"] - 1.0),
           "drift_ppm": 1e6 * (tm["p_eighth"] / tm["p_first"] - 1.0),
           "buffer_delay": tm["t0"] - tm["t0_vco"],
           "buffer_delay_deg": 360.0 * (tm["t0"] - tm["t0_vco"]) / period,
           "i_buffer": -(tm["i_buf"] + tm["i_pin"]), "i_pin": -tm["i_pin"], "i_vco": -tm["i_vco"],
           "v1_move_deg": max(360.0 * abs(r["ta"] - tm["t0"]) / period for r in pts),
           "phase_error": max(abs(p - i) for p, i in zip(phases, intended)),
           "phase_spread": max(max(g[k] for k in VD_PARTS) - min(g[k] for k in VD_PARTS) for g in got),
           "duty_min": min(g["duty"] for g in got), "duty_max": max(g["duty"] for g in got),
           "intended": intended, "phases": phases, "vav": vav,
           "phases_edges": ph_e, "vav_edges": vav_e, "phases_vco": ph_v,
           "levels_raw": {k: v for k, v in lv.items() if k not in ("seed", "run")},
           **vd_edges(lv, period)}
    tr = vd_transfer(intended, phases, vav, st)
    out.update(tr)
    out["linearity_edges"] = vd_transfer(intended, ph_e, vav_e, st)["pd_linearity"]
    out["offset"] = vd_offset(intended, phases, vav)
    out["offset_edges"] = vd_offset(intended, ph_e, vav_e)
    out["offset_vco_ref"] = vd_offset(intended, ph_v, vav)
    out["hand_offset"] = hand_offset(st["drop_a"], st["drop_b"])
    out["hand_edge"] = hand_edge_offset(rs, st["i_tail"], period)
    nodes = [r for r in rs if r.get("nodes")]
    if nodes:
        out["headroom"] = {"tail": min(r["tail_min"] for r in nodes),
                           "lower": min(min(r["lower_x1"], r["lower_x2"]) for r in nodes),
                           "quad": min(min(r[f"quad{k}"] for k in (3, 4, 5, 6)) for r in nodes)}
    return out


def vco_drive(recs):
    """The VCO-driven bench per sample: {seed: vco_drive_sample}."""
    return {int(s): vco_drive_sample([r for r in recs if r["seed"] == s]) for s in sorted({r["seed"] for r in recs})}


def vco_drive_nominal(recs, sq=None):
    """The nominal run of a corner (seed 0), with the hand estimate from the ideal-square bench's
    nominal offset sq at the same corner (None where that bench did not run, or where the run
    printed no capacitances: the extracted view)."""
    s = vco_drive(recs)[0]
    s["hand"] = vd_hand_offset(s, sq) if sq and s.get("hand_edge") else None
    return s


def vco_drive_mc(recs):
    """The Monte Carlo of the VCO-driven bench (offset grid only): per seed the offset at the quad's
    input, with the ideal-edge PD's (its own mismatch draw), the VCO-referenced one, f's shift and
    the buffer's delay; the statistics of the offset."""
    smp = {k: {x: v[x] for x in ("offset", "offset_edges", "offset_vco_ref", "f_shift_pct",
                                 "buffer_delay_deg", "duty_min", "duty_max", "phase_error")}
           for k, v in vco_drive(recs).items()}
    return {"samples": smp, **mc_stats([x["offset"] for x in smp.values()])}


def vco_drive_report(bm):
    """The report section of the VCO-driven bench (markdown lines): per view and corner f loaded and
    unloaded, V1's levels and edges at the quad, the buffer's delay, the offset VCO-driven against
    the ideal-edge PD, the ideal-square bench and the hand estimate, linearity, full scale, headroom."""
    import check
    views = [(k, v) for k, v in bm.items() if isinstance(v, dict) and (v.get("vco_drive") or v.get("vco_drive_mc"))]
    if not views:
        return []
    f = lambda x, fmt="{:.3f}": "-" if x is None else fmt.format(x)
    fol = next(i for i in netlist.instances(VBUF, "vco_buffer") if i["nodes"][1] == "INP")
    hb = vbuf_hand_current()
    L = ["## The PD driven as the loop drives it (VCO -> buffer -> quad)", "",
         f"benches/pd_vco_drive.spice: the vco cell at I_ctl = {COND['pd_vco_ictl']*1e9:g} nA "
         f"(spec/conditions.csv pd_vco_ictl) drives the quad (V1P/V1N) through cells/vco_buffer/vco_buffer.spice "
         f"(two pmos source followers, bulk on source, W={fol['params']['w']*1e6:g} L={fol['params']['l']*1e6:g} um, "
         f"each pulled up by {hb['k_p'][0]*hb['k_n']:g}x the IB pin's {COND['vbuf_ibias']*1e9:g} nA; "
         f"{hb['i_total']*1e9:.0f} nA in all by the netlist's mirror ratios); V2 is a bench square locked to the VCO: the first transient gives "
         f"the period T and V1D's rising crossing t0, each phase point places V2's edges phi*T/360 after "
         f"V1D's crossings and averages V(OUTP)-V(OUTN) over {COND['pd_vco_window']:g} whole V1 periods from "
         f"V1D's crossing number {COND['pd_vco_settle']:g}. Phases are the ones that came out (V2's crossings "
         "against V1D's, both edges, in the same run). Offset = zero crossing of a line through 84/90/96 "
         "deg, minus 90; linearity = worst |V_av - I*R*(2*phi/pi - 1)| over 10..170 deg in % of I*R, I and "
         "R from the run's op states (the VCO's outputs split by +-0.2 V through 0 V series sources). "
         "Ideal-edge = a second PD in the same deck on ideal ramps with V1's measured levels and 10-90 % "
         "edges; ideal-square = pd_offset_mc's nominal offset at the corner; hand = the ideal-square offset "
         "scaled by T_sq/T plus the change of the V1 edges' X-node dip charge, -360*(Q_vco - Q_sq)/(I*T) "
         "(flow/block_gilbert_pd.py vd_hand_offset). VCO-ref = the offset against the VCO's own output "
         "crossing (the buffer's delay added). Buffer current = its supply plus the IB pin.", "",
         "| view | corner | f loaded / unloaded [kHz] (shift) | drift over 7 T [ppm] | V1P low..high [V] | "
         "V1 rise / fall 10-90 % [ns] (longest, % T) | buffer delay [deg] | offset VCO / ideal-edge / "
         "ideal-square / hand [deg] | offset VCO-ref [deg] | linearity VCO / ideal-edge / ideal-square [% FS] "
         "(at phi) | FS sim / op / hand [mV] | headroom tail / lower / quad [V] | buffer [nA] |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, view in views:
        for corner, c in sorted(view.get("vco_drive", {}).items()):
            sq = view.get("corners", {}).get(corner, {})
            so = (sq.get("offset_nominal") or {}).get("offset")
            sl = (sq.get("sweep") or {}).get("pd_linearity")
            h = c.get("hand") or {}
            hf = hand_full_scale(spec.corner(corner)["res"], temp=float(spec.corner(corner)["temp"]))["full_scale"]
            hr = c.get("headroom")
            head = "-" if not hr else f"{hr['tail']:.2f} / {hr['lower']:.2f} / {hr['quad']:.2f}"
            L.append(
                f"| {name} | {corner} | {c['f_loaded']/1e3:.2f} / {c['f_unloaded']/1e3:.2f} ({c['f_shift_pct']:+.2f} %) | "
                f"{c['drift_ppm']:.0f} | {c['v1p_lo']:.3f}..{c['v1p_hi']:.3f} | "
                f"{c['v1p_rise']*1e9:.0f} / {c['v1p_fall']*1e9:.0f} ({c['edge_pct']:.1f} %) | {c['buffer_delay_deg']:.2f} | "
                f"{f(c['offset'])} / {f(c['offset_edges'])} / {f(so)} / {f(h.get('offset'))} | {f(c['offset_vco_ref'])} | "
                f"{f(c['pd_linearity'], '{:.2f}')} / {f(c['linearity_edges'], '{:.2f}')} / {f(sl, '{:.2f}')} "
                f"({f(c['worst_phase'], '{:g}')}) | "
                f"{f(c['sim_full_scale'] and c['sim_full_scale']*1e3, '{:.1f}')} / {c['full_scale']*1e3:.1f} / {hf*1e3:.1f} | "
                f"{head} | "
                f"{c['i_buffer']*1e9:.0f} |")
    mc = [(n, k, e) for n, v in views for k, e in sorted(v.get("vco_drive_mc", {}).items())]
    if mc:
        L += ["", "VCO-driven offset over the Monte Carlo (every instance draws its own mismatch: the two "
              "VCOs, the buffer and the PD):", "",
              "| view | corner | samples | mean [deg] | sigma [deg] | worst [deg] | worst VCO-ref [deg] |",
              "|---|---|---|---|---|---|---|"]
        for n, k, e in mc:
            wv = max((x["offset_vco_ref"] for x in e["samples"].values()), key=abs)
            L.append(f"| {n} | {k} | {e['n']} | {e['mean']:.3f} | {e['sigma']:.3f} | {e['worst']:.3f} | {wv:.3f} |")
    L += ["", f"Row figures with this bench: pd_offset {check.fmt(figure(bm.get('sch', {}), 'pd_offset'), 'deg')}, "
          f"pd_linearity {check.fmt(figure(bm.get('sch', {}), 'pd_linearity'), '% FS')} (schematic; the worst of "
          "the ideal-square benches and this one).", ""]
    return L


def figure(view, rid):
    """Worst measured value of a gilbert_pd row in one view's measurements, or None: linearity over
    the 27 C corner matrix and over every Monte Carlo corner of the phase sweep (the largest
    sample), offset and feedthrough over every Monte Carlo corner run. Linearity and
    offset take the worst of the ideal-square benches and the VCO-driven bench (pd_vco_drive: its
    nominal runs over the 27 C matrix and its Monte Carlo), each at the bench's point and at the top
    of the working range (F_TOP with the core's own tail: tags top and topmc)."""
    vd = matrix_corners(view.get("vco_drive", {}))
    if rid == "pd_linearity":
        v = [c["sweep"]["pd_linearity"] for c in matrix_corners(view.get("corners", {})).values() if "sweep" in c]
        v += [e["worst"] for e in view.get("sweep_mc", {}).values()]
        v += [c["pd_linearity"] for c in vd.values() if c.get("pd_linearity") is not None]
        # the top of the working range: the ideal-square sweep per corner and over the Monte Carlo,
        # and the VCO-driven transfer there
        v += [c["pd_linearity"] for c in matrix_corners(view.get("sweep_top", {})).values()]
        v += [e["worst"] for e in view.get("sweep_top_mc", {}).values()]
        v += [c["pd_linearity"] for c in matrix_corners(view.get("vco_drive_top", {})).values()
              if c.get("pd_linearity") is not None]
        return max(v) if v else None
    if rid == "pd_offset":
        v = [abs(e["worst"]) for k in ("offset_mc", "offset_top_mc") for e in view.get(k, {}).values()]
        v += [abs(o["offset"]) for k in ("offset_top", "vco_drive_top") for o in matrix_corners(view.get(k, {})).values()]
        v += [abs(c["offset"]) for c in vd.values() if c.get("offset") is not None]
        v += [abs(e["worst"]) for e in view.get("vco_drive_mc", {}).values()]
        return max(v) if v else None
    if rid == "mod_feedthrough":
        v = [e["worst"] for e in view.get("modulator", {}).get("square", {}).get("mc", {}).values()]
        return min(v) if v else None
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
    insts = netlist.instances(SCH, CELL)
    ratio = mirror_ratio(insts)
    ml = next(i for i in insts if i["name"].upper() == "XML1")["params"]
    return (f"Conditions (spec/conditions.csv, spec/corners.csv): VDD {'/'.join(f'{v:g}' for v in vdd)} V, "
            f"{'/'.join(f'{t:g}' for t in temp)} C, {c['pd_ibias']*1e6:g} uA into IBIAS "
            f"({c['pd_ibias']*ratio*1e6:g} uA tail by the netlist's {ratio:g}:1 mirror), square drive at "
            f"{1e-3/c['pd_period']:g} kHz with {c['pd_t_edge']*1e9:g} ns edges, V1 {v1cm:g} V +-{(c['pd_v1_hi']-v1cm):g} V and "
            f"V2 {v2cm:g} V +-{(c['pd_v2_hi']-v2cm):g} V per side; modulator V2 sine {c['mod_vm']*1e3:g} mV peak "
            f"differential at {c['mod_fm']*1e-3:g} kHz. Lower pair {ml['w']*1e6:g}/{ml['l']*1e6:g} um "
            f"({ml['w']*ml['l']*1e12:g} um^2 per device: the feedthrough's offset budget, cells/gilbert_pd says why).")


# the last committed full-form report of the layout before issue 8's common-centroid redraw (a
# 1 uA tail, the 60/6 lower pair and a one-row quad): its extracted offset is printed beside this one
LAYOUT_BEFORE = "620d9a5"


def offset_before_layout():
    """The extracted offset rows of reports/pd.md at LAYOUT_BEFORE, read from git (None without git
    or without that commit): the nominal tt row of the corner table and the Monte Carlo row."""
    import subprocess
    try:
        text = subprocess.run(["git", "show", f"{LAYOUT_BEFORE}:reports/pd.md"], cwd=spec.ROOT, check=True,
                              capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None
    nom = next((l for l in text.splitlines() if l.startswith("| tt (extracted) |")), None)
    mc = next((l for l in text.splitlines() if l.startswith("| extracted | tt |")), None)
    if not nom or not mc:
        return None
    return {"nominal": float(nom.split("|")[8].split("/")[0]), "mc_worst": float(mc.split("|")[7]),
            "mc_sigma": float(mc.split("|")[6])}


def offset_frequency_report(sch, pex):
    """The nominal offset against the drive frequency with the bench's tail source: the edge term
    is a charge per edge, so it grows as f (the gated top of the range: offset_top_report)."""
    L = ["### Static phase offset against the drive frequency (nominal cell, the bench's tail source)", "",
         f"The bench's own condition is {1e-3/COND['pd_period']:g} kHz (spec/conditions.csv pd_period); the VCO's range ends "
         f"are {1e-3/COND['pd_period_slow']:g} and {1e-3/COND['pd_period_fast']:g} kHz. The edge term is a charge per "
         "V2 edge, so the offset grows as f (hand: the edge estimate at each period).", "",
         "| view | corner | 50 kHz sim / hand [deg] | 100 kHz sim / hand [deg] | 200 kHz sim / hand [deg] |",
         "|---|---|---|---|---|"]
    for name, view in (("schematic", sch), ("extracted", pex)):
        for corner, fr in sorted(view.get("offset_freq", {}).items()):
            # the extracted runs print no device capacitances: their hand is the schematic's
            runs = dict(fr, nom=view.get("corners", {}).get(corner, {}).get("offset_nominal"))
            hands = dict(sch.get("offset_freq", {}).get(corner, {}),
                         nom=sch.get("corners", {}).get(corner, {}).get("offset_nominal"))
            cells = []
            for tag in ("f50", "nom", "f200"):
                o, h = runs.get(tag), ((hands.get(tag) or {}).get("hand_edge"))
                cells.append("-" if not o else f"{o['offset']:.3f} / " + (f"{o['hand'] + h['offset']:.3f}" if h else "-"))
            L.append(f"| {name} | {corner} | {' | '.join(cells)} |")
    L.append("")
    return L


def offset_top_report(sch, pex):
    """pd_offset at the top of the working range (gated): F_TOP with the tail the core gives there,
    nominal per corner and over the Monte Carlo, schematic and extracted, with the hand estimate."""
    import block_iref
    m = block_iref.mirror()
    ratio = m["ipd"] / m["ihi"]
    L = [f"### pd_offset and pd_linearity at the top of the working range ({F_TOP/1e3:g} kHz, the core's own tail; gated)", "",
         f"In the core the PD's IBIAS is the reference's IPD and the VCO's control current comes from its IHI, "
         f"two mirrors of one branch (IPD/IHI = {ratio:.3f} from the reference's netlist). At {F_TOP/1e3:g} kHz "
         "the VCO needs I_ctl(f) of its own f-vs-I sweep at the corner (same view), so the lowest tail the "
         "core runs the PD with there is IBIAS = (IPD/IHI) x I_ctl: the code that just reaches the range's top. "
         "The offset's edge term goes as f/I_tail, largest here. Hand = load drops + the edge charge per V2 "
         "edge at this period and the run's own tail (the extracted rows take the schematic's edge charge). "
         "Linearity: the phase sweep (benches/pd_phase_sweep.spice, tags top and topmc) at the same point, "
         "its definition as at the bench's point; hand = the line shifted by the nominal hand offset, "
         "100*|offset|/90 % of full scale.", "",
         "| view | corner | I_ctl at the top [nA] | IBIAS [nA] | offset nominal sim / hand [deg] | "
         "Monte Carlo: samples, mean, sigma, worst [deg] | linearity nominal sim / hand [% FS] (at phi) | "
         "linearity Monte Carlo: samples, worst [% FS] |", "|---|---|---|---|---|---|---|---|"]
    for name, view in (("schematic", sch), ("extracted", pex)):
        for corner, o in sorted(view.get("offset_top", {}).items()):
            h = top_hand(o, sch.get("offset_top", {}).get(corner))
            mc = view.get("offset_top_mc", {}).get(corner)
            sw, swm = view.get("sweep_top", {}).get(corner), view.get("sweep_top_mc", {}).get(corner)
            L.append(f"| {name} | {corner} | {o['i_bias'] / ratio * 1e9:.1f} | {o['i_bias']*1e9:.1f} | "
                     f"{o['offset']:.3f} / " + (f"{h:.3f}" if h is not None else "-") + " | "
                     + (f"{mc['n']}, {mc['mean']:.3f}, {mc['sigma']:.3f}, {mc['worst']:.3f} | " if mc else "- | ")
                     + (f"{sw['pd_linearity']:.3f} / " + (f"{100.0 * abs(h) / 90.0:.3f}" if h is not None else "-")
                        + f" ({sw['worst_phase']:g}) | " if sw else "- | ")
                     + (f"{swm['n']}, {swm['worst']:.3f} |" if swm else "- |"))
    L += ["", "The PD driven as the loop drives it at the same point (benches/pd_vco_drive.spice, tag top): the VCO "
          "at I_ctl, the buffer's IB at the reference's IVB (IVB/IHI x I_ctl), IBIAS as above; the VCO's slow V1 "
          "edges add the X node's dip at each V1 edge (vd_hand_offset). Gated like the ideal-square point; "
          "its linearity over the large-signal sweep's phases (spec/runs.csv pd_phases).", "",
          "| view | corner | f loaded [kHz] | V1 rise / fall 10-90 % [ns] | offset at the quad sim / hand [deg] | "
          "against the VCO output [deg] | linearity [% FS] (at phi) |", "|---|---|---|---|---|---|---|"]
    for name, view in (("schematic", sch), ("extracted", pex)):
        for corner, vd in sorted(view.get("vco_drive_top", {}).items()):
            h = vd.get("hand")
            if h is None and name == "extracted":
                # the extracted run prints no capacitances: the schematic's terms at this run's tail
                sv = sch.get("vco_drive_top", {}).get(corner) or {}
                h = sv.get("hand") and dict(sv["hand"], offset=vd["hand_offset"] + (sv["hand"]["offset"] - sv["hand_offset"])
                                            * (sv["i_tail"] * sv["period"]) / (vd["i_tail"] * vd["period"]))
            L.append(f"| {name} | {corner} | {vd['f_loaded']/1e3:.1f} | {vd['v1p_rise']*1e9:.0f} / {vd['v1p_fall']*1e9:.0f} | "
                     f"{vd['offset']:.3f} / " + (f"{h['offset']:.3f}" if h else "-") + f" | {vd['offset_vco_ref']:.3f} | "
                     + ("-" if vd.get("pd_linearity") is None else f"{vd['pd_linearity']:.3f} ({vd['worst_phase']:g})") + " |")
    L.append("")
    return L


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
    sections = {c: spec.corner(c)["res"] for v in (sch, pex) for c in v.get("corners", {})}
    edge = {}
    for view, name in ((sch, "sch"), (pex, "pex")):
        for corner, c in view.get("corners", {}).items():
            s, o = c.get("sweep"), c.get("offset_nominal")
            if not s:
                continue
            h = hand_full_scale(sections[corner], temp=float(spec.corner(corner)["temp"]))
            he = (o or {}).get("hand_edge") or edge.get(corner)
            if name == "sch" and he:
                edge[corner] = he
            off = f"{o['offset']:.3f} / {o['hand'] + he['offset']:.3f}" if o and he else "-"
            temp = spec.corner(corner)["temp"]
            L.append(f"| {corner}{' (extracted)' if name == 'pex' else ''} | {sections[corner]}, {temp} C | "
                     f"{s['i_tail']*1e6:.3f} | {s['r_a']/1e3:.2f} | {s['r_b']/1e3:.2f} | "
                     f"{check.fmt(s['sim_full_scale'] and s['sim_full_scale']*1e3)} / {h['full_scale']*1e3:.2f} | "
                     f"{s['pd_linearity']:.3f} ({s['worst_phase']:g}) | {off} | "
                     f"{s['supply']*1e6:.3f} / {h['supply']*1e6:.3f} |")
    L += ["", "Offset hand = static term from the two load drops + the edge term estimated from the "
          "capacitances at X1 of the schematic's operating point (flow/block_gilbert_pd.py hand_edge_offset; the "
          "extracted rows reuse the schematic's estimate, which does not know the layout's junction areas "
          "and wiring)."]
    if "tt" in edge:
        e = edge["tt"]
        L.append(f"At tt: C_gd {e['c_gd']*1e15:.1f} fF, C_X {e['c_x']*1e15:.1f} fF, dV_X {e['dv_x']*1e3:.0f} mV, "
                 f"charge per edge {e['q_edge']*1e15:.1f} fC, edge term {e['offset']:.3f} deg.")
    L += ["", f"![phase sweep]({os.path.basename(png)})", ""]
    L += linearity_mc_report(bm)

    L += ["## Static phase offset, Monte Carlo (kit *_mismatch sections, `setseed N` + `reset`)", "",
          "| view | corner | samples | seeds | mean [deg] | sigma [deg] | worst [deg] | sim - static hand: "
          "mean, spread [deg] |", "|---|---|---|---|---|---|---|---|"]
    for name, view in (("schematic", sch), ("extracted", pex)):
        for corner, mc in view.get("offset_mc", {}).items():
            seeds = sorted(int(k) for k in mc["samples"])
            res = [x["offset"] - x["hand"] for x in mc["samples"].values()]
            L.append(f"| {name} | {corner} | {len(seeds)} | {seeds[0]}..{seeds[-1]} | {mc['mean']:.3f} | "
                     f"{mc['sigma']:.3f} | {mc['worst']:.3f} | {sum(res)/len(res):.3f}, {max(res)-min(res):.3f} |")
    L += ["", "Static hand per sample: a hard-switched cell crosses zero where the two load drops balance, "
          "offset = 180*(drop_a/(drop_a+drop_b) - 1/2) deg. What is left, sim - static hand, is the edge "
          "term: the same in every sample (its spread), estimated by hand above.", ""]
    before = offset_before_layout()
    if before and "tt" in pex.get("offset_mc", {}):
        now = pex["offset_mc"]["tt"]
        L += [f"Extracted offset at tt before and after this layout: commit {LAYOUT_BEFORE} (one-row quad, "
              f"1 uA tail, 60/6 lower pair; its committed full-form report) nominal {before['nominal']:.3f} deg, "
              f"Monte Carlo worst {before['mc_worst']:.3f} deg (sigma {before['mc_sigma']:.3f}); this layout "
              f"(common-centroid, 2 uA tail, 200/6 pair) nominal "
              f"{pex['corners']['tt']['offset_nominal']['offset']:.3f} deg, Monte Carlo worst {now['worst']:.3f} deg "
              f"(sigma {now['sigma']:.3f}, {now['n']} samples). The larger pair the feedthrough needs carries more "
              "edge charge per V2 edge, which the doubled tail only partly pays back.", ""]
    L += offset_top_report(sch, pex)
    L += offset_frequency_report(sch, pex)

    L += ["## Balanced modulator", "",
          "Hand analysis per sample from that sample's quasi-static DC transfers (V2D swept with the "
          "carrier held at each state, V1D swept with V2 held at each state; both differential at a fixed "
          "common mode; flow/block_gilbert_pd.py hand_modulator): with the square carrier the output is the V2 "
          "transfer of the carrier's state, with the sine the Gilbert cell's bilinear form A(V1d) + "
          "p(V2d)*B(V1d); the lines are their 2-D Fourier coefficients. Feedthrough = the carrier line "
          "(fc) in dB below the weaker first sideband (fc +- fm). The fault rows show where a fault leaves "
          "the quasi-static picture (the sine carrier crossing a mis-sized quad).", "",
          "| view | carrier | corner | Vm [mV] | samples | MC worst sim / hand [dB] | MC mean [dB] | "
          "worst |sim - hand| [dB] |", "|---|---|---|---|---|---|---|---|"]
    views = [("schematic", sch), ("extracted", pex)] + [(f"fault {k[6:]}", v) for k, v in bm.items()
                                                       if k.startswith("fault_")]
    for name, view in views:
        for carrier, e in view.get("modulator", {}).items():
            for kind in ("mc", "mclo", "mchi"):
                for corner, mc in e.get(kind, {}).items():
                    worst = min(mc["samples"].values(), key=lambda x: x["feedthrough_db"])
                    dd = max((abs(x["feedthrough_db"] - x["hand"]["feedthrough_db"]) for x in mc["samples"].values()
                              if x["hand"]["feedthrough_db"] < 60), default=None)
                    L.append(f"| {name} | {carrier} | {corner} | {mc['vm']*1e3:g} | {len(mc['samples'])} | "
                             f"{check.fmt(mc['worst'])} / {check.fmt(worst['hand']['feedthrough_db'])} | "
                             f"{check.fmt(mc['mean'])} | {check.fmt(dd)} |")
    L += ["", f"Gated at Vm = {VM*1e3:g} mV (spec/conditions.csv mod_vm) by the brief's {spec.row('mod_feedthrough').limit:g} dB "
          f"and the design goal of {spec.limits()['mod_feedthrough_goal']['value']:g} dB (spec/limits.csv): the square-carrier "
          "feedthrough over the Monte Carlo at each corner run. The other amplitudes are printed: "
          "the carrier line comes from the lower pair's offset alone, so feedthrough moves about 6 dB per "
          "doubling of Vm (more at 100 mV: the pair's tanh averages the carrier line's slope down).", ""]

    L += ["### Carrier harmonics: A_n = sin(n*pi/2)/(n*pi/4) (ref 000 eq. 9-34), nominal cell", "",
          "The sidebands at n*fc +- fm scale as A_n: the ratios to the first are A_n/A_1 computed by code. "
          "A balanced cell has no line at fc and none at 2*fc +- fm (even n: A_n = 0); they are printed "
          "in dB below the first sideband (inf: exactly zero in the simulation).", "",
          "| view | carrier | corner | sideband 1 sim / hand [mV] | 3rd/1st sim / hand / A3/A1 | "
          "5th/1st sim / hand / A5/A1 | fc line [dB below] | 2fc +- fm [dB below] | 2fc [dB below] |",
          "|---|---|---|---|---|---|---|---|---|"]
    a31 = abs(square_harmonic(3) / square_harmonic(1))
    a51 = abs(square_harmonic(5) / square_harmonic(1))
    for name, view in views:
        for carrier, e in view.get("modulator", {}).items():
            for corner, nom in e.get("nominal", {}).items():
                s = nom["samples"]["0"]
                h = s["hand"]
                L.append(f"| {name} | {carrier} | {corner} | {s['sideband1']*1e3:.3f} / {h['sideband1']*1e3:.3f} | "
                         f"{s['third_to_first']:.4f} / {h['third_to_first']:.4f} / {a31:.4f} | "
                         f"{s['fifth_to_first']:.4f} / {h['fifth_to_first']:.4f} / {a51:.4f} | "
                         f"{check.fmt(s['feedthrough_db'])} | {check.fmt(s['second_db'])} | {check.fmt(s['second2fc_db'])} |")
    L.append("\nThe sine carrier is no square: its ratios follow the quad's tanh steering of a sine (hand), "
             "not A_n.")
    for corner, vos in sch.get("modulator", {}).get("square", {}).get("vos", {}).items():
        v0 = vos["samples"]["0"]
        L.append(f"\nA known {v0['vos']*1e3:g} mV offset on V2 ({corner}): simulated {check.fmt(v0['feedthrough_db'], 'dB')}, "
                 f"hand {check.fmt(v0['hand']['feedthrough_db'], 'dB')}.")
    L.append("")

    L += cos_report(bm, out_dir)
    L += vco_drive_report(bm)
    return L


# ---- Milestone 1's table from hand analysis (flow/confirm.py, reports/spec.md) -----------------
# The Monte Carlo terms come from the kit's local-mismatch parameters and the netlist's sizes
# (Pelgrom), never from the simulated spread: flow/kit.py mos_sigma_vt, rppd_sigma_r.

def expected_max(n, two_sided=False):
    """The expected largest of n unit gaussians (Blom's rank formula): the worst of n Monte Carlo
    samples lies about this many sigmas out; two_sided: of their magnitudes."""
    from statistics import NormalDist
    p = (n - 0.375) / (n + 0.25)
    return NormalDist().inv_cdf(0.5 + 0.5 * p if two_sided else p)


def sigma_load_ratio(path=SCH):
    """sigma of (R_OUTP - R_OUTN)/R from the strips' local mismatch (each strip its own draw)."""
    insts = netlist.instances(path, CELL)
    side = []
    for node in ("OUTP", "OUTN"):
        strips = [i for i, _, _ in netlist.series_chain(insts, node, "VDD")]
        r = [i["params"]["l"] / i["params"]["w"] for i in strips]          # equal sheets: R ~ l/w
        s = [kit.rppd_sigma_r(i["params"]["w"], i["params"]["l"], i["params"].get("m", 1.0)) for i in strips]
        side.append(math.sqrt(sum((a * b) ** 2 for a, b in zip(r, s))) / sum(r))
    return math.hypot(*side)


def sigma_offset_hand(path=SCH):
    """sigma of pd_offset [deg] by hand: a hard-switched cell crosses zero where the two load drops
    balance (hand_offset), so with drops D(1 +- eps/2) the offset is 180*eps/4 = 45*eps deg and
    eps is the loads' ratio error (the tail is common to both); the quad's and the lower pair's
    thresholds move the switching instants by sigma(VT)/slew, a few ns against a 10 us period."""
    return 45.0 * sigma_load_ratio(path)


def sigma_vos_hand(path=SCH):
    """sigma of the lower pair's input offset [V]: the two devices' threshold draws; their beta
    draws add n*UT*sigma(beta)/beta, some 5 uV against 200 uV, left out."""
    insts = netlist.instances(path, CELL)
    pair = [i for i in insts if i["model"].endswith("nmos") and i["nodes"][1] in ("V2P", "V2N")]
    return math.sqrt(sum(kit.mos_sigma_vt(i["model"], i["params"]["w"], i["params"]["l"], i["params"].get("m", 1.0)) ** 2
                         for i in pair))


def nominal_offset_hands(view):
    """{(bench, corner): hand offset [deg]} of the nominal runs: the ideal-square bench (static
    term from the load drops + the edge charge from the op's capacitances), the same at the top of
    the working range (its period and tail) and the VCO-driven
    bench (the same two terms at its own period + the V1-edge term of vd_hand_offset)."""
    out = {}
    for c, e in view.get("corners", {}).items():
        o = e.get("offset_nominal") or {}
        if o.get("hand_edge"):
            out[("square", c)] = o["hand"] + o["hand_edge"]["offset"]
    for c, o in view.get("offset_top", {}).items():
        if o.get("hand_edge"):
            out[("top", c)] = o["hand"] + o["hand_edge"]["offset"]
    for bench, key in (("vco", "vco_drive"), ("vco top", "vco_drive_top")):
        for c, s in view.get(key, {}).items():
            if s.get("hand_edge") and s.get("hand"):
                out[(bench, c)] = s["hand_offset"] + s["hand_edge"]["offset"] + s["hand"]["v1_term"]
    return out


def hand_row(meas, rid):
    """The hand prediction of a PD row at its worst corner: pd_offset the largest nominal hand
    offset over the 27 C matrix (the top of the working range included), with k*sigma_offset_hand
    added where a Monte Carlo ran (k: the expected worst of its sample count); pd_linearity the line
    shifted by that offset, 100*|off|/90 % of full scale; mod_feedthrough 20*log10(Vm/(2*k*sigma_vos_hand)) (carrier/sideband =
    2*Vos/Vm) at the Monte Carlo corner with the most samples."""
    sch = (meas.get(CELL) or {}).get("sch", {})
    nom = {k: v for k, v in nominal_offset_hands(sch).items() if spec.corner(k[1])["set"] == "matrix"}
    if rid in ("pd_offset", "pd_linearity"):
        if not nom:
            return None
        sig = sigma_offset_hand()
        cand = {f"{b} {c}": abs(v) for (b, c), v in nom.items()}
        for bench, key in (("square", "offset_mc"), ("top", "offset_top_mc"), ("vco", "vco_drive_mc")):
            for c, e in sch.get(key, {}).items():
                if (bench, c) in nom:
                    cand[f"{bench} {c} Monte Carlo"] = abs(nom[(bench, c)]) + expected_max(e["n"]) * sig
        where = max(cand, key=cand.get)
        if rid == "pd_offset":
            return {"value": cand[where], "corner": where,
                    "how": "the nominal offset by hand (load drops + the edge charge per V2 edge from the op's "
                           "capacitances, + the V1-edge term under the VCO) plus, over a Monte Carlo, the expected "
                           f"worst of its samples times sigma = 45*sigma(dR/R) of the loads = {sig:.3f} deg (kit rppd mismatch)"}
        # the linearity row is swept at every point the offset is judged (the bench's 100 kHz, the VCO-driven
        # bench, the top of the working range under ideal squares and under the VCO)
        lin = {k: 100.0 * v / 90.0 for k, v in cand.items()}
        where = max(lin, key=lin.get)
        return {"value": lin[where], "corner": where,
                "how": "the ideal line shifted by the hand offset: 100*|offset|/90 % of full scale"}
    if rid == "mod_feedthrough":
        mc = sch.get("modulator", {}).get("square", {}).get("mc", {})
        if not mc:
            return None
        c = min(mc, key=lambda k: mc[k]["worst"])
        n = len(mc[c].get("samples", {})) or int(spec.runsize("mc_samples", "full"))
        vos = expected_max(n, two_sided=True) * sigma_vos_hand()
        return {"value": 20.0 * math.log10(VM / (2.0 * vos)), "corner": f"{c} Monte Carlo",
                "how": f"carrier/sideband = 2*Vos/Vm with Vos the expected worst |offset| of {n} samples, "
                       f"sigma(Vos) = {sigma_vos_hand()*1e3:.3f} mV from the kit's delvto and the lower pair's W*L"}
    return None


def mc_row(view, rid):
    """The worst of a PD row over the Monte Carlo samples alone (schematic, every corner run)."""
    if rid == "pd_offset":
        v = [abs(e["worst"]) for k in ("offset_mc", "offset_top_mc", "vco_drive_mc") for e in view.get(k, {}).values()]
        return max(v) if v else None
    if rid == "pd_linearity":
        v = [e["worst"] for k in ("sweep_mc", "sweep_top_mc") for e in view.get(k, {}).values()]
        return max(v) if v else None
    if rid == "mod_feedthrough":
        return figure(view, rid)
    return None
