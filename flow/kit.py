"""Values read from the kit's own model files, for the hand analysis: never typed in.

cap_cmim (MIM capacitor, same folder):
  cornerCAP.lib      cap_carea of each section (F/um^2; a product like 0.9*1.5E-15)
  capacitors_mod.lib the cmim_core model card's CJSW (F/um of perimeter)
  C = cap_carea * w * l + CJSW * 2 * (w + l)    (w, l in um)

rppd (poly resistor, ref: $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models):
  cornerRES.lib      sheet resistance rsh_rppd of each section (res_typ, res_bcs, res_wcs, ..._mismatch)
  resistors_mod.lib  the rppd subcircuit: weff = w + dw, head (contact) resistance rzspec/w at each
                     end, and the r3_cmc card's own width offset xw (in um, as r3_cmc applies it)
  R = rsh * l / (w + dw + xw) + 2 * rzspec / w,  each term with its temperature coefficients
"""
import functools
import math
import os
import re

KIT = "ihp-sg13g2"


def models_dir():
    pdk, root = os.environ.get("PDK", ""), os.environ.get("PDK_ROOT", "")
    if pdk != KIT:
        raise RuntimeError(f"nokit: {pdk or '(PDK unset)'}")
    d = os.path.join(root, pdk, "libs.tech", "ngspice", "models")
    if not os.path.isdir(d):
        raise RuntimeError(f"nokit: {pdk} (not found under PDK_ROOT='{root}')")
    return d


def _read(name):
    # the kit is checked on every read (nokit); the file itself is read once
    return _read_file(os.path.join(models_dir(), name))


@functools.lru_cache(maxsize=None)
def _read_file(path):
    with open(path) as f:
        return f.read()


def _num(s):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s.strip())
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}
    return float(m.group(1)) * scale[m.group(2).lower()]


def rppd_sheet(section):
    """rsh_rppd [ohm/sq] of a cornerRES.lib section, e.g. res_typ or res_wcs_mismatch."""
    text = _read("cornerRES.lib")
    m = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not m:
        raise KeyError(f"cornerRES.lib has no section {section}")
    return float(re.search(r"rsh_rppd\s*=\s*([-+0-9.eE]+)", m.group(1)).group(1))


def rppd_geometry():
    """The rppd subcircuit's width offsets [m] and head resistance parameter [ohm*m]."""
    text = _read("resistors_mod.lib")
    sub = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.M | re.S | re.I).group(1)
    dw = _num(re.search(r"weff\s*=\s*w\s*\+\s*([-+0-9.eE]+[a-z]?)", sub).group(1))
    rzspec = _num(re.search(r"rzspec\s*=\s*([-+0-9.eE]+[a-z]?)", sub).group(1))
    card = re.search(r"^\.model\s+res_rppd\b(.*?)(?=^\s*\.|\Z)", text, re.M | re.S | re.I).group(1)
    xw_um = float(re.search(r"\bxw\s*=\s*([-+0-9.eE]+)", card).group(1))
    return {"dw": dw, "xw": xw_um * 1e-6, "rzspec": rzspec}


def rppd_tempco():
    """The r3_cmc card's temperature coefficients: tc1, tc2 of the body, tc1rc of the heads."""
    text = _read("resistors_mod.lib")
    card = re.search(r"^\.model\s+res_rppd\b(.*?)(?=^\s*\.|\Z)", text, re.M | re.S | re.I).group(1)
    return {k: float(re.search(rf"\b{k}\s*=\s*([-+0-9.eE]+)", card).group(1)) for k in ("tc1", "tc2", "tc1rc")}


def rppd_resistance(w, l, section, temp=27.0):
    """Resistance of one straight rppd strip (w, l in m) at a cornerRES.lib section and a
    temperature (C; the card's coefficients from 27 C: body tc1, tc2, heads tc1rc)."""
    g = rppd_geometry()
    t, dt = rppd_tempco(), temp - 27.0
    body = rppd_sheet(section) * l / (w + g["dw"] + g["xw"]) * (1.0 + t["tc1"] * dt + t["tc2"] * dt * dt)
    return body + 2.0 * g["rzspec"] / w * (1.0 + t["tc1rc"] * dt)


def _section(file, section):
    text = _read(file)
    m = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not m:
        raise KeyError(f"{file} has no section {section}")
    return m.group(1)


def cmim_area_density(section):
    """cap_carea [F/um^2] of a cornerCAP.lib section, e.g. cap_typ or cap_wcs_mismatch."""
    expr = re.search(r"cap_carea\s*=\s*([-+0-9.eE*]+)", _section("cornerCAP.lib", section)).group(1)
    out = 1.0
    for factor in expr.split("*"):
        out *= float(factor)
    return out


def cmim_perimeter_density():
    """CJSW [F/um] of the cmim_core model card."""
    card = re.search(r"^\.model\s+cmim_core\b.*$", _read("capacitors_mod.lib"), re.M | re.I).group(0)
    return float(re.search(r"CJSW\s*=\s*([-+0-9.eE]+)", card, re.I).group(1))


def cmim_capacitance(w, l, section):
    """Capacitance [F] of one cap_cmim (w, l in m) at a cornerCAP.lib section."""
    wu, lu = w * 1e6, l * 1e6
    return cmim_area_density(section) * wu * lu + cmim_perimeter_density() * 2.0 * (wu + lu)


# ---- local mismatch (the *_mismatch sections), for the Pelgrom hand estimates -------------------
# sg13_hv_nmos / sg13_hv_pmos (sg13g2_moshv_mismatch.lib, applied in sg13g2_moshv_mod_mismatch.lib):
#   delvto = agauss(0, <model>_delvto_mm/sqrt(m*l*w*1e12), 1): sigma(VT) = delvto_mm/sqrt(W*L) [V, um]
#   factuo = agauss(1, <model>_factuo_mm/sqrt(m*l*w*1e12), 1): sigma(beta)/beta likewise
# rppd (resistors_mod_mismatch.lib; r3_cmc.va applies them): rsh*exp(0.01*N*smm_rsh/sqrt(m*l*w)),
#   w + N*smm_w/sqrt(m*l), l + N*smm_l/sqrt(m*w) (um), each N a unit gaussian of its own

def mos_mismatch(model):
    """{"delvto": V*um, "factuo": 1*um} of sg13_hv_nmos or sg13_hv_pmos."""
    text = _read("sg13g2_moshv_mismatch.lib")
    name = {"sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}[model]
    return {k: float(re.search(rf"{name}_{k}_mm\s*=\s*([-+0-9.eE]+)", text).group(1)) for k in ("delvto", "factuo")}


def mos_sigma_vt(model, w, l, m=1.0):
    """sigma of one device's threshold shift [V] at total width w and length l [m]."""
    return mos_mismatch(model)["delvto"] / math.sqrt(m * w * l * 1e12)


def rppd_mismatch():
    """{"rsh": %*um, "w": um^1.5, "l": um^1.5} of the rppd card's smm_ parameters."""
    text = _read("resistors_mod_mismatch.lib")
    sub = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.M | re.S | re.I).group(1)
    return {k: float(re.search(rf"smm_{k}\s*=\s*([-+0-9.eE]+)", sub).group(1)) for k in ("rsh", "w", "l")}


def rppd_sigma_r(w, l, m=1.0):
    """sigma(dR/R) of one rppd strip of width w and length l [m] from its three local terms."""
    mm, wu, lu = rppd_mismatch(), w * 1e6, l * 1e6
    return math.sqrt((0.01 * mm["rsh"] / math.sqrt(m * wu * lu)) ** 2 + (mm["w"] / math.sqrt(m * lu) / wu) ** 2
                     + (mm["l"] / math.sqrt(m * wu) / lu) ** 2)


def cmim_sigma_c(w, l):
    """sigma(dC/C) of one cap_cmim of w x l [m]: capacitors_mod_mismatch.lib draws cap_carea_mm =
    agauss(1, s, 1) per instance and scales C by 1 + (cap_carea_mm - 1)/sqrt(l*w*1e12)."""
    text = _read("capacitors_mod_mismatch.lib")
    s = float(re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([-+0-9.eE]+)", text).group(1))
    return s / math.sqrt(w * l * 1e12)
