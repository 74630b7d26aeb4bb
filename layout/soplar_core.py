import math
import os
import re
from collections import Counter

import pya

OUT = "build/layout"
LIBRARY = "SG13_dev"
KIT = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh", "cap_cmim": "cmim"}
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
LABEL = 25
RAILS = ("vss", "vdd")

WIRE = 0.3
PITCH = 0.6
STUB = 0.26
GAP = 0.6
SPACE = 0.18
RAIL = 1.0
RAIL_SLOT = 2.4
GATE_MARGIN = 0.8
DRAIN_MARGIN = 0.5


# netlists

def microns(text):
    number, unit = re.fullmatch(r"([-+.\deE]+)([a-zA-Z]*)", text).groups()
    return float(number) * {"": 1e6, "m": 1e3, "u": 1, "n": 1e-3, "p": 1e-6}[unit[:1].lower()]


def read_netlists(*paths):
    parts = {}
    for path in paths:
        part = None
        for line in open(path).read().replace("\n+", " ").splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                part = parts[words[1]] = {"ports": words[2:], "elements": []}
            elif words[0].lower() == ".ends":
                part = None
            elif part is not None:
                nodes = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                part["elements"].append((words[0], nodes[:-1], nodes[-1], values))
    return parts


def flatten(parts, top):
    devices = {}

    def walk(name, nets, prefix):
        local = dict(zip(parts[name]["ports"], nets))
        for instance, nodes, model, values in parts[name]["elements"]:
            mapped = [local.get(node, prefix + node) for node in nodes]
            if model in parts:
                walk(model, mapped, f"{prefix}{instance}/")
            elif model in KIT:
                devices[prefix + instance] = {
                    "kind": KIT[model], "nets": mapped, "w": microns(values["w"]), "l": microns(values["l"]),
                    "ng": int(values.get("ng", 1)),
                }

    walk(top, parts[top]["ports"], "")
    return devices


# drawing helpers

PCELLS = {}


def pcell(layout, name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, LIBRARY, params)
    return PCELLS[key]


def size(value):
    return f"{value:.4g}u"


class Sheet:
    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)
        self.stubs, self.straps, self.drops, self.labels = [], {}, {}, {}
        self.loose = []

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def wire(self, layer, x1, y1, x2, y2, width=WIRE):
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, lower, upper):
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last):
            cut = 0.42 if CUTS[index] == "topvia1" else 0.19
            self.box(CUTS[index], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
            if index > first:
                self.box(METALS[index], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(LAYERS[metal][0], LABEL)).insert(pya.DText(text, x, y))
        self.labels[text] = (metal, x, y)

    def place(self, name, params, x, y, mirror=False, turned=False):
        cell = pcell(self.layout, name, params)
        turn = pya.DTrans.M0 if mirror else pya.DTrans.R90 if turned else pya.DTrans.R0
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(turn, pya.DVector(x, y))))
        return cell

    def stub(self, net, x, y1, y2, x2=None):
        x2 = x if x2 is None else x2
        self.wire("m1", x, y1, x2, y2, STUB)
        half = STUB / 2
        self.stubs.append((net, pya.DBox(min(x, x2) - half, min(y1, y2) - half, max(x, x2) + half, max(y1, y2) + half)))

    def drop(self, net, y, metal):
        self.drops.setdefault(net, []).append((y, metal))

    def check(self):
        for n, (net, box) in enumerate(self.stubs):
            for other, near in self.stubs[n + 1:]:
                if net != other and box.enlarged(SPACE, SPACE).overlaps(near):
                    raise ValueError(f"{self.cell.name}: {net} and {other} collide near {box.center()}")


def extent(cell, layer):
    return cell.dbbox_per_layer(cell.layout().layer(*LAYERS[layer]))


def shapes(cell, layer, at):
    return sorted((shape.dbbox().moved(at) for shape in cell.each_shape(cell.layout().layer(*LAYERS[layer]))),
                  key=lambda box: (box.bottom, box.left))


# transistor rows

def fingers(devices, token, shares):
    """The fingers of one plan token: '~name' is a dummy of its size on the rail, '~name:net' one shorted to net
    with its gate tied beside it, 'name-' starts with its drain on the left. A device of the netlist that is off,
    its gate on its own source rail, also has its gate tied to its source beside it.

    A device named in shares places of the plan gets ng / shares fingers here, turning at each finger."""
    token, _, shorted = token.partition(":")
    name = token.strip("~-")
    device, places = devices[name], shares[name] or 1
    count = 1 if token.startswith("~") else device["ng"] // places
    if count * places != device["ng"] and not token.startswith("~"):
        raise ValueError(f"{name}: ng={device['ng']} does not split over its {places} places in the plan")
    drain, gate, source = device["nets"][:3]
    if token.startswith("~"):
        drain = gate = source = shorted or ("vss" if device["kind"] == "nmos" else "vdd")
    width = device["w"] / device["ng"]
    params = {"w": size(width), "l": size(device["l"]), "ng": 1}
    found = []
    for n in range(count):
        left, right = (drain, source) if token.endswith("-") != bool(n % 2) else (source, drain)
        found.append({"kind": device["kind"], "params": params, "left": left, "gate": gate, "right": right, "w": width,
                      "tied": bool(shorted), "off": not token.startswith("~") and gate == source and source in RAILS})
    return found


def row(sheet, devices, groups, shares, edge, face, pitch=None):
    """Fingers from x = 0 with their gate ends on y = edge and gates toward face (+1 up, -1 down).

    Neighbours in a group share a diffusion column where net and width agree; a pitch centres the groups on it,
    and a group wider than its place shifts all those after it."""
    terminals, actives, x, shift = [], [], 0.0, 0.0
    for number, group in enumerate(groups):
        found = [one for token in group for one in fingers(devices, token, shares)]
        widths = [extent(pcell(sheet.layout, one["kind"], one["params"]), "activ").width() for one in found]
        joined = [n > 0 and (found[n - 1]["right"], found[n - 1]["w"]) == (one["left"], one["w"])
                  for n, one in enumerate(found)]
        if pitch:
            span = sum(widths) - sum(0.3 if shared else -GAP for shared in joined[1:])
            centred = (number + 0.5) * pitch - span / 2 + shift
            shift += max(0.0, x - centred)
            x = max(x, centred)
        for n, (one, width) in enumerate(zip(found, widths)):
            if n:
                x += -0.3 if joined[n] else GAP
            cell = sheet.place(one["kind"], one["params"], x, edge, mirror=face > 0)
            poly = extent(cell, "poly")
            centre, length, w = x + poly.center().x, poly.width(), one["w"]

            def at(depth):
                return edge - face * depth

            # gate contact beyond the gate end
            pad = max(length, 0.3)
            sheet.box("poly", centre - length / 2, at(0), centre + length / 2, at(-0.3))
            sheet.box("poly", centre - pad / 2, at(-0.22), centre + pad / 2, at(-0.52))
            sheet.box("cont", centre - 0.08, at(-0.29), centre + 0.08, at(-0.45))
            if one["tied"] or one["off"]:
                # A shorted dummy takes its gate to the diffusion on the side away from the real fingers, and an
                # off device to its source, so that the tie passes no other gate contact.
                if one["off"]:
                    side = x + 0.15 if one["left"] == one["gate"] else x + width - 0.15
                else:
                    after = found[n + 1] if n + 1 < len(found) else None
                    side = x + width - 0.15 if after is None or after["tied"] else x + 0.15
                sheet.stub(one["gate"], centre, at(-0.37), at(-0.37), side)
                sheet.stub(one["gate"], side, at(-0.37), at(0.3))
            else:
                terminals.append((one["gate"], centre, at(-0.37), face))
            terminals.append((one["left"], x + 0.15, at(w - 0.13), -face))
            terminals.append((one["right"], x + width - 0.15, at(w - 0.13), -face))
            actives.append((one["kind"], pya.DBox(x, min(at(0), at(w)), x + width, max(at(0), at(w)))))
            x += width
        x += GAP
    return terminals, actives


def centroid(outer, inner, outer_dummy, inner_dummy):
    """a b b a in one diffusion, closed by off dummies that share the outer device's drains at the ends and the
    inner one's between the halves, so that each side has two drains beside a dummy and none on a free edge."""
    return [outer_dummy, outer + "-", inner, inner_dummy + "-", inner_dummy, inner + "-", outer, outer_dummy + "-"]


def bias_units(devices, drain):
    """The nbias units on drain in one diffusion, turning at each unit, with a vss dummy at each end."""
    names = sorted((name for name, device in devices.items() if device["nets"][:2] == [drain, "nbias"]),
                   key=lambda name: int(re.sub(r"\D", "", name)))
    dummy = f"~{names[0]}:vss"
    return [dummy] + [name + "-" * (n % 2) for n, name in enumerate(names)] + [dummy]


def channel(y, items, below, above):
    """Tracks from y upward: a net name is an M2 track, '=net' a tap rail, '' a spare track."""
    tracks, y = [], y + below
    for item in items:
        if not item:
            y += PITCH
            continue
        slot = RAIL_SLOT if item.startswith("=") else PITCH
        tracks.append({"net": item.lstrip("="), "y": y + slot / 2, "rail": item.startswith("="), "xs": []})
        y += slot
    return tracks, y + above


def connect(sheet, terminals, tracks):
    for net, x, y, direction in terminals:
        ahead = [one for one in tracks if one["net"] == net and (one["y"] - y) * direction > 0]
        if not ahead:
            sheet.loose.append((net, x, y, direction))
            continue
        track = min(ahead, key=lambda one: abs(one["y"] - y))
        track["xs"].append(x)
        if track["rail"]:
            sheet.stub(net, x, y, track["y"])
        else:
            sheet.stub(net, x, y, track["y"] + 0.02 * direction)
            sheet.via(x, track["y"], "m1", "m2")


def stack(sheet, devices, plan, straps):
    """Rows and channels from y = 0 upward; the straps stand left of x = 0, one pitch apart, '' leaving a gap."""
    sheet.strap_x = {net: -(len(straps) - n) * PITCH for n, net in enumerate(straps) if net}
    shares = Counter(token.strip("-") for step in plan if step[0] == "row" for group in step[2] for token in group)
    y, channels, pending, actives, last = 0.0, [], [], [], "drain"
    for step in plan:
        if step[0] == "channel":
            tracks, y = channel(y, step[1], DRAIN_MARGIN if last == "drain" else GATE_MARGIN,
                                DRAIN_MARGIN if step[2] == "drain" else GATE_MARGIN)
            channels.append(tracks)
            for terminals in pending:
                connect(sheet, terminals, tracks)
            pending = []
            continue
        _, face, groups, pitch = step
        depth = max(one["w"] for group in groups for token in group for one in fingers(devices, token, shares))
        terminals, found = row(sheet, devices, groups, shares, y + depth if face > 0 else y, face, pitch)
        actives += found
        gates = [one for one in terminals if one[3] == face]
        drains = [one for one in terminals if one[3] != face]
        connect(sheet, drains if face > 0 else gates, channels[-1])
        pending = [gates if face > 0 else drains]
        last = "gate" if face < 0 else "drain"
        y += depth
    sheet.right = max(box.right for _, box in actives) + 1.0

    # tracks onto the straps
    for tracks in channels:
        for track in tracks:
            if track["rail"] or not track["xs"]:
                continue
            xs = track["xs"] + ([sheet.strap_x[track["net"]]] if track["net"] in sheet.strap_x else [])
            sheet.wire("m2", min(xs), track["y"], max(xs), track["y"])
            if track["net"] in sheet.strap_x:
                sheet.drop(track["net"], track["y"], "m2")

    # wells and implants
    pmos = [box for kind, box in actives if kind == "pmos"]
    sheet.nwell = pmos[0]
    for box in pmos[1:]:
        sheet.nwell += box
    implant, dbu = pya.Region(), sheet.layout.dbu
    for box in pmos:
        implant.insert(pya.DBox(box.left - 0.3, box.bottom - 0.6, box.right + 0.3, box.top + 0.6).to_itype(dbu))

    # closed over the gaps narrower than pSD.b
    close = round(0.16 / dbu)
    sheet.cell.shapes(sheet.layout.layer(*LAYERS["psd"])).insert(implant.sized(close).sized(-close))
    sheet.check()
    return channels


def finish(sheet, channels, left, port_straps):
    for tracks in channels:
        for track in tracks:
            if not track["rail"]:
                continue
            # well tie clear of the passives
            net, y = track["net"], track["y"]
            start = left if net == "vss" else min(sheet.strap_x.values()) - PITCH
            tap = {"w": size(sheet.right - start), "l": size(RAIL)}
            sheet.place("ptap1" if net == "vss" else "ntap1", tap, start, y - RAIL / 2)
            sheet.box("m2", start, y - 0.3, sheet.right, y + 0.3)
            for x in range(math.ceil(start) + 1, int(sheet.right)):
                sheet.via(x, y, "m1", "m2")
            if net in sheet.strap_x:
                sheet.drop(net, y, "m2")
            if net == "vdd":
                sheet.nwell += pya.DBox(start, y - RAIL / 2, sheet.right, y + RAIL / 2)
    well = sheet.nwell
    sheet.box("nwell", well.left - 0.5, well.bottom - 0.5, well.right + 0.5, well.top + 0.5)

    rails = [track["y"] for tracks in channels for track in tracks if track["rail"]]
    for net, x in sheet.strap_x.items():
        ys = [y for y, _ in sheet.drops.get(net, [])]
        low, high = (min(rails + ys), max(rails + ys)) if net in port_straps else (min(ys), max(ys))
        sheet.wire("m3", x, low, x, high)
        for y, metal in sheet.drops.get(net, []):
            sheet.via(x, y, *sorted(("m3", metal)))
        sheet.straps[net] = (x, low, high)


def rail_y(channels, net, last=False):
    found = [track["y"] for tracks in channels for track in tracks if track["net"] == net and track["rail"]]
    return found[-1 if last else 0]


def track_end(channels, net):
    found = next(track for tracks in channels for track in tracks if track["net"] == net and not track["rail"])
    return max(found["xs"]), found["y"]


# passives

def resistor(sheet, device, x, y0, room, dummies=False):
    """Straight segments in series from x leftward, an odd number so that the ends lie apart; returns heads and left edge."""
    count = math.ceil(device["l"] / room - 1e-9)
    count += 1 - count % 2
    params = {"w": size(device["w"]), "l": size(device["l"] / count), "b": 0}
    pitch = device["w"] + 1.0
    roles = ["dummy"] * dummies + ["segment"] * count + ["dummy"] * dummies
    heads = []
    for n, role in enumerate(roles):
        cx = x - (n + 1) * pitch
        cell = sheet.place(device["kind"], params, cx, y0)
        metal = shapes(cell, "m1", pya.DVector(cx, y0))
        heads.append((role, metal[0], metal[-1]))
    segments = [(bottom, top) for role, bottom, top in heads if role == "segment"]
    for n in range(count - 1):
        a, b = segments[n][n % 2 == 0], segments[n + 1][n % 2 == 0]
        sheet.box("m1", a.left, a.bottom, b.right, a.top)
    ends = segments[0][0], segments[-1][count % 2]
    return ends, [(bottom, top) for role, bottom, top in heads if role == "dummy"], x - len(roles) * pitch - pitch


def link(sheet, net, head, y=None):
    x, y = head.center().x, head.center().y if y is None else y
    sheet.via(x, y, "m1", "m4")
    sheet.wire("m4", x, y, sheet.strap_x[net], y)
    sheet.drop(net, y, "m4")


def capacitor(sheet, device, x, y):
    sheet.place("cmim", {"w": size(device["w"]), "l": size(device["l"])}, x, y)
    return pya.DBox(x, y, x + device["w"], y + device["l"])


# signal extractor

def extractor(layout, parts):
    devices = flatten(parts, "soplar_ext")
    sheet = Sheet(layout, "soplar_ext")
    units = [["~xamp/xu1/xmn:vss"], ["xamp/xu1/xmn"], ["xamp/xu2/xmn"], ["xrep/xmn"],
             ["xamp/xu3/xmn-"], ["xamp/xu4/xmn-"], ["~xamp/xu1/xmn:vss"]]
    loads = [[token.replace("xmn", "xmp").replace("vss", "vdd") for token in group] for group in units]
    widest = max(extent(pcell(layout, one["kind"], one["params"]), "activ").width()
                 for group in units + loads for token in group for one in fingers(devices, token, Counter()))
    # pair and diode loads as a b b a closed by their off dummies, and the bias units of the tail and of the loads
    # closed by dummies shorted to their rails
    pair, diodes = centroid("xmpb", "xmpa", "xdpb", "xdpa"), centroid("xmdn", "xmdp", "xddn", "xddp")
    plan = [
        ("channel", ["=vss", "main", "", "ref"], "drain"),
        ("row", +1, units, widest + GAP),
        ("channel", ["gate", "", "ref"], "gate"),
        ("row", -1, loads, widest + GAP),
        ("channel", ["main", "", "ref", "=vdd", "", "outn", "", "outp"], "drain"),
        ("row", +1, [["~xmsn:vdd", "xmsn"], diodes, ["xmsp-", "~xmsp:vdd"]], None),
        ("channel", ["pbias", "outn", "", "outp", "main", "", "ref", "nbias"], "gate"),
        ("row", -1, [pair, bias_units(devices, "tail")], None),
        ("channel", ["outn", "", "outp", "tail", "=vss"], "drain"),
    ]
    # the vdd strap stands apart from the signal straps, because vdd carries the received pulse
    straps = ["vdd", "", "vss", "", "gate", "", "main", "", "ref", "", "outn", "", "outp"]
    channels = stack(sheet, devices, plan, straps)
    sheet.channels = channels

    # feedback resistor
    # Its gate end goes low, next to the gate track, so that the gate strap stays short and away from main.
    bottom, top = rail_y(channels, "vss"), rail_y(channels, "vss", last=True)
    low, high = bottom + RAIL / 2 + 1.6, top - RAIL / 2 - 1.6
    feedback = devices["xfb/xrf"]
    (gate, main), dummies, x = resistor(sheet, feedback, min(sheet.strap_x.values()) - 1.0, low, high - low, dummies=True)
    for lower, upper in dummies:
        sheet.wire("m1", lower.center().x, lower.center().y, lower.center().x, bottom)
        sheet.wire("m1", upper.center().x, upper.center().y, upper.center().x, top)
    link(sheet, feedback["nets"][1], gate)
    link(sheet, feedback["nets"][0], main)

    # clamp resistor between the feedback links
    clamp = devices["xrd"]
    ends = sorted(head.center().y for head in (main, gate))
    spans = [(low, ends[0] - 1.6), (ends[0] + 1.6, ends[1] - 1.6), (ends[1] + 1.6, high)]
    room = max(spans, key=lambda span: span[1] - span[0])
    (first, last), _, x = resistor(sheet, clamp, x, room[0], room[1] - room[0])
    link(sheet, clamp["nets"][0], first)
    link(sheet, clamp["nets"][1], last)

    # capacitors, top plates joined on TopMetal1
    cin, cf = devices["xamp/xcin"], devices["xfb/xcf"]
    y_gate, y_main = gate.center().y, main.center().y
    column = x - 1.5 - cf["w"] - 1.8
    cin_plate = capacitor(sheet, cin, column - 2.2 - cin["w"], bottom + RAIL / 2 + 1.2)
    cf_plate = capacitor(sheet, cf, column, y_main - cf["l"] / 2)
    if cin_plate.top > top - RAIL:
        raise ValueError("soplar_ext: the coupling capacitor is taller than the transistors")
    edge, middle = cin_plate.right, cin_plate.center().y
    for y, end in ((y_gate, column + 0.82), (y_main, cf_plate.right - 0.03)):
        sheet.box("tm1", edge - 2.5, min(y - 0.82, middle), edge - 0.86, max(y + 0.82, middle))
        sheet.box("tm1", edge - 2.5, y - 0.82, end, y + 0.82)
    sheet.box("m5", column - 0.5, y_gate - 0.5, column + 0.5, y_gate + 0.5)
    sheet.via(column, y_gate, "m4", "tm1")
    sheet.wire("m4", column, y_gate, gate.center().x, y_gate)
    sheet.box("m5", cf_plate.right, y_main - 0.4, cf_plate.right + 1.2, y_main + 0.4)
    sheet.via(cf_plate.right + 0.8, y_main, "m4", "m5")
    sheet.wire("m4", cf_plate.right + 0.8, y_main, main.center().x, y_main)

    finish(sheet, channels, cin_plate.left - 1.0, ["outn", "outp", "vdd", "vss"])

    # ports
    sheet.label("m5", "in", cin_plate.center().x, cin_plate.center().y)
    sheet.label("m3", "vss", sheet.strap_x["vss"], bottom)
    sheet.label("m3", "vdd", sheet.strap_x["vdd"], rail_y(channels, "vdd"))
    sheet.label("m2", "nbias", *track_end(channels, "nbias"))
    sheet.label("m2", "pbias", *track_end(channels, "pbias"))
    for net in ("outp", "outn"):
        x, low, high = sheet.straps[net]
        sheet.label("m3", net, x, (low + high) / 2)
    return sheet


# schmitt trigger

def schmitt(layout, parts):
    devices = flatten(parts, "soplar_st")
    sheet = Sheet(layout, "soplar_st")

    # loads interdigitated with their mirrors, each over its own source resistor
    loads = ["xm5a", "xm4a", "xm5b", "xm6a", "xm3a", "xm4b", "xm3b", "xm6b", "xm5c", "xm4c", "xm5d"]
    feeds = {name: next(device for device in devices.values()
                        if device["kind"] == "rppd" and devices[name]["nets"][2] in device["nets"][:2])
             for name in loads}
    upper = [["xm12"], ["xm8"], ["xm7a", "xm7b-", "xm7c", "xm7d-"], ["~" + loads[0]]]
    upper += [[name] for name in loads] + [["~" + loads[-1]]]
    widest = max(extent(pcell(layout, one["kind"], one["params"]), "activ").width()
                 for group in upper for token in group for one in fingers(devices, token, Counter()))
    pitch = max(widest + GAP, max(feed["w"] for feed in feeds.values()) + 1.0)

    # input pair: the inp units in the middle of the inn units
    pair = [["~xm2a"], ["xm2a", "xm2b", "xm1a", "xm1b", "xm2c", "xm2d"], ["~xm2a"]]
    plan = [
        ("channel", ["=vss", "nbias"], "gate"),
        ("row", -1, [["xt1", "xt2-", "xt3", "xt4-", "xt5"]], None),
        ("channel", ["tail", "=vss", "out", "", "node", "", "mirror", "left", "", "right", "", "s1", "tail"], "drain"),
        ("row", +1, [["xm11"], ["xm10-", "xm9"]] + pair, None),
        ("channel", ["inp", "", "inn", "", "mirror", "", "node", "vss", "=vdd", "node", "", "left", "", "right"], "gate"),
        ("row", -1, upper, pitch),
        ("channel", ["vdd", "out", "", "node", "", "mirror", "", "left", "", "right"], "drain"),
    ]
    straps = ["inp", "", "inn", "", "s1", "tail", "vss", "left", "", "right", "vdd", "mirror", "", "node", "", "out"]
    channels = stack(sheet, devices, plan, straps)

    # source resistors in one array, a dummy at each end
    ends = {net: (x, y) for net, x, y, direction in sheet.loose if direction > 0}
    array = [(devices[name]["nets"][2], *ends[devices[name]["nets"][2]], feeds[name]) for name in loads]
    vdd = next(track["y"] for track in channels[-1] if track["net"] == "vdd")
    array.insert(0, ("vdd", array[0][1] - pitch, vdd, array[0][3]))
    array.append(("vdd", array[-1][1] + pitch, vdd, array[-1][3]))
    base = channels[-1][-1]["y"] + 1.5
    tops = []
    for net, x, y, device in array:
        params = {"w": size(device["w"]), "l": size(device["l"]), "b": 0}
        corner = pya.DVector(x - device["w"] / 2, base)
        bottom, top = shapes(sheet.place(device["kind"], params, corner.x, corner.y), "m1", corner)
        sheet.stub(net, x, y, bottom.center().y)
        tops.append(top.center())
    level = max(top.y for top in tops)
    for top in tops:
        sheet.wire("m1", top.x, top.y, top.x, level)
    sheet.wire("m1", tops[0].x, level, tops[-1].x, level)
    sheet.via(tops[0].x, level, "m1", "m2")
    sheet.wire("m2", sheet.strap_x["vdd"], level, tops[0].x, level)
    sheet.drop("vdd", level, "m2")

    # offset resistor beside the tail row
    # Turned, so that it fits there with a dummy beyond each end.
    bottom, top = rail_y(channels, "vss"), rail_y(channels, "vss", last=True)
    offset = devices["xr1"]
    params = {"w": size(offset["w"]), "l": size(offset["l"]), "b": 0}
    cell = pcell(layout, offset["kind"], params)
    body = extent(cell, "poly")
    step = body.height() + 1.0
    band = pya.Region(pya.DBox(0, bottom, sheet.right, top).to_itype(layout.dbu))
    actives = pya.Region(sheet.cell.begin_shapes_rec(layout.layer(*LAYERS["activ"]))) & band
    clear = actives.bbox().right * layout.dbu + 2.0
    if clear + 3 * step > sheet.right:
        raise ValueError(f"soplar_st: the offset resistor does not fit beside the tail row ({clear:.2f} + 3 x {step:.2f} > {sheet.right:.2f})")
    start = round((clear + sheet.right - 3 * step) / 2, 1)
    middle = round((bottom + top) / 2, 1)
    heads = []
    for n in range(3):
        turn = pya.DTrans(pya.DTrans.R90, pya.DVector(start + (n + 0.5) * step + body.center().y,
                                                      middle - body.center().x))
        sheet.place(offset["kind"], params, turn.disp.x, turn.disp.y, turned=True)
        heads.append(sorted((turn * shape.dbbox() for shape in cell.each_shape(layout.layer(*LAYERS["m1"]))),
                            key=lambda box: box.left))
    for head in heads[0] + heads[2]:
        sheet.wire("m1", head.center().x, head.center().y, head.center().x, bottom)
    (first, last), reach = heads[1], offset["w"] / 4
    link(sheet, offset["nets"][1], first, middle + reach)
    link(sheet, offset["nets"][0], last, middle - reach)

    finish(sheet, channels, min(sheet.strap_x.values()) - PITCH, ["inp", "inn", "vdd", "vss"])

    # ports
    for net, y in (("vss", rail_y(channels, "vss")), ("vdd", rail_y(channels, "vdd"))):
        sheet.label("m3", net, sheet.strap_x[net], y)
    for net in ("inp", "inn", "out"):
        x, low, high = sheet.straps[net]
        sheet.label("m3", net, x, (low + high) / 2)
    sheet.label("m2", "nbias", *track_end(channels, "nbias"))
    return sheet


# receiver core

def core(layout, parts, leaves):
    sheet = Sheet(layout, "soplar_core")
    extractor, schmitt = leaves["soplar_ext"], leaves["soplar_st"]
    shift = pya.DVector(extractor.cell.dbbox().right + 2.0 - schmitt.cell.dbbox().left, 0)
    sheet.cell.insert(pya.DCellInstArray(extractor.cell.cell_index(), pya.DTrans()))
    sheet.cell.insert(pya.DCellInstArray(schmitt.cell.cell_index(), pya.DTrans(shift)))
    ends = {}
    for _, nodes, model, _ in parts["soplar_core"]["elements"]:
        for net, port in zip(nodes, parts[model]["ports"]):
            ends.setdefault(net, []).append((leaves[model], port))

    # metal4 joins, each over its own net's track or rail in the extractor where that row is free
    # Each row is checked against the metal4 of both cells, because a row free over the
    # extractor can still cross a link inside the Schmitt trigger.
    dbu = layout.dbu
    taken = pya.Region()
    for part, offset in ((extractor, pya.DVector()), (schmitt, shift)):
        taken += pya.Region(part.cell.begin_shapes_rec(layout.layer(*LAYERS["m4"]))).moved(offset.to_itype(dbu))
    for net, pair in ends.items():
        if len(pair) < 2:
            continue
        (_, ours), (_, theirs) = sorted(pair, key=lambda end: end[0] is schmitt)
        (start, low, high), (stop, *span) = extractor.straps[ours], schmitt.straps[theirs]
        stop, low, high = stop + shift.x, max(low, span[0]), min(high, span[1])
        rows = [track["y"] for tracks in extractor.channels for track in tracks if track["net"] == ours]
        rows += [low + n * PITCH for n in range(int((high - low) / PITCH) + 1)]
        for y in rows:
            room = pya.DBox(start - PITCH, y - WIRE / 2 - PITCH, stop + PITCH, y + WIRE / 2 + PITCH)
            if low <= y <= high and (taken & pya.Region(room.to_itype(dbu))).is_empty():
                break
        else:
            raise ValueError(f"soplar_core: no free metal4 row for {net}")
        sheet.via(start, y, "m3", "m4")
        sheet.via(stop, y, "m3", "m4")
        sheet.wire("m4", start, y, stop, y)
        taken.insert(pya.DBox(start - 0.2, y - WIRE / 2, stop + 0.2, y + WIRE / 2).to_itype(dbu))

    # ports on the cells' own labels
    for net in parts["soplar_core"]["ports"]:
        part, port = ends[net][0]
        metal, x, y = part.labels[port]
        offset = shift if part is schmitt else pya.DVector()
        sheet.label(metal, net, x + offset.x, y + offset.y)
    return sheet


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    parts = read_netlists("cells/soplar_ext.spice", "cells/soplar_st.spice", "cells/soplar_core.spice")
    core(layout, parts, {"soplar_ext": extractor(layout, parts), "soplar_st": schmitt(layout, parts)})
    os.makedirs(OUT, exist_ok=True)
    # the core alone is checked and simulated, as a plain cell without PCell context
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(layout.cell("soplar_core").cell_index())
    layout.write(f"{OUT}/soplar_core.gds", options)


main()
