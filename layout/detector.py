# ------------------------------------------------------------------------------------------------------------
# detector.py   Layout of the detector and its input buffers
# ------------------------------------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KLAYOUT, os.path.join(KLAYOUT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

OUT = "build/layout/detector.gds"
LAYERS = os.path.join(KLAYOUT, "..", "tech", "sg13g2.lyp")

# ------------------------------------------------------------------------------------------------------------
# Sizes, as in cells/detector.sp (um)
# ------------------------------------------------------------------------------------------------------------
# A resistor is drawn as serial segments of equal length, segments * length = the schematic's l.
SIZE = {
    "buffer_load":   dict(w=1.0,  l=34.8,  segments=2),
    "buffer_tail":   dict(w=12.0, l=0.5,   ng=12),
    "buffer_units":  4,
    "master_load":   dict(w=1.0,  l=53.3,  segments=2),
    "master_tail":   dict(w=8.0,  l=0.5,   ng=8),
    "master_latch":  2,
    "slave_load":    dict(w=1.0,  l=107.3, segments=4),
    "slave_tail":    dict(w=4.0,  l=0.5,   ng=4),
    "slave_latch":   1,
    "latch_clock":   dict(w=10.0, l=0.13,  ng=4),
    "clock_cap":     dict(w=11.5, l=11.5),
    "clock_series":  dict(w=2.0,  l=27.4,  segments=1),
    "clock_bias":    dict(w=0.5,  l=293.0, segments=8),
    "vck_upper":     dict(w=0.5,  l=488.0, segments=12),
    "vck_lower":     dict(w=0.5,  l=831.5, segments=20),
    "vck_cap":       dict(w=11.5, l=11.5),
}

# ------------------------------------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------------------------------------
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
GATPOLY, CONT, TOPVIA1, TOPMETAL1 = (5, 0), (6, 0), (125, 0), (126, 0)
PIN_M4, TEXT_M4 = (50, 2), (50, 25)

CUT = 0.19
PAD = 0.39
STUB = 0.2
PITCH = 7.4

layout = db.Layout()
layout.dbu = 0.001


def layer(spec):
    return layout.layer(*spec)


def rect(cell, spec, x1, y1, x2, y2):
    cell.shapes(layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, spec, x, y, size):
    rect(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, low, high):
    for metal in range(low, high + 1):
        square(cell, METAL[metal], x, y, PAD)
    for metal in range(low, high):
        square(cell, VIA[metal], x, y, CUT)


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def um(value):
    return f"{round(value / 0.005) * 0.005:.3f}u"


# ------------------------------------------------------------------------------------------------------------
# Devices with their pins raised to Metal4
# ------------------------------------------------------------------------------------------------------------
class Device:
    def __init__(self, cell, pins):
        self.cell = cell
        self.pins = pins


# npn13G2: collector strip above the emitter, base strip below, emitter on Metal2
def npn(dummy=False):
    cell = layout.create_cell("npn_dummy" if dummy else "npn_unit")
    cell.insert(db.DCellInstArray(pcell("npn13G2", Nx=1).cell_index(), db.DTrans()))
    rect(cell, METAL[1], -0.75, 1.01, -0.35, 1.95)
    rect(cell, METAL[1], 0.35, -1.95, 0.75, -1.02)
    stack(cell, -0.55, 1.75, 1, 4)
    stack(cell, 0.55, -1.75, 1, 4)
    stack(cell, 0.0, 0.0, 2, 4)

    # a dummy has its collector and base on the emitter's Metal2
    if dummy:
        rect(cell, METAL[2], -0.75, 0.7, -0.35, 1.95)
        rect(cell, METAL[2], 0.35, -1.95, 0.75, -0.7)
    return Device(cell, {"c": (-0.55, 1.75), "b": (0.55, -1.75), "e": (0.0, 0.0)})


# The PCell leaves fingers apart: the gates are strapped in poly above, the sources on Metal1 below and the drains
# on Metal2 across the middle.
def nmos(name, w, l, ng, dummy=False):
    cell = layout.create_cell(name)
    device = pcell("nmos", w=um(w), l=um(l), ng=str(ng))
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    finger = w / ng
    strips = sorted(box.left for box in (s.dbox for s in device.shapes(layer(METAL[1])).each()))
    gates = sorted(box.left for box in (s.dbox for s in device.shapes(layer(GATPOLY)).each()))
    left, right = strips[0], strips[-1] + 0.16

    # gate strap
    rect(cell, GATPOLY, gates[0] + l / 2 - 0.15, finger + 0.18, gates[-1] + l / 2 + 0.15, finger + 0.54)
    for gate in gates:
        square(cell, CONT, gate + l / 2, finger + 0.36, 0.16)
    rect(cell, METAL[1], left - 0.6, finger + 0.23, right, finger + 0.66)

    # sources and drains
    for index, x in enumerate(strips):
        if index % 2 == 0:
            rect(cell, METAL[1], x, -0.6, x + 0.16, 0.0)
        else:
            square(cell, METAL[1], x + 0.08, finger / 2, 0.29)
            square(cell, VIA[1], x + 0.08, finger / 2, CUT)
    rect(cell, METAL[1], left, -0.8, right + 0.6, -0.4)
    rect(cell, METAL[2], strips[1] - 0.06, finger / 2 - 0.145, strips[-2] + 0.22, finger / 2 + 0.145)

    gate_pin = (left - 0.35, finger + 0.46)
    source_pin = (right + 0.35, -0.6)
    drain_pin = (strips[1] + 0.08, finger / 2)
    stack(cell, *gate_pin, 1, 4)
    stack(cell, *source_pin, 1, 4)
    stack(cell, *drain_pin, 2, 4)

    # a dummy has its gate and drain on the source; the gate-to-source bar is 0.36 um wide and 0.24 um from the
    # first source strip, since a Metal1 line wider than 0.3 um needs 0.22 um beside a run of over 1 um (M1.e)
    if dummy:
        rect(cell, METAL[1], left - 0.6, -0.8, left - 0.24, finger + 0.66)
        rect(cell, METAL[1], left - 0.6, -0.8, left, -0.4)
        rect(cell, METAL[2], drain_pin[0], drain_pin[1] - 0.15, source_pin[0] + 0.1, drain_pin[1] + 0.15)
        rect(cell, METAL[2], source_pin[0] - 0.1, source_pin[1], source_pin[0] + 0.1, drain_pin[1] + 0.15)
    return Device(cell, {"g": gate_pin, "s": source_pin, "d": drain_pin})


# LVS adds up the segments' lengths, but each segment is simulated with two heads of rzspec / w (4.5e-6 ohm m),
# so a chain of N extracts (N - 1) 2 rzspec / w above the schematic's resistor.
def rsil(name, w, l, segments):
    cell = layout.create_cell(name)
    params = dict(w=um(w), l=um(l / segments))
    if segments > 1:
        params.update(NumberOfSegments=segments, SegmentConnection="Serial", SegmentSpacing=um(w + 0.8))
    device = pcell("rsil", **params)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    ends = sorted((box.left, box.bottom) for box in (shape.dbox for shape in device.shapes(layer((8, 2))).each()))
    last_x = ends[-1][0]
    heights = [y for x, y in ends if x == last_x]
    last_y = min(heights) if segments % 2 == 0 else max(heights)
    first, second = (w / 2, -0.2), (last_x - 0.02 + w / 2, last_y + 0.13)

    # A single wide segment has both pins in one column: move them apart, so that the far pin's drop passes.
    if segments == 1:
        first, second = (0.3, first[1]), (w - 0.3, second[1])
    stack(cell, *first, 1, 4)
    stack(cell, *second, 1, 4)
    return Device(cell, {"a": first, "b": second})


# The top plate leaves on TopMetal1 for a Metal5 island, because Metal5 under the plate is the bottom plate.
def mim(name, w, l):
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(pcell("cmim", w=um(w), l=um(l)).cell_index(), db.DTrans()))
    middle = l / 2

    # top plate out to a Metal5 island
    rect(cell, TOPMETAL1, w - 0.5, middle - 0.82, w + 2.4, middle + 0.82)
    rect(cell, METAL[5], w + 1.0, middle - 0.41, w + 2.2, middle + 0.41)
    square(cell, TOPVIA1, w + 1.6, middle, 0.42)
    stack(cell, w + 1.6, middle, 4, 5)

    # bottom plate through a Metal5 tab
    rect(cell, METAL[5], -2.0, middle - 0.3, -0.5, middle + 0.3)
    stack(cell, -1.4, middle, 4, 5)
    return Device(cell, {"plus": (w + 1.6, middle), "minus": (-1.4, middle)})


def ptap():
    cell = layout.create_cell("ptap_unit")
    cell.insert(db.DCellInstArray(pcell("ptap1", w="1u", l="1u").cell_index(), db.DTrans()))
    stack(cell, 0.5, 0.5, 1, 4)
    return Device(cell, {"sub": (0.5, 0.5)})


# ------------------------------------------------------------------------------------------------------------
# Blocks: devices in rows, one Metal3 track a net, Metal4 drops
# ------------------------------------------------------------------------------------------------------------
class Block:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = {}
        self.ports = {}
        self.tracks = {}
        self.metal4 = []

    def add(self, device, x, y, nets, mirror=False, flip=False):
        orientation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                       (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(mirror, flip)]
        trans = db.DTrans(orientation, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(device.cell.cell_index(), trans))
        for terminal, net in nets.items():
            point = trans * db.DPoint(*device.pins[terminal])
            self.pins.setdefault(net, []).append((point.x, point.y))
            self.claim(net, point.x, point.y, point.y, PAD / 2)

    def export(self, net, x, y):
        self.pins.setdefault(net, []).append((x, y))
        self.ports[net] = (x, y)

    # Signal tracks are of minimum width 0.6 um apart, because their coupling to each other is most of their load.
    def channel(self, y, nets, wide=("vss", "vcc")):
        width = 0.0
        for net in nets:
            next_width = 1.0 if net in wide else 0.2
            y += (width + next_width) / 2 + 0.6 if width else 0.0
            width = next_width
            self.route(net, y, width)

    # Drops of one net closer than a via pitch share one via, and the Metal4 between them is filled.
    def route(self, net, y, width=0.4):
        self.tracks[net] = y
        points = sorted(self.pins[net])
        xs = [x for x, _ in points]
        rect(self.cell, METAL[3], min(xs) - PAD / 2, y - width / 2, max(xs) + PAD / 2, y + width / 2)
        clusters = []
        for x, y_pin in points:
            if clusters and x - clusters[-1][-1][0] < PAD + 0.21:
                clusters[-1].append((x, y_pin))
            else:
                clusters.append([(x, y_pin)])
        for cluster in clusters:
            for x, y_pin in cluster:
                self.claim(net, x, y_pin, y, STUB / 2)
                rect(self.cell, METAL[4], x - STUB / 2, y_pin, x + STUB / 2, y)
            x_first, x_last = cluster[0][0], cluster[-1][0]
            nearest = min((y_pin for _, y_pin in cluster), key=lambda y_pin: abs(y_pin - y))
            for metal in (3, 4):
                rect(self.cell, METAL[metal], x_first - PAD / 2, y - PAD / 2, x_last + PAD / 2, y + PAD / 2)
            if len(cluster) > 1 and all((y_pin - y) * (nearest - y) > 0 for _, y_pin in cluster):
                rect(self.cell, METAL[4], x_first - STUB / 2, y, x_last + STUB / 2, nearest)
            self.claim(net, x_first, y, y, PAD / 2)
            square(self.cell, VIA[3], x_first, y, CUT)

    # Every Metal4 drop and pad is kept, so that two nets that would touch stop the script.
    def claim(self, net, x, y1, y2, half):
        low, high = min(y1, y2) - half, max(y1, y2) + half
        for other, x_other, low_other, high_other, half_other in self.metal4:
            if other != net and abs(x - x_other) < half + half_other + 0.21 \
                    and low < high_other + 0.21 and high > low_other - 0.21:
                raise ValueError(f"{self.cell.name}: {net} and {other} meet at x = {x:.2f}, y = {y1:.2f}")
        self.metal4.append((net, x, low, high, half))

    def device(self):
        return Device(self.cell, self.ports)


def resistor(name):
    size = SIZE[name]
    return rsil(name, size["w"], size["l"], size["segments"])


def transistor(name, split=1, dummy=False):
    size = SIZE[name]
    label = f"{name}_dummy" if dummy else f"{name}_{split}"
    return nmos(label, size["w"] / split, size["l"], size["ng"] // split, dummy)


NPN = npn()
NPN_DUMMY = npn(dummy=True)
TAP = ptap()


# ------------------------------------------------------------------------------------------------------------
# Input buffer
# ------------------------------------------------------------------------------------------------------------
# Units p n n p p n n p about the middle, the right half mirrored.
def buffer():
    block = Block("detector_buffer")
    units = 2 * SIZE["buffer_units"]
    middle = PITCH * units / 2
    order = ["p", "n", "n", "p"] * (units // 4)
    for index, side in enumerate(order):
        x = PITCH * (index + 0.5)
        nets = {"c": "outn", "b": "inp", "e": "tail"} if side == "p" else {"c": "outp", "b": "inn", "e": "tail"}
        block.add(NPN, x, 11.5, nets, mirror=x > middle)
    for x in (-2.0, PITCH * units + 1.0):
        block.add(TAP, x, 11.0, {"sub": "vss"})

    tail = transistor("buffer_tail")
    offset = (0.88 * SIZE["buffer_tail"]["ng"] + 0.3) / 2
    block.add(tail, middle - offset, 0.0, {"g": "vbn", "d": "tail", "s": "vss"})
    block.add(TAP, middle - 11.0, 0.0, {"sub": "vss"})
    block.add(TAP, middle + 11.0, 0.0, {"sub": "vss"})

    load = resistor("buffer_load")
    block.add(load, middle - 3.3, 20.0, {"a": "vcc", "b": "outp"})
    block.add(load, middle + 3.3, 20.0, {"a": "vcc", "b": "outn"}, mirror=True)

    for net, column in (("vbn", 0), ("outp", 1), ("vcc", 3), ("vss", 5), ("outn", 7)):
        block.export(net, PITCH * column, -3.0)
    for net, column in (("inp", 2), ("inn", 6)):
        block.export(net, PITCH * column, 50.0)

    block.channel(3.0, ["vss", "vbn", "tail", "inp", "inn"])
    block.channel(16.5, ["outp", "vcc", "outn"])
    return block.device()


# ------------------------------------------------------------------------------------------------------------
# Latch (master and slave)
# ------------------------------------------------------------------------------------------------------------
# HBTs: dummy, latch, data | data, latch, dummy; the data pair and the latch pair are each mirrored about the
# middle. A latch pair of two devices a side goes ABBA (p n | n p) between the dummy and the data pair. The clock
# pair is split in two halves, track and hold in ABBA about the tail, with dummies outside.
def latch(name, load_name, tail_name, units):
    block = Block(name)
    middle = (units + 2) * PITCH
    vss = {"e": "vss"}
    latch_p = {"c": "qn", "b": "qp", "e": "elatch"}
    latch_n = {"c": "qp", "b": "qn", "e": "elatch"}
    pairs = [(latch_p, latch_p), (latch_n, latch_n)] if units == 2 else [(latch_p, latch_n)]
    row = [(vss, vss)] + pairs + [({"c": "qn", "b": "dp", "e": "edata"}, {"c": "qp", "b": "dn", "e": "edata"})]
    for index, (left, right) in enumerate(row):
        x = PITCH * (index + 0.5)
        device = NPN_DUMMY if index == 0 else NPN
        block.add(device, x, 15.5, left)
        block.add(device, 2 * middle - x, 15.5, right, mirror=True)
    for x in (-2.0, 2 * middle + 1.0):
        block.add(TAP, x, 15.0, {"sub": "vss"})

    half = transistor("latch_clock", split=2)
    dummy = transistor("latch_clock", split=2, dummy=True)
    for device, x, nets in ((dummy, 2.4, {"s": "vss"}),
                            (half, 8.6, {"g": "track", "d": "edata", "s": "tail"}),
                            (half, 11.4, {"g": "hold", "d": "elatch", "s": "tail"})):
        block.add(device, x, 0.0, nets)
        block.add(device, 2 * middle - x, 0.0, nets, mirror=True)
    tail = transistor(tail_name)
    block.add(tail, middle - (0.88 * SIZE[tail_name]["ng"] + 0.3) / 2, 0.0, {"g": "vbn", "d": "tail", "s": "vss"})
    block.add(TAP, -2.5, 0.0, {"sub": "vss"})
    block.add(TAP, 2 * middle + 1.5, 0.0, {"sub": "vss"})

    load = resistor(load_name)
    spread = 3.3 if SIZE[load_name]["segments"] == 2 else 9.0
    block.add(load, middle - spread, 24.0, {"a": "vcc", "b": "qp"})
    block.add(load, middle + spread, 24.0, {"a": "vcc", "b": "qn"}, mirror=True)

    for net, column in (("vss", 0), ("vbn", 1), ("dp", 2), ("track", 3), ("dn", 4), ("hold", 5), ("vcc", 6)):
        block.export(net, PITCH * column, -3.0)
    block.export("qp", PITCH - 1.0, -3.0)
    block.export("qn", 2 * middle - PITCH + 1.0, -3.0)

    block.channel(4.5, ["vss", "hold", "vbn", "track", "tail", "edata", "dp", "elatch", "dn"])
    block.channel(20.5, ["qp", "vcc", "qn"])
    return block.device()



# ------------------------------------------------------------------------------------------------------------
# Sampler: master, slave, clock coupling and gate bias
# ------------------------------------------------------------------------------------------------------------
# The latches face the channel with their clock and data side, and the passives, turned over, face it with their
# pins. The clock capacitors sit at the end that is placed at the detector's middle, next to the other half, so
# a wider master grows away from it.
def sampler(master, slave):
    block = Block("detector_sampler")
    latches = 50.0
    shift = -2 * PITCH * (SIZE["master_latch"] - 1)
    block.add(master, shift, latches, {"vcc": "vcc", "vss": "vss", "vbn": "vbn", "dp": "dp", "dn": "dn",
                                       "track": "gn", "hold": "gp", "qp": "mp", "qn": "mn"})
    block.add(slave, 50.0, latches, {"vcc": "vcc", "vss": "vss", "vbn": "vbn", "dp": "mp", "dn": "mn",
                                     "track": "gp", "hold": "gn", "qp": "qp", "qn": "qn"})

    cap = mim("clock_cap", SIZE["clock_cap"]["w"], SIZE["clock_cap"]["l"])
    series = resistor("clock_series")
    bias = resistor("clock_bias")
    base = 29.0
    block.add(bias, 2.0, base, {"a": "gp", "b": "vck"}, flip=True)
    block.add(bias, 14.0, base, {"a": "gn", "b": "vck"}, flip=True)
    block.add(series, 27.0, base, {"a": "cp", "b": "gp"}, flip=True)
    block.add(series, 31.0, base, {"a": "cn", "b": "gn"}, flip=True)
    block.add(cap, 60.0, base, {"plus": "ckp", "minus": "cp"}, flip=True)
    block.add(cap, 78.0, base, {"plus": "ckn", "minus": "cn"}, flip=True)

    bottom = base - SIZE["clock_bias"]["l"] / SIZE["clock_bias"]["segments"] - 2.0
    for net, x in (("dp", 34.0), ("dn", 35.5), ("vcc", 39.5), ("vss", 41.0), ("vbn", 42.5), ("vck", 46.0),
                   ("qp", 47.5), ("qn", 52.0), ("ckp", 74.8), ("ckn", 93.5)):
        block.export(net, x, bottom)

    # Each clock side's three nets move together, so they share a group, with vck between the two groups.
    nets = ["vss", "dp", "vcc", "dn", "vbn", "ckp", "cp", "gp", "vck", "gn", "cn", "ckn", "mp", "qp", "mn", "qn"]
    block.channel(31.0, nets)
    return block.device()


# ------------------------------------------------------------------------------------------------------------
# Clock common mode
# ------------------------------------------------------------------------------------------------------------
def common_mode():
    block = Block("detector_vck")
    upper = resistor("vck_upper")
    lower = resistor("vck_lower")
    cap = mim("vck_cap", SIZE["vck_cap"]["w"], SIZE["vck_cap"]["l"])
    block.add(upper, 0.0, 0.0, {"a": "vcc", "b": "vck"})
    block.add(lower, 18.0, 0.0, {"a": "vck", "b": "vss"})
    block.add(cap, 49.0, 0.0, {"plus": "vck", "minus": "vss"})
    block.add(TAP, -3.0, 0.0, {"sub": "vss"})
    for net, x in (("vcc", 16.0), ("vck", 16.8), ("vss", 17.6)):
        block.export(net, x, 49.6)
    block.channel(-4.0, ["vss", "vck", "vcc"], wide=())
    return block.device()


# ------------------------------------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------------------------------------
# The reference half is drawn on the left and mirrored to the right with the returned half's nets, so both
# buffers, both samplers and their crossing clock routes are images of each other. The crossing pairs take
# neighbouring tracks of equal length, with a quiet bias or supply track on their other side, so that each
# crossing net couples to its image and to one quiet net; only their drops differ, by one track.
PORTS = ["vcc", "vss", "vbn", "refp", "refn", "retp", "retn", "decp", "decn"]


def label(cell, net, x, y):
    square(cell, PIN_M4, x, y, STUB)
    cell.shapes(layer(TEXT_M4)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def main():
    buffer_cell = buffer()
    master = latch("detector_master", "master_load", "master_tail", SIZE["master_latch"])
    slave = latch("detector_slave", "slave_load", "slave_tail", SIZE["slave_latch"])
    sample = sampler(master, slave)
    bias = common_mode()

    # samplers above the channel, buffers turned over below it, common mode under the buffers
    block = Block("detector")
    supplies = {"vcc": "vcc", "vss": "vss", "vbn": "vbn"}
    block.add(sample, -100.0, 22.0, dict(supplies, vck="vck", dp="rbp", dn="rbn", ckp="tbp", ckn="tbn",
                                         qp="decp", qn="decn"))
    block.add(sample, 100.0, 22.0, dict(supplies, vck="vck", dp="tbp", dn="tbn", ckp="rbp", ckn="rbn",
                                        qp="mirp", qn="mirn"), mirror=True)
    block.add(buffer_cell, -75.5, -5.0, dict(supplies, inp="refp", inn="refn", outp="rbp", outn="rbn"), flip=True)
    block.add(buffer_cell, 75.5, -5.0, dict(supplies, inp="retp", inn="retn", outp="tbp", outn="tbn"),
              mirror=True, flip=True)
    block.add(bias, -17.0, -113.0, {"vcc": "vcc", "vck": "vck", "vss": "vss"})

    block.channel(0.0, ["vss", "decp", "decn", "vck", "rbp", "tbp", "vbn", "tbn", "rbn", "vcc"])
    block.channel(-58.0, ["refp", "refn", "retp", "retn"])
    for net in PORTS:
        x = block.pins[net][0][0]
        label(block.cell, net, x, block.tracks[net])

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    if "--png" in sys.argv:
        picture(sys.argv[sys.argv.index("--png") + 1])


# The caption names the script, because the picture is committed and the GDS is not.
def picture(path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(OUT)
    view.load_layer_props(LAYERS)
    for key, value in (("text-visible", "false"), ("cell-box-visible", "false"), ("grid-visible", "false"),
                       ("background-color", "#ffffff")):
        view.set_config(key, value)
    view.max_hier()
    frame = layout.top_cell().dbbox()
    caption = lay.Annotation()
    caption.p1 = caption.p2 = db.DPoint(frame.left, frame.bottom - 6.0)
    caption.fmt = "detector, drawn by layout/detector.py (make layout)"
    caption.style = lay.Annotation.StyleLine
    view.insert_annotation(caption)
    view.zoom_box(frame.enlarged(8.0, 12.0))
    view.save_image(path, 1000, 760)

main()
