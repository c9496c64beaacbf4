import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import analog
import blocks
import ldo_cap
import ldo_pass
import passive
import placer
from blocks import LayoutError

NAME = "ldo"
CORE = "ldo_core"
ESSF = "ldo_essf_adaptive"

# Full-load currents from an ngspice .op of the schematic at tt with 5 mA of load: 1.56 mA flows in
# VSS, the E-SSF's MT drives 448 uA into VG_DRV and its MYS sinks 350 uA from Y. Every other core
# net carries under 300 uA, which the row engine's 0.3 um tracks hold.
CORE_WIDTHS = {"VIN": 2.0, "VSS": 2.0, "VG_DRV": 0.5, "XESSF.Y": 0.4}
TRACK_WIDTHS = {"VIN": 7.0, "VOUT": 5.2, "VSS": 2.0, "VG_DRV": 0.5}
TRACK_AMPS = {"VIN": 6.6e-3, "VOUT": 5.0e-3, "VSS": 1.6e-3}

# ROWS OF THE CORE, BOTTOM TO TOP
# Mirrors sit beside their diode, the EA input pair is cut into halves placed ABBA, and each replica
# sits next to the device it copies.
ROWS = [
    (["tap:VSS", "MNB", "MNB0", "MNLS", "MN3", "MN1R", "MNBIAS", "MNP", "XESSF.MPCN", "MN1", "tap:VSS",
      "MNSN", "MNRDR", "MNRD", "MCT", "DEAN.1", "MEAN1", "MEAN2", "DEAN.2", "tap:VSS"], False),
    (["tap:VIN", "MPBB", "MPI0", "MPB0", "MPBC", "MPLS", "MEAT", "MEAFT", "tap:VIN", "MRDR", "MRD",
      "tap:VIN"], True),
    (["tap:VSS", "M2R", "M2", "MBS1", "M5R", "XESSF.M5", "MBS2", "tap:VSS", "MCA", "MCB", "M3", "MBR",
      "XESSF.MNBY", "XESSF.MYS", "XESSF.M6", "tap:VSS"], False),
    (["tap:VIN", "MPVB1", "MPF", "MP2", "MPBIAS", "MPVB2", "XESSF.MXS", "XESSF.MNCP", "tap:VIN", "XESSF.MT.1",
      "tap:VIN", "XESSF.MT.2", "XESSF.MPC", "XESSF.MXC", "tap:VIN"], True),
    (["tap:VSS", "MB.1", "tap:VSS", "MB.2", "tap:VSS", "MB.3", "tap:VSS", "MB.4", "tap:VSS"], False),
    (["tap:VOUT", "M1", "tap:VOUT", "tap:VMIR", "M1R", "tap:EAT", "DEA.1", "MEA1.1", "MEA2.1", "MEA2.2",
      "MEA1.2", "DEA.2", "tap:EAT", "tap:EA_DRV", "MEAF", "tap:VG_DRV", "XESSF.M4", "tap:VG_DRV"], True),
]
# One-finger dummies at the ends of the EA's input pair and load mirror, every terminal on the bulk
DUMMIES = [("DEA.1", "sg13_hv_pmos", 5.0, 2.0, "EAT"), ("DEA.2", "sg13_hv_pmos", 5.0, 2.0, "EAT"),
           ("DEAN.1", "sg13_hv_nmos", 4.0, 2.0, "VSS"), ("DEAN.2", "sg13_hv_nmos", 4.0, 2.0, "VSS")]
SPLITS = {"MB": 4, "MEA1": 2, "MEA2": 2, "XESSF.MT": 2}


def instance_nets(cells, entry):
    """Port of the instance's cell to the net it meets in the top cell."""
    ports = cells[entry["cell"]]["ports"]
    if len(entry["pins"]) != len(ports):
        raise LayoutError("%s connects %d pins to %s, which has %d ports"
                          % (entry["name"], len(entry["pins"]), entry["cell"], len(ports)))
    return dict(zip(ports, entry["pins"]))


def flattened(cells, top):
    """The top cell's transistors, with those of the E-SSF instance renamed XESSF.NAME on XESSF.NET."""
    found = []
    for entry in top["devices"]:
        if entry.get("cell") == ESSF:
            nets = instance_nets(cells, entry)
            for device in cells[ESSF]["devices"]:
                copy = dict(device)
                copy["name"] = "%s.%s" % (entry["name"], device["name"])
                copy["pins"] = {pin: nets.get(net, "%s.%s" % (entry["name"], net))
                                for pin, net in device["pins"].items()}
                found.append(copy)
        elif str(entry.get("model", "")).startswith("sg13_hv_"):
            found.append(entry)
    return found


def core_ports(transistors, outside, ports):
    """Nets that the core shares with a block outside it or with the top's ports, in a fixed order."""
    inside = set(net for device in transistors for net in device["pins"].values())
    shared = [port for port in ports if port in inside]
    shared += sorted(net for net in inside & outside if net not in shared)
    return shared


def draw(layout, sizing):
    data, top = blocks.read_cell(sizing, NAME)
    cells = {entry.get("name"): entry for entry in data["cells"] if isinstance(entry, dict)}
    ports = top.get("ports")
    devices = top["devices"]

    # BLOCKS OUTSIDE THE CORE
    outside = set()
    pass_entry = [entry for entry in devices if entry.get("cell") == "ldo_pass"]
    cap_entry = [entry for entry in devices if entry.get("cell") == "ldo_cap"]
    if len(pass_entry) != 1 or len(cap_entry) != 1:
        raise LayoutError("%s must hold one ldo_pass and one ldo_cap" % NAME)
    pass_block = ldo_pass.draw(layout, sizing)
    pass_nets = instance_nets(cells, pass_entry[0])
    cap_block = ldo_cap.draw(layout, sizing)
    cap_nets = instance_nets(cells, cap_entry[0])
    outside |= set(pass_nets.values()) | set(cap_nets.values())

    resistors = [entry for entry in devices if entry.get("model") == "rppd"]
    res_blocks = []
    for entry in resistors:
        res_blocks.append((passive.rppd_block(layout, "%s_%s" % (NAME, entry["name"].lower()), entry), None))
        outside |= set(entry["pins"].values())

    # MIMs: the two halves of CA2 share a block; the largest go above the channel, the rest below it
    caps = {}
    for entry in devices:
        if entry.get("model") == "cap_cmim":
            key = (entry["pins"]["plus"], entry["pins"]["minus"])
            caps.setdefault(key, []).append(entry)
            outside |= set(entry["pins"].values())
    cap_blocks_up, cap_blocks_low = [], []
    for key, group in caps.items():
        name = "%s_%s" % (NAME, "_".join(entry["name"].lower() for entry in group))
        large = sum(entry["w_um"] * entry["l_um"] for entry in group) > 5000.0
        block = passive.mim_block(layout, name, group, side="bottom" if large else "top")
        (cap_blocks_up if large else cap_blocks_low).append((block, None))

    # CORE
    transistors = flattened(cells, top)
    transistors += [{"name": name, "model": model, "pins": dict.fromkeys("dgsb", bulk), "w_um": w, "l_um": l,
                     "ng": 1} for name, model, w, l, bulk in DUMMIES]
    shared = core_ports(transistors, outside, ports)
    core = analog.Cell(CORE, layout=layout, ports=shared, devices=transistors)
    for name, parts in SPLITS.items():
        core.split(name, parts)
    core.widths.update(CORE_WIDTHS)
    rows = [core.row(order, flip) for order, flip in ROWS]
    for row in rows:
        strap = "VIN" if row.kind == "pmos" else "VSS"
        if any(getattr(item, "net", None) == strap for item in row.items):
            core.strap(strap, row, width=2.0, gap=0.4)
    core_block = core.block()
    for row in rows:
        print("  row %-4s %7.2f um: %s" % (row.kind, row.width, " ".join(item.name for item in row.items)))

    lower = [(core_block, None), (pass_block, pass_nets)] + res_blocks + cap_blocks_low
    upper = [(cap_block, cap_nets)] + cap_blocks_up
    block = placer.assemble(layout, NAME, lower, upper, ports, TRACK_WIDTHS, TRACK_AMPS)
    return block


if __name__ == "__main__":
    layout, block = blocks.main(draw, globals())
    for item in block.placed:
        print("  %-18s at (%7.2f, %7.2f), %7.2f x %7.2f um" % (item.block.name, item.x, item.y,
                                                            item.block.width, item.block.height))
    low, high = block.channel
    print("  channel %.2f to %.2f um, %d tracks" % (low, high, len(block.tracks)))
