import math

# cap_cmim of the kit's ngspice model (cmim_core) at the typical corner, as the sizer takes it in
# omegapole/ldo/block.py. They are repeated here because that module needs numpy.
MIM_PF_UM2 = 1.5e-3               # CJ, cap_carea
MIM_PF_UM = 40e-6                 # CJSW
MIM_TOLERANCE = 0.01              # between a unit's recorded pF and its drawn size


class FigureError(ValueError):
    pass


def _positive(name, value):
    # bool is an int to Python, and a string is never read as a number here
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{name} must be a number, not {value!r}")
    if not (math.isfinite(value) and value > 0):
        raise FigureError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


# RESPONSE TIME AND FIGURE OF MERIT

def response_time(capacitance_f, droop_v, max_load_a):
    """T_R = C·ΔVOUT/IMAX in seconds, from equation (3) of "A 312 ps response-time LDO with enhanced super
    source follower in 28 nm CMOS"."""
    capacitance_f = _positive("capacitance", capacitance_f)
    droop_v = _positive("output droop", droop_v)
    max_load_a = _positive("maximum load", max_load_a)
    return capacitance_f * droop_v / max_load_a


def figure_of_merit(capacitance_f, droop_v, max_load_a, quiescent_a):
    """FOM = T_R·IQ/IMAX in seconds."""
    quiescent_a = _positive("quiescent current", quiescent_a)
    return response_time(capacitance_f, droop_v, max_load_a) * quiescent_a / max_load_a


# ON-CHIP CAPACITANCE

def _unit_pf(device, where):
    recorded = _positive(f"{where}: pf", device.get("pf"))
    width = _positive(f"{where}: w_um", device.get("w_um"))
    length = _positive(f"{where}: l_um", device.get("l_um"))
    drawn = MIM_PF_UM2 * width * length + MIM_PF_UM * 2 * (width + length)
    if abs(drawn - recorded) > MIM_TOLERANCE * recorded:
        raise FigureError(f"{where}: {recorded:g} pF recorded but {width:g} x {length:g} um gives {drawn:.4g} pF")
    return recorded


def block_capacitance(sizing):
    """Total nominal cap_cmim of the sizing report's top cell and every cell placed in it, in farads."""
    try:
        top = sizing["cell"]
        if "cells" in sizing:
            cells = {cell["name"]: cell["devices"] for cell in sizing["cells"]}
        else:
            cells = {top: sizing["devices"]}
    except (KeyError, TypeError) as error:
        raise FigureError(f"sizing report without cells or devices ({error!r})") from None

    def total_pf(name, parents):
        if name in parents:
            raise FigureError(f"cell {name} places itself through {' > '.join(parents)}")
        if name not in cells:
            raise FigureError(f"cell {name} is placed but not in the sizing report")
        if not isinstance(cells[name], list):
            raise FigureError(f"cell {name}: devices must be a list")
        pf = 0.0
        for device in cells[name]:
            if not isinstance(device, dict) or "name" not in device:
                raise FigureError(f"cell {name}: a device without a name ({device!r})")
            where = f"{name}/{device['name']}"
            if "cell" in device:
                pf += total_pf(device["cell"], parents + (name,))
            elif device.get("model") == "cap_cmim":
                pf += _unit_pf(device, where)
            elif str(device.get("model", "")).startswith("cap_"):
                raise FigureError(f"{where}: capacitor model {device['model']} has no capacitance rule here")
        return pf

    pf = total_pf(top, ())
    if pf <= 0:
        raise FigureError(f"cell {top} holds no cap_cmim")
    return pf * 1e-12
