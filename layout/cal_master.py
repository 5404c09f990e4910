import os
import re
import sys

import klayout.db as db

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "layout"))

SCHEMATIC = os.path.join(ROOT, "cells", "cal_master.spice")
OUTPUT = os.path.join(ROOT, "build", "layout", "cal_master.gds")
PORTS = "vdd vss tone vtn nbias pbias vcm pd det_rst share strobe zero store cmp".split()
LEAVES = ("ota", "peakdet", "holdamp", "strongarm")

GRID = 0.005
STUB = 0.28          # Metal2 stub width
WIRE = 0.30          # Metal3 track and Metal4 trunk width
TRACK_PITCH = 0.8
TRUNK_PITCH = 0.8
CHANNEL_MARGIN = 1.2
GAP = 1.2            # between devices in a row
WIDE_GAP = 2.4       # around capacitors, resistor banks and leaf cells
TAP_EVERY = 12.0     # latch-up asks for a tie within 20 um of every diffusion
LEAF_MARGIN = 2.0    # room left of a leaf cell for its rail stubs
QUIET_CLEARANCE = 1.4  # around a quiet net's trunk, against the 0.55 um between others

# The ota's outp carries about 4 fF more wiring than its outn, so two of the five replica
# copies take both halves the other way round (inputs and outputs together, the same circuit).
SWAPPED = {"xr4", "xr5"}

# The amp1 track already reaches the edge, so its lighter half is widened instead, into the free
# track beside it (um added to the 0.3 um width).
WIDENED = {"amp1_p": 0.54}

# Equalising stubs, in um of Metal3 added to the outer ends of a net's tracks, lowest channel
# first. They make up for the leaf cells' own wiring and the rows that are not mirror images.
# The cz and cs stubs also bring those nodes up to the load of cr, because the replica's
# detectors compare the replica through cr with the square that reached them through cz.
EQUALISE = {"amp1_p": 43.9, "ds_p": 0.6, "dr_p": 1.2, "cz_p": 104.3, "cz_n": 103.0, "cs_p": 40.2, "cs_n": 42.0, "cr_p": 0.5,
            "hs_p": 27.2, "hr_p": 33.4, "tap_p": 0.3, "in_n": 34.8, "rep_n": 32.6, "st_n": 3.8,
            "cmp_p": 16.3, "dec_n": 58.0, "first_p": 5.5, "sq_n": 29.8}

# A few fF of unequal coupling onto one side of these nodes moves the lock by several codes,
# so their trunks keep a wider clearance.
QUIET = set("""in_p in_n tap_p tap_n rep_p rep_n hold_mid cs_p cs_n cz_p cz_n cr_p cr_n dr_p dr_n
ds_p ds_n hs_p hs_n hr_p hr_n amp1_p amp1_n st_p st_n cmp_p cmp_n vref refgate level""".split())

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "via3": (49, 0),
    "metal4": (50, 0), "metal4_pin": (50, 2), "metal4_text": (50, 25), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal2_pin": (10, 2), "metal2_text": (10, 25),
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


# SCHEMATIC

def read_subckt(path, name):
    """Instances of one subcircuit: {instance: (nodes, model, params)}, and its port order."""
    devices, ports, inside = {}, [], False
    for line in open(path):
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words[1:] if "=" in word)
            devices[words[0]] = (nodes[:-1], nodes[-1], params)
    return devices, ports


def leaf_ports(name):
    return read_subckt(os.path.join(ROOT, "cells", f"{name}.spice"), name)[1]


# DRAWING HELPERS

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, label, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(label, db.DTrans(snap(x), snap(y))))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(snap(x), snap(y))))

    def pcell(self, name, params, x, y):
        self.place(self.layout.create_cell(name, "SG13_dev", params), x, y)

    def via1(self, x, y):
        self.square("via1", x, y, 0.095)
        self.square("metal1", x, y, 0.145)
        self.square("metal2", x, y, 0.145)


def um(value):
    """A PCell parameter from a length in um."""
    return f"{snap(value):g}u"


# ELEMENTS
# Every element is drawn with its lower left corner at (x, y) and reports its terminals as
# (net, kind, x, y): kind "m2" is a Metal2 stub rising from that point, "m4" a Metal4 column
# rising from a via stack on a leaf pin, "m5" a Metal5 stub rising from a capacitor plate.

class Mos:
    gate_column = 0.2   # gate stub left of the source

    def __init__(self, name, nodes, model, params):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.kind = "pmos" if "pmos" in model else "nmos"
        self.w, self.l = number(params["w"]) * 1e6, number(params["l"]) * 1e6
        self.active = snap(self.l + 0.68)
        self.width = snap(self.active + 0.6)
        self.height = snap(self.w + 0.5)

    def draw(self, canvas, x, y):
        w, l = self.w, self.l
        origin = x + 0.6
        canvas.pcell(self.kind, {"w": um(w), "l": um(l), "ng": 1}, origin, y)
        gate_left, gate_right = origin + 0.34, origin + 0.34 + l
        gate_centre = (gate_left + gate_right) / 2

        # gate contact above the channel
        top = y + w
        canvas.box("gatpoly", gate_left, top, gate_right, top + 0.2)
        canvas.box("gatpoly", min(gate_left, gate_centre - 0.15), top + 0.17,
                   max(gate_right, gate_centre + 0.15), top + 0.495)
        canvas.square("cont", gate_centre, top + 0.345, 0.08)
        stub_x = x + self.gate_column
        canvas.box("metal1", stub_x - 0.145, top + 0.2, gate_centre + 0.13, top + 0.49)
        canvas.via1(stub_x, top + 0.345)

        # source and drain vias at the top of their columns
        source_x = origin + 0.15
        drain_x = origin + 0.15 + l + 0.38
        for column in (source_x, drain_x):
            canvas.via1(column, top - 0.145)
            canvas.box("metal1", column - 0.145, top - 0.36, column + 0.145, top)  # area on 0.3 um fingers
        return [(self.gate, "m2", stub_x, top + 0.345), (self.source, "m2", source_x, top - 0.145),
                (self.drain, "m2", drain_x, top - 0.145)]


class Tap:
    def __init__(self, kind, net):
        self.kind, self.net = kind, net
        self.width, self.height = 1.5, 1.0

    def draw(self, canvas, x, y):
        canvas.pcell(self.kind, {"w": "1u", "l": "1u"}, x + 0.25, y)
        canvas.via1(x + 0.75, y + 0.5)
        return [(self.net, "m2", x + 0.75, y + 0.5)]


class Resistor:
    """An rhigh drawn as an even number of straight segments in series, both ends at the top."""

    def __init__(self, name, nodes, params, segments):
        self.name = name
        self.first, self.second, self.bulk = nodes
        self.w, self.l = number(params["w"]) * 1e6, number(params["l"]) * 1e6
        assert segments % 2 == 0
        self.segments = segments
        self.piece = snap(self.l / segments)
        self.pitch = snap(self.w + 1.0)
        self.width = snap(self.pitch * (segments - 1) + self.w + 0.4)
        self.height = snap(self.piece + 1.22)

    def draw(self, canvas, x, y):
        base, w, piece = y + 0.61, self.w, self.piece
        for index in range(self.segments):
            canvas.pcell("rhigh", {"w": um(w), "l": um(piece)}, x + 0.2 + index * self.pitch, base)

        # series joints, alternately at the bottom and top heads
        for index in range(self.segments - 1):
            left = x + 0.2 + index * self.pitch
            head = (base - 0.41, base - 0.15) if index % 2 == 0 else (base + piece + 0.15, base + piece + 0.41)
            canvas.box("metal1", left + 0.02, head[0], left + self.pitch + w - 0.02, head[1])

        ends = []
        for index, net in ((0, self.first), (self.segments - 1, self.second)):
            centre = x + 0.2 + index * self.pitch + w / 2
            canvas.via1(centre, base + piece + 0.28)
            ends.append((net, "m2", centre, base + piece + 0.28))
        return ends


class Capacitor:
    """A cap_cmim with its top plate brought up through TopMetal1 and its bottom plate through Metal5."""

    def __init__(self, name, nodes, params):
        self.name = name
        self.top_net, self.bottom_net = nodes
        self.w, self.l = number(params["w"]) * 1e6, number(params["l"]) * 1e6
        self.width = snap(self.w + 1.2)
        self.height = snap(self.l + 2.5)

    def draw(self, canvas, x, y):
        x0, y0, w, l = x + 0.6, y + 0.6, self.w, self.l
        canvas.pcell("cmim", {"w": um(w), "l": um(l)}, x0, y0)
        centre = x0 + snap(w / 2)
        canvas.box("topmetal1", centre - 0.82, y0 + l - 1.0, centre + 0.82, y0 + l + 1.84)
        canvas.square("topvia1", centre, y0 + l + 1.21, 0.21)
        canvas.square("metal5", centre, y0 + l + 1.21, 0.31)
        return [(self.top_net, "m5", centre, y0 + l + 1.21), (self.bottom_net, "m5", x0 + w + 0.45, y0 + l + 0.3)]


class Leaf:
    """One instance of a cell from blocks.py, with room on its left for the rail stubs."""

    def __init__(self, name, nodes, cell):
        self.name, self.cell = name, cell
        self.nets = nodes
        box = cell.dbbox()
        self.cell_width, self.cell_height = box.width(), box.height()
        self.width = snap(LEAF_MARGIN + self.cell_width)
        self.height = snap(self.cell_height)

    def metal4_spans(self, x):
        """x extents of the cell's own Metal4, which the trunks must avoid."""
        layout = self.cell.layout()
        region = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["metal4"]))).merged()
        left = x + LEAF_MARGIN
        return [(left + box.left, left + box.right) for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in region.each())]

    def pins(self):
        """Centres of the labelled Metal2 pin squares, by port."""
        layout = self.cell.layout()
        squares = [shape.dbbox() for shape in self.cell.shapes(layout.layer(*LAYERS["metal2_pin"])).each()]
        found = {}
        for shape in self.cell.shapes(layout.layer(*LAYERS["metal2_text"])).each():
            if not shape.is_text() or shape.text_string in ("vdd", "vss"):
                continue
            point = shape.text_dpos
            square = next((box for box in squares if box.contains(point)), None)
            found.setdefault(shape.text_string, []).append(square.center() if square else point)
        return found

    def draw(self, canvas, x, y):
        left, h = x + LEAF_MARGIN, self.cell_height
        canvas.place(self.cell, left, y)
        ports = dict(zip(leaf_ports(self.cell.name), self.nets))
        terminals = []
        for port, points in self.pins().items():
            net = ports[port]
            for point in points:
                px, py = left + point.x, y + point.y
                if point.y > h / 2:
                    terminals.append((net, "m2", px, py))
                else:
                    terminals.append((net, "m4", px, py))

        # rail stubs in the margin
        canvas.box("metal1", x + 0.3, y + 0.3, left + 0.2, y + 1.7)
        canvas.via1(x + 0.5, y + 1.0)
        canvas.box("metal1", x + 1.1, y + h - 1.7, left + 0.2, y + h - 0.3)
        canvas.via1(x + 1.3, y + h - 1.0)
        terminals += [(ports["vss"], "m2", x + 0.5, y + 1.0), (ports["vdd"], "m2", x + 1.3, y + h - 1.0)]
        return terminals


# FLOOR PLAN
# Rows from the bottom up. Every row has its own routing channel above it, so every element
# brings its terminals up. Each row is centred on the same axis, which keeps the mirrored
# rows (replica, detectors, preamplifier) symmetric about it.

SEGMENTS = {
    # long rhigh legs as 36 to 50 um straight segments, even counts so both ends are at the top
    "xrreft": 8, "xrrefb": 16, "xrlevel": 32, "xrl1p": 6, "xrl1n": 6,
    "xrd1p": 4, "xrd2p": 2, "xrd3p": 2, "xrd3n": 2, "xrd2n": 2, "xrd1n": 4,
    "xrhp": 44, "xrhn": 44,
}

FLOORPLAN = [
    # divider legs mirrored about mid, the load pair between the reference and the divider
    ("plain", "xrreft xrrefb xrlevel xrl1p xrl1n xrd1p xrd2p xrd3p xrd3n xrd2n xrd1n"),
    # decode, bias, limiter and output logic, with matched pairs side by side and the output
    # NOR mirrored about its dummy copy
    ("nmos", "xmpdn xmpkn1 xmpkn2 xmpkn3 xmzn xmsbn xmrn1 xmrn2 xmrin xmqn1 xmqn2 xmqin "
             "xmpbn xmnbn xmnbc xmvtn xmvtc xmfol xmfolb xmm2a xmo2a xmo2b xmm2b "
             "xmcsa xmpda xmcsb xmpdb xmi1na xmi2na xmi1nb xmi2nb "
             "xmstn xmckn1 xmckn2 xmcn2 xmcn1 xmcdn1 xmcdn2"),
    ("pmos", "xmpdp xmpkp1 xmpkp2 xmpkp3 xmzp xmsbp xmrp1 xmrp2 xmrip xmqp1 xmqp2 xmqip "
             "xmpbp xmpbc xmvtp xmrefsw xmt1 xma1 xmb1 xmt2a xma2a xmb2a xmb2b xma2b xmt2b "
             "xmlda xmldb xmi1pa xmi2pa xmi1pb xmi2pb "
             "xmstp xmckp1 xmckp2 xmcp2 xmcp1 xmcdp1 xmcdp2"),
    ("plain", "xcrefg xcref xclevel xctp xctn"),
    # integrating caps and hold resistors under the replica, mirrored about its axis
    ("plain", "xcrp xrhp xrhn xcrn"),
    ("plain", "xr1 xr2 xr3 xr4 xr5"),
    # clamps, input selection, sharing and storage switches next to the detectors they load,
    # positive side on the left and negative on the right
    ("nmos", "xmcsp xmczp xmcrp xmsrnp xmsznp xmssnp xmsdnp xmstnp xmshs xmshbn xmshr "
             "xmstnn xmsdnn xmssnn xmsznn xmsrnn xmcrn xmczn xmcsn"),
    ("pmos", "xmsrpp xmszpp xmsspp xmsdpp xmstpp xmshsp xmshb xmshrp xmstpn xmsdpn xmsspn xmszpn xmsrpn"),
    # detector square, replica pair on one diagonal and square pair on the other
    ("plain", "xccsp xcczp xdrn xdsn xcczn xccsn"),
    ("plain", "xccrp xdsp xdrp xccrn"),
    ("plain", "xcstp xckp xamp1 xamp2 xckn xcstn"),
    ("plain", "xcmp"),
]


def leaf_cells(layout):
    import blocks
    return {name: getattr(blocks, name)(layout) for name in LEAVES}


def elements(devices, leaves):
    made = {}
    for name, (nodes, model, params) in devices.items():
        if model == "cparasitic":
            continue  # wire-load estimates of the schematic, no device to draw
        if model.startswith("sg13_lv_"):
            copies = int(params.get("m", "1"))
            made[name] = [Mos(name, nodes, model, params) for _ in range(copies)]
            expected = "vdd" if "pmos" in model else "vss"
            assert nodes[3] == expected, f"{name}: bulk {nodes[3]}"
        elif model == "rhigh":
            assert nodes[2] == "vss", f"{name}: bulk {nodes[2]}"
            made[name] = [Resistor(name, nodes, params, SEGMENTS[name])]
        elif model == "cap_cmim":
            made[name] = [Capacitor(name, nodes, params)]
        elif model in LEAVES:
            if name in SWAPPED:
                nodes = nodes[:2] + [nodes[3], nodes[2], nodes[5], nodes[4]] + nodes[6:]
            made[name] = [Leaf(name, nodes, leaves[model])]
        else:
            raise ValueError(f"{name}: no drawing for {model}")
    return made


def rows_of(made):
    rows = []
    for kind, names in FLOORPLAN:
        items, run = [], TAP_EVERY
        tap = {"nmos": ("ptap1", "vss"), "pmos": ("ntap1", "vdd")}.get(kind)
        for name in names.split():
            for element in made.pop(name):
                if tap and run >= TAP_EVERY:
                    items.append(Tap(*tap))
                    run = 0.0
                items.append(element)
                run += element.width + GAP
        if tap:
            items.append(Tap(*tap))
        rows.append((kind, items))
    assert not made, f"not placed: {sorted(made)}"
    return rows


def spaced(items):
    """x of every item in a row, from 0."""
    places, x = [], 0.0
    for index, item in enumerate(items):
        if index:
            wide = any(isinstance(one, (Capacitor, Resistor, Leaf)) for one in (items[index - 1], item))
            x += WIDE_GAP if wide else GAP
        places.append(snap(x))
        x += item.width
    return places, x


# ROUTING
# Terminals rise on Metal2 (or Metal4 from a leaf's lower pins, Metal5 from a capacitor) into
# the channel above their row, where each net has a Metal3 track. A net in several channels,
# and every port, gets a vertical Metal4 trunk on a 0.8 um grid joining its tracks, and the
# routing is drawn as its own mirror image about the rows' axis.

class Dry:
    """A canvas that draws nothing, to learn the terminals before the rows have heights."""

    def __getattr__(self, name):
        return lambda *args, **kwargs: None


def partner(net, nets):
    """The other half of a differential net, or None."""
    for own, other in (("_p", "_n"), ("_n", "_p")):
        if net.endswith(own) and net[:-2] + other in nets:
            return net[:-2] + other
    return None


def fits(occupied, low, high):
    return all(high + 0.6 <= left or right + 0.6 <= low for left, right in occupied)


def pack_mirrored(groups):
    """Track assignment for (order, group), a group being (net, low, high) pieces that share a
    track, or take consecutive tracks when they overlap: {net: track}, track count."""
    levels, track_of = [], {}
    for _, group in sorted(groups, key=lambda pair: pair[0]):
        stacked = len(group) == 2 and not (group[0][2] + 0.6 <= group[1][1] or group[1][2] + 0.6 <= group[0][1])
        track = 0
        while True:
            while len(levels) < track + 4:
                levels.append([])
            if stacked:
                # Overlapping halves take two tracks with a free track either side, so each half
                # has only the other beside it.
                span = (min(group[0][1], group[1][1]), max(group[0][2], group[1][2]))
                if (fits(levels[track], *span) and fits(levels[track + 3], *span)
                        and fits(levels[track + 1], *group[0][1:]) and fits(levels[track + 2], *group[1][1:])):
                    levels[track].append(span)
                    levels[track + 3].append(span)
                    for offset, (net, low, high) in enumerate(group):
                        levels[track + 1 + offset].append((low, high))
                        track_of[net] = track + 1 + offset
                    break
            elif all(fits(levels[track], low, high) for _, low, high in group):
                for net, low, high in group:
                    levels[track].append((low, high))
                    track_of[net] = track
                break
            track += 1
    used = max(track_of.values()) + 2 if track_of else 0
    return track_of, used


class Mirrored:
    """An element drawn in its own cell and placed flipped about its vertical centre line."""

    count = 0

    def __init__(self, item):
        self.item = item
        self.width, self.height = item.width, item.height

    def draw(self, canvas, x, y):
        if isinstance(canvas, Dry):
            found = self.item.draw(canvas, 0.0, 0.0)
        else:
            Mirrored.count += 1
            child = canvas.layout.create_cell(f"mirror_{Mirrored.count}")
            found = self.item.draw(Canvas(canvas.layout, child), 0.0, 0.0)
            canvas.cell.insert(db.DCellInstArray(child.cell_index(),
                                                 db.DTrans(db.DTrans.M90, db.DVector(snap(x + self.width), snap(y)))))
        return [(net, kind, snap(x + self.width - tx), snap(y + ty)) for net, kind, tx, ty in found]

    def metal4_spans(self, x):
        if not isinstance(self.item, Leaf):
            return []
        return [(x + self.width - right, x + self.width - left) for left, right in self.item.metal4_spans(0.0)]


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("cal_master")
    canvas = Canvas(layout, top)

    devices, ports = read_subckt(SCHEMATIC, "cal_master")
    assert ports == PORTS, ports
    rows = rows_of(elements(devices, leaf_cells(layout)))

    # x placement, every row centred on one axis
    placed = [spaced(items) for _, items in rows]
    width = max(length for _, length in placed)
    axis = snap(width / 2)
    row_x = [[snap(axis - length / 2 + x) for x in xs] for xs, length in placed]

    # Every element right of the axis is drawn flipped, so each _n device is the mirror image of
    # its _p partner. The differential leaves stay as drawn, because their own pins carry both halves.
    for (kind, items), xs in zip(rows, row_x):
        for index, (item, x) in enumerate(zip(items, xs)):
            differential = isinstance(item, Leaf) and item.cell is not None and item.cell.name != "peakdet"
            if x + item.width / 2 > axis + 0.01 and not differential:
                items[index] = Mirrored(item)

    terminals = []   # per row: (net, kind, x, height above the row)
    for (kind, items), xs in zip(rows, row_x):
        found = []
        for item, x in zip(items, xs):
            found += item.draw(Dry(), x, 0.0)
        terminals.append(found)
    count = len(rows)

    def mirror(x):
        return snap(2 * axis - x)

    # trunks
    channels = {}
    for index, found in enumerate(terminals):
        for net, *_ in found:
            channels.setdefault(net, set()).add(index)
    for net in list(channels):
        other = partner(net, channels)
        if other:
            channels[net] = channels[net] | channels[other]
    blocked = []   # Metal4 already spoken for: (x low, x high, slot low, slot high, clearance), row k being slot 2k
    for index, found in enumerate(terminals):
        for net, kind, x, _ in found:
            if kind == "m4":
                blocked.append((x - 0.15, x + 0.15, 2 * index, 2 * index + 1, 0.55))
            elif kind == "m5":
                blocked.append((x - 0.15, x + 0.15, 2 * index + 1, 2 * index + 1, 0.55))
    for index, ((kind, items), xs) in enumerate(zip(rows, row_x)):
        for item, x in zip(items, xs):
            if isinstance(item, (Leaf, Mirrored)):
                blocked += [(low, high, 2 * index, 2 * index, 0.55) for low, high in item.metal4_spans(x)]

    # Columns lie symmetric about the axis. A differential pair takes a column and its mirror,
    # and every other net takes both too (or the axis), so no trunk crosses one half of a pair only.
    steps = int((width / 2 - 0.6) / TRUNK_PITCH)
    columns = sorted({snap(axis + side * TRUNK_PITCH * step) for step in range(steps + 1) for side in (-1, 1)})
    trunks = {}
    wanted = [net for net in channels if len(channels[net]) > 1 or net in PORTS]
    wanted.sort(key=lambda net: -(max(channels[net]) - min(channels[net])))

    def clash(column, low, high, own):
        return any(left - max(margin, own) < column < right + max(margin, own) and lo <= high and low <= hi
                   for left, right, lo, hi, margin in blocked)

    for net in wanted:
        if net in trunks:
            continue
        other = partner(net, channels)
        low = 2 * min(channels[net]) + 1
        high = 2 * count if net in PORTS else 2 * max(channels[net]) + 1
        xs = sorted(x for found in terminals for one, _, x, _ in found if one == net)
        middle = xs[len(xs) // 2] if xs else axis
        own = QUIET_CLEARANCE if net in QUIET else 0.55
        for column in sorted(columns, key=lambda c: abs(c - middle)):
            if other and abs(column - axis) < 0.4:
                continue
            pair = {column, mirror(column)}
            if not any(clash(one, low, high, own) for one in pair):
                break
        else:
            raise RuntimeError(f"no free trunk column for {net}")
        if other:
            trunks[net], trunks[other] = [column], [mirror(column)]
        else:
            trunks[net] = sorted(pair)
        for one in pair:
            blocked.append((one - 0.15, one + 0.15, low, high, own))

    # tracks
    # A pair's tracks are exact mirrors at one level, and every other net's track is widened to
    # its own mirror image.
    tracks, remaining = [], dict(EQUALISE)
    for index, found in enumerate(terminals):
        spans = {}
        for net, _, x, _ in found:
            spans.setdefault(net, []).append(x)
        for net, columns_of in trunks.items():
            if index in channels[net]:
                spans.setdefault(net, [])
        intervals = {}
        for net, xs in spans.items():
            xs = xs + trunks.get(net, [])
            low, high = min(xs) - 0.2, max(xs) + 0.2
            if high - low < 0.6:
                high = low + 0.6
            intervals[net] = (snap(low), snap(high))
        groups, done = [], set()
        for net in sorted(intervals):
            if net in done:
                continue
            other = partner(net, intervals)
            low, high = intervals[net]
            if other:
                other_low, other_high = intervals[other]
                low, high = min(low, mirror(other_high)), max(high, mirror(other_low))
                intervals[net], intervals[other] = (low, high), (mirror(high), mirror(low))
                done |= {net, other}
                groups.append([(net, low, high), (other, mirror(high), mirror(low))])
            else:
                low, high = min(low, mirror(high)), max(high, mirror(low))
                intervals[net] = (low, high)
                done.add(net)
                groups.append([(net, low, high)])
        # The order is taken before the stubs, so a stub moves no other net's track.
        groups = [(min(low for _, low, _ in group), group) for group in groups]
        for _, group in groups:
            for position, (net, low, high) in enumerate(group):
                extra = remaining.get(net, 0.0)
                if extra <= 0:
                    continue
                if (low + high) / 2 < axis:
                    extra = min(extra, low - 0.6)
                    low = snap(low - extra)
                else:
                    extra = min(extra, width - 0.6 - high)
                    high = snap(high + extra)
                remaining[net] -= extra
                group[position] = (net, low, high)
                intervals[net] = (low, high)
        track_of, used = pack_mirrored(groups)
        tracks.append((intervals, track_of, used))

    # heights
    row_y, track_y, y = [], [], 1.0
    for index, (kind, items) in enumerate(rows):
        row_y.append(snap(y))
        y += max(item.height for item in items)
        intervals, track_of, used = tracks[index]
        base = y + CHANNEL_MARGIN + TRACK_PITCH / 2
        track_y.append({net: snap(base + TRACK_PITCH * t) for net, t in track_of.items()})
        y += 2 * CHANNEL_MARGIN + TRACK_PITCH * used
    top_edge = snap(y)

    # elements, wells and stubs
    for index, ((kind, items), xs) in enumerate(zip(rows, row_x)):
        found = []
        for item, x in zip(items, xs):
            found += item.draw(canvas, x, row_y[index])
        if kind == "pmos":
            tallest = max(getattr(item, "item", item).w for item in items
                          if isinstance(getattr(item, "item", item), Mos))
            canvas.box("nwell", xs[0] - 0.6, row_y[index] - 0.5, xs[-1] + items[-1].width + 0.6,
                       row_y[index] + tallest + 0.6)
        for net, how, x, y in found:
            level = track_y[index][net]
            if how == "m2":
                canvas.box("metal2", x - STUB / 2, y - 0.145, x + STUB / 2, level + 0.145)
                canvas.square("via2", x, level, 0.095)
            elif how == "m4":
                canvas.square("via2", x, y, 0.095)
                canvas.box("metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
                canvas.square("via3", x, y, 0.095)
                canvas.box("metal4", x - WIRE / 2, y - 0.25, x + WIRE / 2, level + 0.25)
                canvas.square("via3", x, level, 0.095)
            else:
                canvas.box("metal5", x - 0.15, y - 0.15, x + 0.15, level + 0.25)
                canvas.square("via4", x, level, 0.095)
                canvas.box("metal4", x - 0.15, level - 0.25, x + 0.15, level + 0.25)
                canvas.square("via3", x, level, 0.095)

    # tracks
    for index, (intervals, track_of, _) in enumerate(tracks):
        for net, (low, high) in intervals.items():
            level = track_y[index][net]
            below, above = WIRE / 2, WIRE / 2
            other = partner(net, track_of)
            if net in WIDENED and other and track_of[other] != track_of[net]:
                if track_of[net] > track_of[other]:
                    above += WIDENED[net]
                else:
                    below += WIDENED[net]
            canvas.box("metal3", low, level - below, high, level + above)

    # trunks and ports
    for net, columns_of in trunks.items():
        levels = [track_y[index][net] for index in sorted(channels[net])]
        high = top_edge if net in PORTS else max(levels) + 0.25
        for column in columns_of:
            for level in levels:
                canvas.square("via3", column, level, 0.095)
            canvas.box("metal4", column - WIRE / 2, min(levels) - 0.25, column + WIRE / 2, high)
        column = columns_of[0]
        if net in PORTS:
            canvas.box("metal4_pin", column - WIRE / 2, top_edge - 1.0, column + WIRE / 2, top_edge)
            canvas.text("metal4_text", net, column, top_edge - 0.5)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"cal_master: {box.width():.1f} x {box.height():.1f} um, {len(trunks)} trunks")


build()
