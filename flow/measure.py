"""Figures from the RESULT lines of the bench runs, and the hand analysis they are held against.

Each function takes parsed RESULT records (dicts) and returns plain numbers; the ngspice decks
print, this file measures, flow/check.py judges against spec/.
"""
import glob
import json
import math
import os
import sys

import numpy as np

PHI_LO, PHI_HI = 10.0, 170.0      # pd_linearity window of the brief (degrees)
FC, FM = 100e3, 12.5e3            # modulator tones of benches/pd_modulator.ctl
VM = 0.05                         # its modulating amplitude, V peak differential (pd_modulator.spice)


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
            "sim_slope": float(slope), "hand_slope": float(2.0 * fs / 180.0),
            "phases": phi.tolist(), "vav": vav.tolist(), "ideal": ideal.tolist()}


def zero_crossing(phases, vav):
    """Phase where the average output crosses zero, from a straight-line fit near quadrature."""
    a, b = np.polyfit(np.asarray(phases), np.asarray(vav), 1)
    return -b / a


def hand_offset(drop_a, drop_b):
    """Static offset from the load drops alone: V_av(phi) = -drop_a*(1-p) + drop_b*p, p = phi/180,
    crosses zero at p = drop_a/(drop_a+drop_b); a hard-switched cell has no other first-order term."""
    return 180.0 * (drop_a / (drop_a + drop_b) - 0.5)


def offsets(recs):
    """pd_offset per sample: zero crossing minus 90 deg, with the hand prediction beside it."""
    out = {}
    for seed in sorted({r["seed"] for r in recs}):
        rs = [r for r in recs if r["seed"] == seed]
        st = states(rs)
        pts = sorted((r["phase"], r["vav"]) for r in rs if "phase" in r)
        off = zero_crossing([p for p, _ in pts], [v for _, v in pts]) - 90.0
        out[int(seed)] = {"offset": float(off), "hand": hand_offset(st["drop_a"], st["drop_b"]), **st}
    return out


def spectrum(recs, vm=VM):
    """Modulator lines per sample: amplitudes by frequency, carrier feedthrough in dB below the
    weaker first sideband, the third-to-first sideband ratio, and the hand-analysis prediction of
    the feedthrough from the same sample's DC transfer where the bench printed one."""
    out = {}
    for seed in sorted({r["seed"] for r in recs}):
        amp = {round(r["f"]): r["amp"] for r in recs if r["seed"] == seed and "f" in r}
        dc = [r for r in recs if r["seed"] == seed and "vd" in r]
        vos = next(r["vos"] for r in recs if r["seed"] == seed and "vos" in r)
        sb1 = min(amp[round(FC - FM)], amp[round(FC + FM)])
        sb3 = min(amp[round(3 * FC - FM)], amp[round(3 * FC + FM)])
        out[int(seed)] = {"amp": {str(k): v for k, v in amp.items()}, "sideband1": sb1,
                          "carrier": amp[round(FC)],
                          "feedthrough_db": float(20 * math.log10(sb1 / max(amp[round(FC)], 1e-30))),
                          "third_to_first": sb3 / sb1,
                          "vos": vos,
                          "hand": hand_modulator(dc, vm, vos) if dc else None}
    return out


def carrier_transfer(recs):
    """The part of the quasi-static DC transfer that the carrier multiplies: half the difference
    of the two carrier states (a load mismatch adds the same term to both and drops out)."""
    out = {}
    for state in (-1.0, 1.0):
        pts = sorted((r["vd"], r["vod"]) for r in recs if r.get("v1") == state)
        if not pts:
            raise ValueError(f"DC transfer lacks carrier state {state}")
        out[state] = (np.array([p for p, _ in pts]), np.array([v for _, v in pts]))
    x = out[1.0][0]
    return x, 0.5 * (out[1.0][1] - np.interp(x, *out[-1.0]))


def hand_modulator(recs, vm, vos):
    """Hand analysis of a hard-switched balanced modulator from the quasi-static DC transfer f(V2d):
    the square carrier multiplies f by a +-1 wave whose fundamental is A1 = 4/pi (ref 000 eq. 9-34),
    so the carrier line is A1*|mean f(vos + vm sin)| and each first sideband A1/2*|1st harmonic|."""
    x, y = carrier_transfer(recs)
    th = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    f = np.interp(vos + vm * np.sin(th), x, y)
    a1 = 4.0 / math.pi
    carrier = a1 * abs(f.mean())
    sideband = a1 / 2.0 * 2.0 * abs(np.mean(f * np.sin(th)))
    return {"carrier": carrier, "sideband1": sideband,
            "feedthrough_db": 20 * math.log10(sideband / carrier) if carrier > 0 else math.inf,
            "gain_at_zero": float(np.interp(0.0, x, np.gradient(y, x)))}


def load_parts(run_dir, view, bench, corner, tag):
    """All parts (mc1, mc2, ...) of a split Monte Carlo run, merged."""
    recs = []
    for p in sorted(glob.glob(os.path.join(run_dir, view, f"{bench}.{corner}.{tag}*", "results.txt"))):
        recs += parse(p)
    if not recs:
        raise FileNotFoundError(f"{run_dir}/{view}/{bench}.{corner}.{tag}*")
    return recs


def measure_view(run_dir, view):
    """Every figure a view's runs support; absent benches are simply not in the result."""
    out = {"corners": {}}
    for d in sorted(glob.glob(os.path.join(run_dir, view, "pd_phase_sweep.*.nom"))):
        corner = os.path.basename(d).split(".")[1]
        out["corners"].setdefault(corner, {})["sweep"] = sweep(parse(os.path.join(d, "results.txt")))
    for d in sorted(glob.glob(os.path.join(run_dir, view, "pd_offset_mc.*.nom"))):
        corner = os.path.basename(d).split(".")[1]
        out["corners"].setdefault(corner, {})["offset_nominal"] = offsets(parse(os.path.join(d, "results.txt")))[0]
    mc = glob.glob(os.path.join(run_dir, view, "pd_offset_mc.*.mc*"))
    if mc:
        corner = os.path.basename(mc[0]).split(".")[1]
        o = offsets(load_parts(run_dir, view, "pd_offset_mc", corner, "mc"))
        v = np.array([s["offset"] for s in o.values()])
        out["offset_mc"] = {"corner": corner, "samples": o, "mean": float(v.mean()),
                            "sigma": float(v.std(ddof=1)) if len(v) > 1 else 0.0,
                            "worst": float(v[np.argmax(np.abs(v))])}
    for carrier in ("square", "sine"):
        for kind, tag in (("mc", f"{carrier}.mc"), ("nominal", f"{carrier}.nom"), ("vos", f"{carrier}.vos")):
            hits = glob.glob(os.path.join(run_dir, view, f"pd_modulator.*.{tag}*"))
            if not hits:
                continue
            corner = os.path.basename(hits[0]).split(".")[1]
            sp = spectrum(load_parts(run_dir, view, "pd_modulator", corner, tag))
            entry = {"corner": corner, "samples": sp}
            if kind == "vos" and carrier == "square":
                # the nominal cell's DC transfer with the known injected offset, by hand
                nom = load_parts(run_dir, view, "pd_modulator", corner, "square.nom")
                entry["hand_from_nominal"] = hand_modulator([r for r in nom if "vd" in r], VM,
                                                            sp[0]["vos"])
            if kind == "mc":
                v = np.array([s["feedthrough_db"] for s in sp.values()])
                entry.update(worst=float(v.min()), mean=float(v.mean()))
            out.setdefault("modulator", {}).setdefault(carrier, {})[kind] = entry
    return out


if __name__ == "__main__":
    # python3 flow/measure.py RUN_DIR VIEW... -> RUN_DIR/measurements.json
    run_dir, views = sys.argv[1], sys.argv[2:]
    res = {v: measure_view(run_dir, v) for v in views}
    with open(os.path.join(run_dir, "measurements.json"), "w") as f:
        json.dump(res, f, indent=1)
    print(f"measure: {', '.join(views)} -> {run_dir}/measurements.json")
