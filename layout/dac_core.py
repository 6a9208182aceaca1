import os

import pya

OUT = "build/layout/dac_core.gds"
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "psd": (14, 0),
         "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0)}
LABEL = {"m3": (30, 25), "m4": (50, 25)}

# w, l (um) and fingers
UNIT = (40, 4, 4)
HALF = (20, 4, 2)
GAP = 1.2

# heights in a half, outward from the straps
CONTROL = 5.0
SWITCH = 14.48
INNER = SWITCH + 5.06
CHANNEL = 2.46
OUTER = INNER + 10 + CHANNEL
BARS = OUTER + 12.0
TAP = -1.23
PITCH = 0.8
STRAP = {"up": 3.0, "pk": 0.0, "dn": -3.0}

# widths: pins, left supply strap, row centre, replica spine
EDGE = -18.8
LEFT = -17.8
CENTRE = 109.8
SPINE = {"rep_p": 216.1, "loop_p": 218.5, "rep_pn": 219.3, "rep_n": 219.3, "loop_n": 227.2}

# stub columns as fractions of a row device, so that no two stubs of a column meet
ROW_X = [{"s": 0.1, "g": 0.25, "d": 0.4}, {"d": 0.6, "g": 0.75, "s": 0.9}]
DROP_X = 0.5
SWITCH_X = {"g": 1.4, "d": 4.3}
SWITCH_PITCH = 7.5

# rppd bars close enough that their pSD, SalBlock and EXTBlock merge
BAR_GAP = 0.34

# the other supply, for the replica switch gates, also shields the straps from the controls
SUPPLY_TRACK = CONTROL

# each cell bus and the gate line between supply shields
CELLS = "ABC"
BUSES = ["shield0", "cell0", "shield1", "cell1", "shield2", "cell2", "shield3"]
# the sink loop's replicas are four full units (R) flanking the half units of the centre
SOURCE = {"name": "dac_core_source", "mos": "pmos", "supply": "vdda", "right": 229.0,
          "bar": (1.6, 166), "switch": (16, 0.3, 8),
          "outer": ["D", "A", "B", "C", "MREPPN0", "MREPP", "d", "MREPPN1", "C", "B", "A", "D"],
          "inner": ["D", "C", "B", "A", "MREPPN2", "d", "d", "MREPPN3", "A", "B", "C", "D"],
          "units": ["MREPPN0", "MREPPN1", "MREPPN2", "MREPPN3"], "pairs": ["MREPP"], "spine": ["rep_p", "rep_pn"],
          "gate": "vbp", "buses": BUSES + ["vbp", "shield4"], "controls": ["up", "pk", "dn"],
          "replicas": [("rep_p", "loop_p", (2, 0.3, 1)), ("rep_pn", "loop_n", (16, 0.3, 8))], "through": []}
SINK = {"name": "dac_core_sink", "mos": "nmos", "supply": "vssa", "right": 230.0,
        "bar": (1.25, 202), "switch": (8, 0.4, 8),
        "outer": ["D", "A", "B", "C", "MREPN2", "MREF2", "MREF1", "MREPN3", "C", "B", "A", "D"],
        "inner": ["D", "C", "B", "A", "MREPN0", "MREF0", "MSINKP", "MREPN1", "A", "B", "C", "D"],
        "units": ["MREPN0", "MREPN1", "MREPN2", "MREPN3"], "pairs": ["MREF2", "MREF1", "MREF0", "MSINKP"],
        "spine": ["rep_n", "loop_p"], "gate": "vbn", "buses": BUSES + ["vbn", "shield4", "ib"],
        "controls": ["dn", "pk", "up"], "replicas": [("rep_n", "loop_n", (8, 0.4, 8))], "through": ["loop_p"]}
DRAIN = {"MREPP": "rep_p", "MSINKP": "loop_p", "MREF0": "ib", "MREF1": "ib", "MREF2": "ib",
         **{f"MREPPN{index}": "rep_pn" for index in range(4)}, **{f"MREPN{index}": "rep_n" for index in range(4)}}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
layers = {name: layout.layer(*spec) for name, spec in LAYER.items()}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layers[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pad(cell, layer, x, y, wide=0.4, high=0.4):
    box(cell, layer, x - wide / 2, y - high / 2, x + wide / 2, y + high / 2)


def via(cell, level, x, y):
    box(cell, f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pad(cell, f"m{level}", x, y, *((0.3, 0.4) if level == 1 else (0.4, 0.4)))
    pad(cell, f"m{level + 1}", x, y)


def climb(cell, level, x, y):
    for step in range(level, 3):
        via(cell, step, x, y)
    if level == 4:
        via(cell, 3, x, y)


def stub(cell, x, y0, y1, start=2, end=4):
    """metal3 from metal `start` at y0 to metal `end` at y1"""
    climb(cell, start, x, y0)
    # a short stub is as wide as its pads, which would otherwise leave a metal3 notch between them
    half = 0.2 if abs(y1 - y0) < 0.62 else 0.15
    box(cell, "m3", x - half, y0, x + half, y1)
    climb(cell, end, x, y1)


def line(cell, layer, x0, x1, y, width=0.4):
    box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def tap(cell, x0, x1, y, supply, right):
    """a substrate or well tie along a row, tied on metal1 to both supply straps"""
    box(cell, "activ", x0, y - 0.25, x1, y + 0.25)
    for index in range(int((x1 - x0 - 0.4) / 1.0) + 1):
        pad(cell, "cont", x0 + 0.28 + index, y, 0.16, 0.16)
    if supply == "vssa":
        box(cell, "psd", x0 - 0.03, y - 0.28, x1 + 0.03, y + 0.28)
    line(cell, "m1", LEFT, right, y, 0.3)
    for x in (LEFT, right):
        via(cell, 1, x, y)
        via(cell, 2, x, y)


def width(size):
    return size[2] * (size[1] + 0.38) + 0.3


class Device:
    """a kit transistor with a gate strip below, a source bar above and a drain join on metal2"""

    def __init__(self, cell, kind, size, x, y, flip=False, dummy=False):
        w, l, ng = size
        self.cell, self.x, self.y, self.flip = cell, x, y, flip
        self.finger, self.pitch, self.width = w / ng, l + 0.38, width(size)
        pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DCplxTrans(1, 0, flip, x, y + self.finger * flip)))

        gate = (min(0.34, self.width / 2 - 0.3), max(self.width - 0.34, self.width / 2 + 0.3))
        self.box("poly", gate[0], -0.68, gate[1], -0.18)
        self.box("m1", -0.55 if dummy else gate[0], -0.56, gate[1], -0.30)
        count = int((gate[1] - gate[0] - 0.4) / 0.5) + 1
        for index in range(count):
            x = round((gate[0] + gate[1]) / 2 + (index - (count - 1) / 2) * 0.5, 2)
            self.box("cont", x - 0.08, -0.51, x + 0.08, -0.35)
        self.box("m1", -0.55 if dummy else 0.07, self.finger + 0.38, self.width - 0.07, self.finger + 0.78)
        for index in range(ng + 1):
            strip = 0.15 + index * self.pitch
            if index % 2 == 0 or dummy:
                self.box("m1", strip - 0.08, self.finger, strip + 0.08, self.finger + 0.78)
            else:
                via(cell, 1, *self.at(strip, self.finger / 2))
        if dummy:
            self.box("m1", -0.55, -0.56, -0.29, self.finger + 0.78)
            self.box("m1", self.width / 2 - 0.5, TAP, self.width / 2 + 0.5, -0.30)
        else:
            self.box("m2", 0.07, self.finger / 2 - 0.2, self.width - 0.07, self.finger / 2 + 0.2)

    def at(self, x, y):
        return self.x + x, self.y + (self.finger - y if self.flip else y)

    def box(self, layer, x0, y0, x1, y1):
        box(self.cell, layer, *self.at(x0, y0), *self.at(x1, y1))

    def connect(self, terminal, offset, to, end=4):
        """a metal3 stub from a terminal, `offset` into the device, to the height `to`; returns its x"""
        x, y = self.at(round(offset, 2), {"s": self.finger + 0.58, "d": self.finger / 2, "g": -0.43}[terminal])
        stub(self.cell, x, y, to, 2 if terminal == "d" else 1, end)
        return x


def rows_of(cell, spec):
    rows = []
    for index, names in enumerate([spec["outer"], spec["inner"]]):
        sizes = [UNIT if name in ["D", *CELLS, *spec["units"]] else HALF for name in names]
        x = CENTRE - (sum(map(width, sizes)) + GAP * (len(names) - 1)) / 2
        row = []
        for name, size in zip(names, sizes):
            row.append(Device(cell, spec["mos"], size, x, [OUTER, INNER][index], index == 1, name in "Dd"))
            row[-1].name = name
            x += row[-1].width + GAP
        rows.append(row)
    return rows


def bars(cell, spec):
    """dummy, A B C R A B C R, the nested pairs, R C B A R C B A, dummy; returns each bar's name and height"""
    bar_width, length = spec["bar"]
    count = len(spec["pairs"])
    first, second, third, fourth = spec["units"]
    side = [*CELLS, first, *CELLS, second]
    first_pair = 1 + len(side)
    stack = ["D", *side] + [""] * 2 * count + [third, *CELLS[::-1], fourth, *CELLS[::-1], "D"]
    for number, name in enumerate(spec["pairs"]):
        stack[first_pair + number], stack[first_pair - 1 + 2 * count - number] = name, "b"
    ys = [BARS + bar_width / 2 + index * (bar_width + BAR_GAP) for index in range(len(stack))]
    rppd = layout.create_cell("rppd", "SG13_dev", {"w": f"{bar_width}u", "l": f"{length}u", "b": "0"})
    for name, y in zip(stack, ys):
        cell.insert(pya.DCellInstArray(rppd.cell_index(), pya.DCplxTrans(1, 270, False, 0, y + bar_width / 2)))
        via(cell, 1, -0.28, y)
        via(cell, 1, length + 0.28, y)
        if name in ("D", "b"):
            line(cell, "m2", LEFT, -0.28, y)
            via(cell, 2, LEFT, y)
        if name in ("D", *CELLS, *spec["units"]):
            line(cell, "m2", length + 0.28, spec["right"], y)
            via(cell, 2, spec["right"], y)

    # the mid node of each pair: metal1 for the inner one, nested metal2 for the others
    for number in range(count):
        lower, upper = ys[first_pair + number], ys[first_pair - 1 + 2 * count - number]
        if number == count - 1:
            box(cell, "m1", length + 0.13, lower, length + 0.43, upper)
            continue
        x = length + 0.28 + PITCH * (count - 1 - number)
        box(cell, "m2", x - 0.2, lower - 0.2, x + 0.2, upper + 0.2)
        for y in (lower, upper):
            line(cell, "m2", length + 0.28, x, y)
    return stack, ys


def half(spec):
    cell = layout.create_cell(spec["name"])
    labels = []
    rows = rows_of(cell, spec)
    stack, ys = bars(cell, spec)
    left, right = rows[0][0].x - 0.5, rows[0][-1].x + rows[0][-1].width + 0.5
    tap(cell, left, right, OUTER + TAP, spec["supply"], spec["right"])

    # metal4 lines over the rows: outer sources, spine tracks, buses, inner sources
    wired = [[device for device in row if device.name not in "Dd"] for row in rows]
    order = wired[0] + spec["spine"] + spec["buses"] + wired[1]
    lines = {key: OUTER + 10.4 - PITCH * index for index, key in enumerate(order)}
    for name in spec["buses"]:
        if name.startswith("shield"):
            line(cell, "m4", LEFT - 0.2, spec["right"] + 0.2, lines[name])
            via(cell, 3, LEFT, lines[name])
            via(cell, 3, spec["right"], lines[name])
        else:
            line(cell, "m4", left if name.startswith("cell") else EDGE, right, lines[name])
            if not name.startswith("cell"):
                labels.append((name, "m4", EDGE + 0.3, lines[name]))

    # every source on its own track to a riser in the left channel, which climbs to its bar
    free = {name: [index for index, bar in enumerate(stack) if bar == name] for name in set(stack)}
    for number, device in enumerate(wired[0] + wired[1]):
        place = ROW_X[device in wired[1]]
        bar, riser, track = free[device.name].pop(0), -1.2 - PITCH * number, lines[device]
        line(cell, "m2", riser, -0.28, ys[bar])
        stub(cell, riser, ys[bar], track)
        line(cell, "m4", riser - 0.2, device.connect("s", place["s"] * device.width, track) + 0.2, track)
        drain = DRAIN.get(device.name, f"cell{CELLS.find(device.name)}")
        x = device.connect("d", place["d"] * device.width, lines[drain])
        if drain in SPINE:
            line(cell, "m4", x - 0.2, SPINE[drain] + 0.2, lines[drain])
        device.connect("g", place["g"] * device.width, lines["ib" if drain in ("ib", "loop_p") else spec["gate"]])

    # switch groups under the inner row's B units and its centre, each fed by one drop from its bus
    size = spec["switch"]
    outside = [rows[1][2], rows[1][-3]]
    drops = [outside[0].x + DROP_X * outside[0].width, CENTRE, outside[1].x + DROP_X * outside[1].width]
    for index, drop in enumerate(drops):
        x = round(drop - 1.5 * SWITCH_PITCH + 0.5, 2)
        for position, role in enumerate(spec["controls"]):
            device = Device(cell, spec["mos"], size, x + position * SWITCH_PITCH, SWITCH)
            control = CONTROL + PITCH * (1 + 3 * index + position)
            line(cell, "m4", EDGE, device.connect("g", SWITCH_X["g"], control) + 0.2, control)
            labels.append((role + spec["mos"][0] + str(index), "m4", EDGE + 0.3, control))
            reach = device.connect("d", SWITCH_X["d"], STRAP[role])
        top = SWITCH + size[0] / size[2] + 0.58
        box(cell, "m1", x + 0.07, top - 0.2, x + 2 * SWITCH_PITCH + width(size) - 0.07, top + 0.2)
        stub(cell, drop, top, lines[f"cell{index}"], 1)

    # replica switches at the right end, each between its spine lines, gates on the other supply
    other = (SINK if spec is SOURCE else SOURCE)["right"]
    for name in spec["through"]:
        stub(cell, SPINE[name], lines[name], 0.0, 4, 3)
    for source, drain, size in spec["replicas"]:
        device = Device(cell, spec["mos"], size, SPINE[source] + 0.6, SWITCH)
        top, middle = SWITCH + size[0] / size[2] + 0.58, SWITCH + size[0] / size[2] / 2
        box(cell, "m1", SPINE[source] - 0.2, top - 0.2, device.x + 0.5, top + 0.2)
        stub(cell, SPINE[source], top, lines[source], 1)
        box(cell, "m2", device.x + 0.07, middle - 0.2, SPINE[drain] + 0.2, middle + 0.2)
        stub(cell, SPINE[drain], middle, 0.0, 2, 3)
        device.connect("g", device.width / 2, SUPPLY_TRACK)
    line(cell, "m4", left, other + 0.2, SUPPLY_TRACK)
    via(cell, 3, other, SUPPLY_TRACK)
    tap(cell, left, SPINE["loop_n"] + 1.0, SWITCH + TAP, spec["supply"], spec["right"])

    # supply straps; the right one reaches the other half's control band for the replica gates there
    box(cell, "m3", LEFT - 0.3, SWITCH + TAP - 0.3, LEFT + 0.3, ys[-1] + 0.3)
    box(cell, "m3", spec["right"] - 0.3, -SUPPLY_TRACK - 0.3, spec["right"] + 0.3, ys[-1] + 0.3)
    labels.append((spec["supply"], "m3", spec["right"], ys[-1]))
    if spec["mos"] == "pmos":
        box(cell, "nwell", left - 0.5, SWITCH + TAP - 0.6, SPINE["loop_n"] + 1.5, OUTER + 10.65)
    return cell, labels, reach


top = layout.create_cell("dac_core")
labels = []
for spec, mirror in ((SOURCE, False), (SINK, True)):
    cell, found, reach = half(spec)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, mirror, 0, 0)))
    labels += [(text, layer, x, -y if mirror else y) for text, layer, x, y in found]

# output straps between the halves
for name, y in (("outn", 3.0), ("vpark", 0.0), ("outp", -3.0)):
    line(top, "m4", EDGE, reach + 1.0, y, 2.0)
    labels.append((name, "m4", EDGE + 0.3, y))
labels += [(name, "m3", SPINE[name], 0.0) for name in ("loop_p", "loop_n")]
for text, layer, x, y in labels:
    top.shapes(layout.layer(*LABEL[layer])).insert(pya.DText(text, x, y))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
