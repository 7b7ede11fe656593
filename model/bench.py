import json
import os
import subprocess
import sys

import numpy as np

from tools.netlist import value
from model.channel import Channel, peak
from model.errors import offset
from model.params import ParameterError, fit_flicker, fit_integrator, read_figures, read_spectrum

BENCHES = "benches/model"
TOP = "cells/onechannel_tia.spice"
# the drawn gm_aux matches this netlist by LVS, and its extracted devices carry other names
GM_SCHEMATIC = "cells/gm_aux.spice"
STAGE = ["a0", "fa_hz", "ctot_f", "rf_ohm", "cf_f", "level_per_vt_xmn1", "level_per_vt_xmp1", "level_per_vt_xmp2"]
GM = ["gm_s", "cin_f", "cout_f", "op_idc_ua", "level_per_vt_xmn", "level_per_vt_xmp", "level_per_vt_xmpc"]
SERVO = ["gs_1k_s", "gs_10k_s", "cout_f", "op_corr_ua", "op_balance_mv", "i_tail_ua", "i_sink_ua",
         "offset_per_vt_xm1a", "offset_per_vt_xm1b", "offset_per_vt_xm2a", "offset_per_vt_xm2b",
         "offset_per_vt_xm3", "offset_per_vt_xm4",
         "gm_a_s", "gm_b_s", "gm_t_s", "gm_sink_s", "gm_f_s", "gm_fb_s", "rt_ohm", "rs_ohm"]

# ports of a stage after settle
EXTRA_PORTS = {"tia_main": "vbpm", "tia_aux": ""}

# fit bands: where each source reaches the output
STAGE_FIT_HZ = (3e4, 3e7)
GM_FIT_HZ = (1e5, 3e7)
SERVO_FIT_HZ = (3e3, 3e7)


def capacitor(path, name):
    """Value of capacitor NAME in a netlist, in F."""
    for line in open(path):
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower() == name.lower():
            try:
                return value(fields[3])
            except ValueError as err:
                raise ParameterError(f"{path}: {err}") from None
    raise ParameterError(f"{path}: no capacitor {name}")


def simulate(name, deck, includes, stage=None):
    """Writes the deck with the corner's includes after its title, runs ngspice, returns its folder."""
    folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    lines = open(os.path.join(BENCHES, deck)).read().splitlines()
    body = [lines[0]] + [f".include {path}" for path in includes] + lines[1:]
    text = "\n".join(body) + "\n"
    if stage:
        text = text.replace("PORTS", EXTRA_PORTS[stage]).replace("STAGE", stage)
    open(os.path.join(folder, "run.sp"), "w").write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    bad = [line for line in open(os.path.join(folder, "run.log")) if line.startswith(("Error", "doAnalyses"))]
    if code != 0 or bad:
        raise ParameterError(f"{name}: ngspice failed ({code}) {''.join(bad[:3]).strip()}")
    return folder


def parameters():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    cells = [header, netlist]
    p = {}
    for stage in ("tia_main", "tia_aux"):
        folder = simulate(stage, "stage.sp", cells, stage)
        p[stage] = read_figures(os.path.join(folder, "run.log"), STAGE)
        f, s = read_spectrum(os.path.join(folder, "en2.txt"))
        p[stage]["en_white"], p[stage]["en_corner"] = fit_flicker(f, s, *STAGE_FIT_HZ)

    folder = simulate("gm_aux", "gm_aux.sp", cells)
    p["gm_aux"] = read_figures(os.path.join(folder, "run.log"), GM)
    f, s = read_spectrum(os.path.join(folder, "in2.txt"))
    p["gm_aux"]["in_white"], p["gm_aux"]["in_corner"] = fit_flicker(f, s, *GM_FIT_HZ)

    folder = simulate("servo", "servo.sp", cells)
    p["servo"] = read_figures(os.path.join(folder, "run.log"), SERVO)
    # an integrator's transconductance falls ten times a decade
    p["servo"]["k_rad"] = p["servo"]["gs_1k_s"] * 2 * np.pi * 1e3
    f, s = read_spectrum(os.path.join(folder, "in2.txt"))
    p["servo"]["es_white"], p["servo"]["is_white"] = fit_integrator(f, s, p["servo"]["k_rad"], *SERVO_FIT_HZ)

    p["wires"] = {"in": capacitor(TOP, "CW_in"), "sum": capacitor(TOP, "CW_sum")}
    p["detector"] = {"cdet_f": capacitor(os.path.join(BENCHES, "channel.sp"), "cdet")}
    return p


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if name not in os.environ:
            print(f"model: {name} is not set", file=sys.stderr)
            return 2
    temp = float(os.environ["SIGNOFF_TEMP"])
    try:
        p = parameters()
        errors = offset(p, os.environ["SIGNOFF_NETLIST"], GM_SCHEMATIC)
        folder = simulate("channel", "channel.sp", [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], TOP])
        spice = read_figures(os.path.join(folder, "run.log"), ["noise_diff_v", "op_supply_ma"])
    except (ParameterError, KeyError, ValueError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    if spice["op_supply_ma"] < 1.0:
        print("model: the whole circuit's operating point has the bias core off", file=sys.stderr)
        return 1

    channel = Channel(p, temp)
    budget = channel.budget()
    total = channel.total_rms()
    outp, outn, diff = channel.signal()
    diff_peak, diff_time = peak(diff)
    main_peak, _ = peak(outn * -1.0)
    aux_peak, _ = peak(outp)

    for block, source, power in budget:
        print(f"{block} {source}: {np.sqrt(power) * 1e6:.2f} uV rms")
    print(f"noise_model_uv = {total * 1e6:.2f}")
    print(f"noise_spice_uv = {spice['noise_diff_v'] * 1e6:.2f}")
    print(f"noise_error_pct = {100 * abs(total - spice['noise_diff_v']) / spice['noise_diff_v']:.2f}")
    print(f"model_peak_mv = {diff_peak * 1e3:.2f}")
    print(f"model_peaking_ns = {diff_time * 1e9:.2f}")
    print(f"model_main_peak_mv = {main_peak * 1e3:.2f}")
    print(f"model_aux_peak_mv = {aux_peak * 1e3:.2f}")
    print(f"model_snr = {diff_peak / total:.1f}")
    print(f"model_offset_low_mv = {errors['offset_low_v'] * 1e3:.2f}")
    print(f"model_offset_high_mv = {errors['offset_high_v'] * 1e3:.2f}")
    print(f"model_servo_current_ua = {errors['servo_sys_a'] * 1e6:.1f}")
    print(f"model_servo_sigma_ua = {errors['servo_sigma_a'] * 1e6:.1f}")
    print(f"model_servo_share_pct = {errors['servo_share'] * 100:.1f}")

    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp_c": temp, "parameters": p,
              "spice": spice, "model": {"noise_v": total, "peak_v": diff_peak, "peaking_s": diff_time,
                                        "main_peak_v": main_peak, "aux_peak_v": aux_peak},
              "errors": errors}
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "model.json"), "w") as out:
        json.dump(record, out, indent=1, default=float)
    return 0


if __name__ == "__main__":
    sys.exit(main())
