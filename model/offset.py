import math
import os
import re

from model import spice

KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
PELGROM = {"nmos_vt": "sg13g2_lv_nmos_delvto_mm", "nmos_beta": "sg13g2_lv_nmos_factuo_mm",
           "pmos_vt": "sg13g2_lv_pmos_delvto_mm", "pmos_beta": "sg13g2_lv_pmos_factuo_mm"}
OP_NAMES = ["pair_gm", "pair_id", "pair_w", "pair_l", "pair_m", "load_gm", "load_id", "load_w", "load_l", "load_m"]


def kit_pelgrom(path=None):
    """The kit's mismatch coefficients (one sigma per square root of um^2): threshold in V, current factor
    as a fraction, from its ngspice mismatch library."""
    path = path or os.path.join(os.environ.get("PDK_ROOT", ""), KIT_MISMATCH)
    if not os.path.isfile(path):
        raise spice.SpiceError(f"{path}: no such file (PDK_ROOT)")
    with open(path) as fh:
        text = fh.read()
    out = {}
    for key, name in PELGROM.items():
        found = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)
        if not found:
            raise spice.SpiceError(f"{path}: no parameter {name}")
        out[key] = float(found.group(1))
    return out


def integrator_offset_sigma(op, pelgrom):
    """Sigma of the integrator's input offset, V: its NMOS pair and PMOS mirror loads, threshold and current
    factor, each pair of devices drawn apart. The loop holds outp - outn at this offset."""
    area_pair = op["pair_w"] * op["pair_l"] * op["pair_m"] * 1e12
    area_load = op["load_w"] * op["load_l"] * op["load_m"] * 1e12
    if min(area_pair, area_load, op["pair_gm"], op["load_gm"], op["pair_id"]) <= 0:
        raise spice.SpiceError("the integrator's operating point gives no area, gm or current")
    vt_pair = pelgrom["nmos_vt"] / math.sqrt(area_pair)
    vt_load = pelgrom["pmos_vt"] / math.sqrt(area_load) * op["load_gm"] / op["pair_gm"]
    beta = math.hypot(pelgrom["nmos_beta"] / math.sqrt(area_pair), pelgrom["pmos_beta"] / math.sqrt(area_load))
    beta_volts = beta * op["pair_id"] / op["pair_gm"]
    return math.sqrt(2) * math.sqrt(vt_pair ** 2 + vt_load ** 2 + beta_volts ** 2)
