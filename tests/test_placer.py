import copy
import json
import subprocess

import pytest

from conftest import ROOT
from test_layout import environment, klayout

TOL = 1e-6

ASSEMBLE = """
import json
import sys
sys.path.insert(0, layout_dir)
import blocks
import placer

with open(case) as handle:
    spec = json.load(handle)
layout = blocks.new_layout()


def line(entries):
    found = []
    for name, width, height, pins, *drawn in entries:
        cell = layout.create_cell(name)
        for shape in (drawn[0] if drawn else []):
            blocks.add_box(cell, "Metal3", *shape)
        found.append((blocks.Block(name, cell, width, height, [blocks.Pin(*pin) for pin in pins]), None))
    return found


lower = line(spec["lower"])
upper = line(spec["upper"])
senses = {net: placer.Sense(*sense) for net, sense in spec.get("senses", {}).items()}
block = placer.assemble(layout, "toy", lower, upper, spec["ports"], spec["widths"], spec["amps"],
                        spec.get("labels"), senses)


def boxes(name):
    index = layout.find_layer(*blocks.LAYERS[name])
    if index is None:
        return []
    return [[s.dbbox().left, s.dbbox().bottom, s.dbbox().right, s.dbbox().top] for s in block.cell.shapes(index).each()]


labels = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in block.cell.shapes(index).each():
        if shape.is_text():
            spot = shape.dtext.trans.disp
            labels.append({"text": shape.dtext.string, "layer": [info.layer, info.datatype], "x": spot.x, "y": spot.y})
pins = []
for number, item in enumerate(block.placed):
    for net, pin in item.pins():
        pins.append({"net": net, "layer": pin.layer, "box": list(pin.box), "lower": number < len(lower),
                     "block": item.block.name})
index = layout.find_layer(*blocks.LAYERS["Metal3"])
above = pya.Region(block.cell.shapes(index)) & pya.Region(blocks.box(-1e3, block.channel[0], 1e3, 1e3))
result = {
    "channel": list(block.channel),
    "tracks": {net: [t.x0, t.x1, t.y, t.width] for net, t in block.tracks.items()},
    "placed": [[item.y, item.y + item.block.height, number < len(lower)] for number, item in enumerate(block.placed)],
    "pins": pins,
    "labels": labels,
    "shapes": {name: boxes(name) for name in ("Metal3", "Metal4", "Metal5", "Via3", "Via4")},
    "metal3_above": [[p.bbox().left * layout.dbu, p.bbox().bottom * layout.dbu, p.bbox().right * layout.dbu,
                      p.bbox().top * layout.dbu] for p in above.merged().each()],
    "rules": {"TRACK_GAP": placer.TRACK_GAP, "RISER": placer.RISER, "LABEL_INSET": placer.LABEL_INSET,
              "SENSE_TAB": placer.SENSE_TAB},
}
print("RESULT " + json.dumps(result))
"""

SPLIT = """
import json
import sys
sys.path.insert(0, layout_dir)
import analog
import blocks

device = {"name": "MB", "model": "sg13_hv_nmos", "pins": {"d": "D", "g": "G", "s": "VSS", "b": "VSS"},
          "w_um": 4.0, "l_um": 1.0, "ng": 4}
cell = analog.Cell("toy", layout=blocks.new_layout(), ports=["D", "G", "VSS"], devices=[device])
try:
    cell.split(name, int(parts))
    error = None
except analog.LayoutError as caught:
    error = str(caught)
devices = {key: {"w": d.w, "l": d.l, "ng": d.ng, "pins": d.pins} for key, d in cell.devices.items()}
print("RESULT " + json.dumps({"error": error, "devices": devices}))
"""

# TOY BLOCKS
# Pins as (net, layer, x0, y0, x1, y1) in the block's frame. low_b is shorter than low_a, so its pins
# only meet the channel once the tops are aligned. E overlaps B in x and needs a second packed row.
LOWER = [
    ["low_a", 10.0, 6.0, [["A", "Metal3", 1.0, 5.0, 2.0, 6.0], ["B", "Metal3", 4.0, 5.0, 5.0, 6.0],
                          ["C", "Metal5", 6.0, 5.0, 9.0, 6.0]]],
    ["low_b", 8.0, 4.0, [["A", "Metal3", 1.0, 3.0, 2.0, 4.0], ["E", "Metal3", 2.5, 3.0, 3.5, 4.0],
                         ["D", "Metal3", 5.0, 3.0, 6.0, 4.0]]],
]
UPPER = [
    ["up", 24.0, 5.0, [["B", "Metal5", 2.0, 0.0, 3.0, 1.0], ["E", "Metal5", 4.0, 0.0, 5.0, 1.0],
                       ["C", "Metal5", 10.0, 0.0, 13.0, 1.0], ["D", "Metal5", 18.0, 0.0, 19.0, 1.0]]],
]
BASE = {"lower": LOWER, "upper": UPPER, "ports": ["A", "C"], "widths": {"C": 1.0}, "amps": {}}


def run(tmp_path, text, **variables):
    script = tmp_path / "script.py"
    script.write_text(text)
    command = [klayout(), "-zz", "-rd", f"layout_dir={ROOT / 'layout'}"]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-r", str(script)]
    return subprocess.run(command, cwd=tmp_path, env=environment(tmp_path), capture_output=True, text=True,
                          timeout=300)


def parsed(result):
    assert result.returncode == 0, result.stdout + result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("RESULT "))
    return json.loads(line[len("RESULT "):])


def assemble(tmp_path, spec):
    path = tmp_path / "case.json"
    path.write_text(json.dumps(spec))
    return run(tmp_path, ASSEMBLE, case=path)


def expect(result, message):
    """The run passed where message is None, and failed with message otherwise."""
    if message is None:
        assert result.returncode == 0, result.stdout + result.stderr
    else:
        assert result.returncode != 0
        assert message in result.stdout + result.stderr


def variant(change):
    spec = copy.deepcopy(BASE)
    change(spec)
    return spec


def track_box(track):
    x0, x1, y, width = track
    return [x0, y - width / 2, x1, y + width / 2]


def same(first, second):
    return all(abs(a - b) < TOL for a, b in zip(first, second))


def inside(small, large):
    return (small[0] > large[0] - TOL and small[1] > large[1] - TOL
            and small[2] < large[2] + TOL and small[3] < large[3] + TOL)


def metal4_nets(found):
    """Each drawn Metal4 box with its net: a track, or the riser above a lower Metal5 pin."""
    low = found["channel"][0]
    riser = found["rules"]["RISER"]
    nets = []
    for shape in found["shapes"]["Metal4"]:
        net = next((net for net, track in found["tracks"].items() if same(shape, track_box(track))), None)
        if net is None:
            net = next((pin["net"] for pin in found["pins"] if pin["lower"] and pin["layer"] == "Metal5"
                        and same(shape, [pin["box"][0], low, pin["box"][2], low + riser])), None)
        assert net is not None, f"Metal4 {shape} is neither a track nor a riser"
        nets.append((net, shape))
    return nets


@pytest.fixture(scope="module")
def toy(tmp_path_factory):
    return parsed(assemble(tmp_path_factory.mktemp("toy"), BASE))


# TOY ASSEMBLY
def test_every_net_has_one_track(toy):
    assert sorted(toy["tracks"]) == ["A", "B", "C", "D", "E"]
    assert toy["tracks"]["C"][3] == pytest.approx(1.0)


def test_tracks_do_not_overlap(toy):
    gap = toy["rules"]["TRACK_GAP"]
    shapes = metal4_nets(toy)
    for index, (net, first) in enumerate(shapes):
        for other, second in shapes[index + 1:]:
            if net == other:
                continue
            apart_x = max(second[0] - first[2], first[0] - second[2])
            apart_y = max(second[1] - first[3], first[1] - second[3])
            assert max(apart_x, apart_y) > gap - TOL, f"{net} {first} and {other} {second}"


def test_cuts_land_on_their_own_track(toy):
    low = toy["channel"][0] + toy["rules"]["RISER"]
    tracks = {net: track_box(track) for net, track in toy["tracks"].items()}
    landed = set()
    for cut_layer, from_lower in (("Via3", True), ("Via4", False)):
        for cut in toy["shapes"][cut_layer]:
            lower = from_lower or cut[3] < low + TOL
            pin = next(pin for pin in toy["pins"] if pin["lower"] == lower
                       and pin["box"][0] - TOL < cut[0] and cut[2] < pin["box"][2] + TOL)
            if cut[1] < low:
                continue
            hosts = [net for net, box in tracks.items() if inside(cut, box)]
            assert hosts == [pin["net"]], f"{cut_layer} {cut} of {pin['net']} on {hosts}"
            landed.add((pin["net"], tuple(pin["box"])))
    assert landed == set((pin["net"], tuple(pin["box"])) for pin in toy["pins"])


def test_port_labels_sit_on_their_tracks_at_the_left_edge(toy):
    for port in BASE["ports"]:
        found = [label for label in toy["labels"] if label["text"] == port]
        assert len(found) == 1, found
        assert found[0]["layer"] == [50, 25]
        track = track_box(toy["tracks"][port])
        assert track[0] == pytest.approx(0.0)
        assert found[0]["x"] == pytest.approx(toy["rules"]["LABEL_INSET"])
        assert track[0] < found[0]["x"] < track[2] and track[1] < found[0]["y"] < track[3], (found, track)
    assert len(toy["labels"]) == len(BASE["ports"])


def test_channel_lies_between_the_lines(toy):
    low, high = toy["channel"]
    lower = [(bottom, top) for bottom, top, is_lower in toy["placed"] if is_lower]
    upper = [(bottom, top) for bottom, top, is_lower in toy["placed"] if not is_lower]
    assert all(top == pytest.approx(low) for _, top in lower)
    assert all(bottom == pytest.approx(high) for bottom, _ in upper)
    for net, track in toy["tracks"].items():
        box = track_box(track)
        assert low + toy["rules"]["RISER"] < box[1] and box[3] < high, (net, box, low, high)


# REFUSED ASSEMBLIES
@pytest.mark.parametrize("change, message", [
    (lambda spec: spec["ports"].append("Z"), "port Z has no pin"),
    (lambda spec: spec["lower"][1][3].append(["F", "Metal3", 7.0, 3.0, 7.5, 4.0]), "single pin and no port: F"),
    (lambda spec: spec["lower"][1][3].append(["A", "Metal3", 3.0, 0.0, 4.0, 1.0]),
     "low_b: pin A is not on Metal3 or Metal5 at the top edge"),
    (lambda spec: spec["upper"][0][3][0].__setitem__(1, "Metal3"), "up: pin B is not on Metal5 at the bottom edge"),
], ids=["port-without-pin", "single-pin-net", "lower-pin-at-bottom", "upper-pin-on-metal3"])
def test_bad_assembly_is_refused(tmp_path, change, message):
    result = assemble(tmp_path, variant(change))
    assert result.returncode != 0
    assert "LayoutError" in result.stdout + result.stderr
    assert message in result.stdout + result.stderr


# CURRENT LIMITS
# B lands through 1 um pins on a 0.5 um track: 2 cuts of 0.1 mA. C has 3 um pins on its 1 um track:
# 12 cuts, so the 1 mA/um width rating is the tighter limit.
@pytest.mark.parametrize("amps, message", [
    ({"B": 0.2e-3}, None),
    ({"B": 0.201e-3}, "B has 2 cuts at its widest pin, too few"),
    ({"C": 1.0e-3}, None),
    ({"C": 1.001e-3}, "C track of 1.00 um is too narrow"),
])
def test_current_limits(tmp_path, amps, message):
    result = assemble(tmp_path, variant(lambda spec: spec["amps"].update(amps)))
    expect(result, message)


@pytest.mark.parametrize("change", [
    lambda spec: spec["amps"].update(Q=1.0),
    lambda spec: spec["ports"].append("A"),
], ids=["current-for-unknown-net", "repeated-port"])
def test_bad_arguments_are_refused(tmp_path, change):
    result = assemble(tmp_path, variant(change))
    assert result.returncode != 0
    assert "LayoutError" in result.stdout + result.stderr


def test_port_label_stays_on_a_short_track(tmp_path):
    found = parsed(assemble(tmp_path, variant(
        lambda spec: (spec["lower"][0][3].append(["P", "Metal3", 0.0, 5.0, 0.4, 6.0]), spec["ports"].append("P")))))
    label = next(label for label in found["labels"] if label["text"] == "P")
    track = track_box(found["tracks"]["P"])
    assert track[0] < label["x"] < track[2]


# DEVICE SPLIT
def test_split_gives_equal_units(tmp_path):
    found = parsed(run(tmp_path, SPLIT, name="MB", parts=2))
    assert found["error"] is None
    assert sorted(found["devices"]) == ["MB.1", "MB.2"]
    for unit in found["devices"].values():
        assert unit["ng"] == 2
        assert unit["w"] == pytest.approx(2.0)
        assert unit["l"] == pytest.approx(1.0)
        assert unit["pins"] == {"d": "D", "g": "G", "s": "VSS", "b": "VSS"}


@pytest.mark.parametrize("name, parts, message", [
    ("MB", 3, "MB has 4 fingers, which do not split into 3 units"),
    ("MX", 2, "MX is not a device of toy"),
])
def test_bad_split_is_refused(tmp_path, name, parts, message):
    found = parsed(run(tmp_path, SPLIT, name=name, parts=parts))
    assert found["error"] == message
    assert not any("." in device for device in found["devices"])


def test_refused_split_keeps_the_device(tmp_path):
    found = parsed(run(tmp_path, SPLIT, name="MB", parts=3))
    assert found["error"] is not None
    assert sorted(found["devices"]) == ["MB"]


# SENSE TRACK AND LABELS AT PINS
# drv drives S through its pin at x 2 to 4, tap only senses it. The sense stub of 1 um starts
# TRACK_GAP right of that pin, at x 4.6 to 5.6, and the tab reaches SENSE_TAB into the pin.
SENSED = {
    "lower": [["drv", 12.0, 6.0, [["S", "Metal3", 2.0, 5.0, 4.0, 6.0], ["G", "Metal3", 8.0, 5.0, 9.0, 6.0]]],
              ["tap", 6.0, 4.0, [["S", "Metal3", 1.0, 3.0, 2.0, 4.0], ["G", "Metal3", 3.0, 3.0, 4.0, 4.0]]]],
    "upper": [["up", 24.0, 5.0, [["S", "Metal5", 3.0, 0.0, 5.0, 1.0], ["G", "Metal5", 10.0, 0.0, 11.0, 1.0]]]],
    "ports": ["S", "G"], "widths": {}, "amps": {}, "labels": {"S": "drv"},
    "senses": {"S": ["drv", ["tap"], 1.0]},
}
SENSE_STUB = [4.6, 5.6]


def sensed(change=None):
    spec = copy.deepcopy(SENSED)
    if change:
        change(spec)
    return spec


def over(cut, span):
    return span[0] - TOL < cut[0] and cut[2] < span[1] + TOL


@pytest.fixture(scope="module")
def sense_toy(tmp_path_factory):
    return parsed(assemble(tmp_path_factory.mktemp("sense"), SENSED))


def test_sense_track_is_a_track_of_its_own(sense_toy):
    assert sorted(sense_toy["tracks"]) == ["G", "S", "S:sense"]
    assert sense_toy["tracks"]["S:sense"][3] == pytest.approx(1.0)
    x0, x1, _, _ = sense_toy["tracks"]["S:sense"]
    tap = next(pin for pin in sense_toy["pins"] if pin["block"] == "tap" and pin["net"] == "S")
    assert x0 == pytest.approx(min(SENSE_STUB[0], tap["box"][0]))
    assert x1 == pytest.approx(max(SENSE_STUB[1], tap["box"][2]))


def test_sense_cuts_sit_on_the_member_and_the_stub_only(sense_toy):
    tap = next(pin for pin in sense_toy["pins"] if pin["block"] == "tap" and pin["net"] == "S")
    track = track_box(sense_toy["tracks"]["S:sense"])
    cuts = [cut for cut in sense_toy["shapes"]["Via3"] if inside(cut, track)]
    on_tap = [cut for cut in cuts if over(cut, tap["box"][0::2])]
    on_stub = [cut for cut in cuts if over(cut, SENSE_STUB)]
    assert on_tap and on_stub
    assert len(on_tap) + len(on_stub) == len(cuts)
    bus = track_box(sense_toy["tracks"]["S"])
    assert not any(over(cut, SENSE_STUB) for cut in sense_toy["shapes"]["Via3"] if inside(cut, bus))


def test_sense_joins_the_bus_only_inside_the_pin(sense_toy):
    low = sense_toy["channel"][0]
    pin = next(pin for pin in sense_toy["pins"] if pin["block"] == "drv" and pin["net"] == "S")
    tab = [shape for shape in sense_toy["shapes"]["Metal3"] if shape[3] == pytest.approx(low) and shape[1] < low]
    assert len(tab) == 1
    assert tab[0][0] == pytest.approx(pin["box"][2] - sense_toy["rules"]["SENSE_TAB"])
    assert tab[0][1] == pytest.approx(pin["box"][1]) and tab[0][2] == pytest.approx(SENSE_STUB[1])
    for shape in sense_toy["metal3_above"]:
        crosses = [span for span in (pin["box"][0::2], SENSE_STUB) if shape[0] < span[1] and span[0] < shape[2]]
        assert len(crosses) < 2, shape


def test_label_sits_on_the_named_pin(sense_toy):
    found = [label for label in sense_toy["labels"] if label["text"] == "S"]
    pin = next(pin for pin in sense_toy["pins"] if pin["block"] == "drv" and pin["net"] == "S")
    assert len(found) == 1
    assert found[0]["layer"] == [30, 25]
    assert found[0]["x"] == pytest.approx((pin["box"][0] + pin["box"][2]) / 2)
    assert found[0]["y"] == pytest.approx((pin["box"][1] + pin["box"][3]) / 2)
    assert sense_toy["tracks"]["S"][0] == pytest.approx(pin["box"][0])
    edge = next(label for label in sense_toy["labels"] if label["text"] == "G")
    assert edge["x"] == pytest.approx(sense_toy["rules"]["LABEL_INSET"]) and edge["layer"] == [50, 25]


@pytest.mark.parametrize("width, message", [
    (1.0, None),
    (0.99, "the S sense track of 0.99 um is under 1.00 um"),
])
def test_sense_width_limit(tmp_path, width, message):
    result = assemble(tmp_path, sensed(lambda spec: spec["senses"]["S"].__setitem__(2, width)))
    expect(result, message)


# Metal3 drawn inside drv: its own trunk under the pin is fine, a wire 0.5 um below the tab is not.
@pytest.mark.parametrize("drawn, message", [
    ([[2.0, 0.0, 4.0, 6.0]], None),
    ([[2.0, 0.0, 4.0, 6.0], [4.2, 3.0, 5.0, 4.5]], "the sense tab beside S of drv meets other Metal3"),
])
def test_sense_tab_keeps_clear_of_the_block(tmp_path, drawn, message):
    result = assemble(tmp_path, sensed(lambda spec: spec["lower"][0].append(drawn)))
    expect(result, message)


@pytest.mark.parametrize("change, message", [
    (lambda spec: spec["senses"]["S"].__setitem__(0, "up"), "up needs one Metal3 pin of S"),
    (lambda spec: spec["senses"]["S"].__setitem__(1, ["tap", "none"]), "sense member none has no pin of S"),
    (lambda spec: spec["senses"]["S"].__setitem__(1, ["drv"]), "sense member drv has no pin of S"),
    (lambda spec: spec["lower"][0][3][1].__setitem__(2, 5.9), "meets the stub of G"),
    (lambda spec: spec["labels"].update(S="up2"), "up2 has no pin of S to carry its label"),
    (lambda spec: spec["labels"].update(Q="drv"), "a label is placed for Q, which is no port"),
], ids=["junction-on-metal5", "member-without-pin", "junction-as-member", "stub-beside-another-pin",
        "label-block-without-pin", "label-for-no-port"])
def test_bad_sense_or_label_is_refused(tmp_path, change, message):
    result = assemble(tmp_path, sensed(change))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
