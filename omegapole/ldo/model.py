import math

from omegapole.ldo.circuit import Circuit, Mos

FOLLOWER_MODEL = ("M3",)


class ModelError(Exception):
    pass


def _devices(report, cell):
    for entry in report["cells"]:
        if entry["name"] == cell:
            return {device["name"]: device for device in entry["devices"]}
    raise ModelError(f"cell {cell} missing from the sizing report")


def _small_signal(device, nodes, tables):
    """Table values of one kit MOS at the terminal voltages of an operating point."""
    mos = Mos.from_json(device)
    voltages = {pin: nodes[pin] for pin in (mos.d, mos.g, mos.s, mos.b)}
    bias = Circuit.bias(mos, voltages)
    values = tables[mos.kind].at(mos.w_um, mos.l_um, bias.vgs, bias.vds, bias.vsb)
    return values


def coupling_f(report):
    return sum(device["pf"] for device in _devices(report, "ldo").values()
               if device.get("model") == "cap_cmim" and device["name"].startswith("CA2")) * 1e-12


def gain(report, point, tables, frequency=math.inf):
    """Gain from VOUT to VG: gm1 into the diode MRD through CA2, then M3 and the E-SSF (at unity)."""
    top = _devices(report, "ldo")
    nodes = point["nodes_v"]
    gm1 = _small_signal(top["M1"], nodes, tables)["gm"]
    rd = _small_signal(top["MRD"], nodes, tables)
    m3 = _small_signal(top["M3"], nodes, tables)
    follower = m3["gm"] / (m3["gm"] + m3["gmb"] + m3["gds"])
    load = 1 / (rd["gm"] + rd["gds"])
    if math.isfinite(frequency):
        load = abs(load + 1 / (2j * math.pi * frequency * coupling_f(report)))
    return gm1 * load * follower


def gain_hf(report, point, tables):
    return gain(report, point, tables)


def pass_gm(report, point, tables):
    device = _devices(report, "ldo_pass")["MP"]
    return _small_signal(device, point["nodes_v"], tables)["gm"]


def ugf_dominant(report, point, tables, steps=60):
    """Unity-gain frequency of the output-pole-dominant model, A(f) gmP / (2 pi f CL) = 1.

    A(f) carries the lag of VA2 (CA2 in series with the diode MRD); the crossing is found by
    bisection on log f between 1 kHz and 10 GHz.
    """
    gmp, cl = pass_gm(report, point, tables), report["bench"]["cl_f"]
    loop = lambda f: gain(report, point, tables, f) * gmp / (2 * math.pi * f * cl)
    low, high = math.log(1e3), math.log(1e10)
    if not loop(math.exp(low)) > 1 > loop(math.exp(high)):
        raise ModelError("the output-pole-dominant loop gain does not cross unity between 1 kHz and 10 GHz")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if loop(math.exp(middle)) > 1 else (low, middle)
    return math.exp(0.5 * (low + high))


def undershoot_estimate(report, corner_points, tables):
    """Static error of the FVF loop over the load step, the integral of dVSG / A(IL) from 0.1 to 5 mA."""
    total = 0.0
    for low, high in zip(corner_points, corner_points[1:]):
        vsg = [p["nodes_v"]["VIN"] - p["nodes_v"]["VG"] for p in (low, high)]
        gains = [gain_hf(report, p, tables) for p in (low, high)]
        total += (vsg[1] - vsg[0]) * 0.5 * (1 / gains[0] + 1 / gains[1])
    return total


def predict(report, corner, tables):
    points = report["operating_points"][corner.name]
    if len(points) < 2:
        raise ModelError(f"{corner.name}: fewer than two operating points")
    light, heavy = points[0], points[-1]
    return {
        "ugf_light_model_hz": round(ugf_dominant(report, light, tables), 1),
        "ugf_heavy_model_hz": round(ugf_dominant(report, heavy, tables), 1),
        "gain_hf_light": round(gain_hf(report, light, tables), 4),
        "gain_hf_heavy": round(gain_hf(report, heavy, tables), 4),
        "gm_pass_light_s": pass_gm(report, light, tables),
        "gm_pass_heavy_s": pass_gm(report, heavy, tables),
        "undershoot_static_mv": round(undershoot_estimate(report, points, tables) * 1e3, 2),
        "iq_light_ua": round((light["supply_a"] - light["load_a"]) * 1e6, 2),
        "vout_v": [round(p["nodes_v"]["VOUT"], 5) for p in points],
    }
