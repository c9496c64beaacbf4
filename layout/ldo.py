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
# net carries under 300 uA, which the row engine's 0.3 um tracks hold. VOUT is widened for the sense
# track that it joins.
CORE_WIDTHS = {"VIN": 2.0, "VSS": 2.0, "VG_DRV": 0.5, "XESSF.Y": 0.4, "VOUT": 1.0}

# The supply enters at the VIN pin of ldo_pass and leaves at its VOUT pin, both on MP's buses, so
# the VIN track feeds the core alone. The VOUT bus carries the 5 mA edge of a load step into CL.
TRACK_WIDTHS = {"VIN": 2.0, "VOUT": 5.2, "VSS": 2.0, "VG_DRV": 0.5}
TRACK_AMPS = {"VIN": 1.6e-3, "VOUT": 5.0e-3, "VSS": 1.6e-3}
LABELS = {"VIN": "ldo_pass", "VOUT": "ldo_pass", "VSS": "ldo_core"}

# The divider and the core (M1's source and bulk, MB's source) sense VOUT on a track of their own,
# which joins the net only at the VOUT pin of ldo_pass. The divider sits right of the pass device and
# the core left of it, so the core's current shares only the short stub at the pin with the divider.
# The foot of the divider, R2, reaches VSS in the same way at the core's VSS pin, which carries the
# VSS label: with R2 on the VSS track, the ground current of the core (0.13 to 1.6 mA over the load)
# raised R2's foot by 4.0 mV from 0.1 to 5 mA at tt, and load_regulation rose to 2.5 mV at tt.
SENSE = {"VOUT": placer.Sense("ldo_pass", ("ldo_core", "ldo_r1"), 2.0),
         "VSS": placer.Sense("ldo_core", ("ldo_r2",), 1.0)}
DIVIDER = ("R1", "R2")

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
    resistors.sort(key=lambda entry: entry["name"] not in DIVIDER)
    res_blocks = []
    for entry in resistors:
        res_blocks.append((passive.rppd_block(layout, "%s_%s" % (NAME, entry["name"].lower()), entry), None))
        outside |= set(entry["pins"].values())

    # MIMs: the large ones share the grid of ldo_cap, the rest line its bottom edge
    guests = set(unit.name for unit in cap_block.grid.units if unit.owner != ldo_cap.NAME)
    caps = {}
    for entry in devices:
        if entry.get("model") == "cap_cmim":
            outside |= set(entry["pins"].values())
            if entry["name"] not in guests:
                caps.setdefault((entry["pins"]["plus"], entry["pins"]["minus"]), []).append(entry)
    bottom = []
    for group in caps.values():
        name = "%s_%s" % (NAME, "_".join(entry["name"].lower() for entry in group))
        bottom.append(passive.mim_block(layout, name, group, amps=passive.SMALL_AMPS))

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

    # LINES
    # The lane of CL's PLUS comes down right above the VOUT pin of ldo_pass, so the bus is one stub.
    lower = [(core_block, None), (pass_block, pass_nets)] + res_blocks
    spots, _ = placer.place_line(lower)
    out = [pin for pin in pass_block.pins if pass_nets.get(pin.net) == "VOUT"]
    array = passive.mim_array(layout, "%s_mim" % NAME, cap_block, cap_nets, ldo_cap.AMPS, bottom,
                              {cap_nets["PLUS"]: spots[1] + out[0].x})
    block = placer.assemble(layout, NAME, lower, [(array, None)], ports, TRACK_WIDTHS, TRACK_AMPS, LABELS, SENSE)
    block.array = array
    return block


if __name__ == "__main__":
    layout, block = blocks.main(draw, globals())
    for item in block.placed:
        print("  %-18s at (%7.2f, %7.2f), %7.2f x %7.2f um" % (item.block.name, item.x, item.y,
                                                            item.block.width, item.block.height))
    low, high = block.channel
    print("  channel %.2f to %.2f um, %d tracks" % (low, high, len(block.tracks)))
    grid = block.array.grid
    for index in reversed(range(grid.rows)):
        units = [grid.places.get((index, column)) for column in range(grid.columns)]
        print("  grid row %d: %s" % (index, " ".join("%-5s" % (unit.name if unit else "-") for unit in units)))
    print("  bottom row: %s" % ", ".join("%s at %.2f" % (item.name, x) for item, x in block.array.row))
    for lane in block.array.lanes:
        print("  lane %-4s on %-9s %.2f um wide at x %.2f" % (lane.net, lane.layer, lane.width, lane.centre))
    for net in sorted(SENSE):
        sense = block.tracks[net + placer.SENSE_SUFFIX]
        print("  %s sense track %.2f um wide, x %.2f to %.2f at y %.2f" % (net, sense.width, sense.x0, sense.x1,
                                                                            sense.y))
    print("  area %.0f um2" % (block.width * block.height))
