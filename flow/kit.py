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
