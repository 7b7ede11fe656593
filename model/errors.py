import math
import os
import re

from tools.netlist import read_subckt
from model.params import ParameterError

MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
KIND = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def pelgrom():
    """Threshold mismatch coefficient of each lv device kind, V um, from the kit's mismatch library."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), MISMATCH)
    try:
        text = open(path).read()
    except OSError:
        raise ParameterError(f"{path}: the kit's mismatch library is missing") from None
    out = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)", text)
        if not match:
            raise ParameterError(f"{path}: no delvto mismatch for lv {kind}")
        out[kind] = float(match.group(1))
    return out


def devices(path, cell):
    """Name to (kind, area in um^2) of the MOS devices of a subcircuit."""
    try:
        _, found, _ = read_subckt(path, cell)
    except (OSError, ValueError) as err:
        raise ParameterError(f"{path}: {err}") from None
    out = {name.lower(): (KIND[d.model], d.um("w") * d.um("l") * float(d.parameters.get("m", "1")))
           for name, d in found.items() if d.model in KIND}
    if not out:
        raise ParameterError(f"{path}: no devices of {cell}")
    return out


def sigma_vt(a_vt, device):
    kind, area = device
    return a_vt[kind] / math.sqrt(area)


def spread(sensitivity, found, a_vt):
    """sigma of a level from its sensitivity to each device's threshold: sqrt(sum (S_i sigma_i)^2)."""
    total = 0.0
    for name, s in sensitivity.items():
        if name not in found:
            raise ParameterError(f"no device {name} for its sensitivity")
        total += (s * sigma_vt(a_vt, found[name])) ** 2
    return math.sqrt(total)


def offset(p, netlist, gm_schematic):
    """Differential offset at outp - outn and the share of the servo's range that the mismatch takes.

    The servo holds outp - outn at its own input offset, so that offset is the differential offset.
    It supplies sum with the current that levels outp with outn: the systematic part from the block
    testbenches, and a random part from the levels of in and ref, which gm_aux turns into current, and
    from gm_aux's in half, whose transconductance the model splits equally between its NMOS and PMOS.
    """
    a_vt = pelgrom()
    m, a, g, s = p["tia_main"], p["tia_aux"], p["gm_aux"], p["servo"]
    level = lambda block, names: {n: block[f"level_per_vt_{n}"] for n in names}
    sigma_in = spread(level(m, ("xmn1", "xmp1", "xmp2")), devices(netlist, "tia_main"), a_vt)
    sigma_ref = spread(level(g, ("xmn", "xmp", "xmpc")), devices(netlist, "dc_replica"), a_vt)
    sigma_trip = spread(level(a, ("xmn1", "xmp1", "xmp2")), devices(netlist, "tia_aux"), a_vt)
    in_half = devices(gm_schematic, "gm_aux")
    own = [0.5 * g["gm_s"] * sigma_vt(a_vt, in_half[n]) for n in ("xmni", "xmpi")]
    servo_devices = ("xm1a", "xm1b", "xm2a", "xm2b", "xm3", "xm4")
    sigma_os = spread({n: s[f"offset_per_vt_{n}"] for n in servo_devices}, devices(netlist, "servo"), a_vt)

    sigma_i = math.sqrt((g["gm_s"] * sigma_in) ** 2 + (g["gm_s"] * sigma_ref) ** 2 + sum(x * x for x in own)
                        + (sigma_trip / a["rf_ohm"]) ** 2)
    # current that the servo puts into sum: tia_aux's need at the level of outn, and what gm_aux sinks
    i_sys = (s["op_corr_ua"] + g["op_idc_ua"]) * 1e-6
    source = s["i_tail_ua"] * 1e-6 - s["i_sink_ua"] * 1e-6
    sink = s["i_sink_ua"] * 1e-6
    share = max((i_sys + 3 * sigma_i) / source, (3 * sigma_i - i_sys) / sink)
    os_sys = s["op_balance_mv"] * 1e-3
    return {"offset_sys_v": os_sys, "offset_sigma_v": sigma_os,
            "offset_low_v": os_sys - 3 * sigma_os, "offset_high_v": os_sys + 3 * sigma_os,
            "servo_sys_a": i_sys, "servo_sigma_a": sigma_i, "servo_share": share,
            "level_sigma_in_v": sigma_in, "level_sigma_ref_v": sigma_ref}
