import math
import os

import klayout.db as db

# LAYERS
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# RULES AND CONVENTIONS
RAIL = 2.0  # vss and vdd rail width
HEIGHT = 37.0  # every cell, so that cells in a row share both rails
PITCH = 0.48  # cell widths are a multiple of this
EDGE = 0.6  # front-end shapes stay this far from the left and right edges
TRACK = 0.3  # Metal2 track width
PAD = 0.29  # Metal1 and Metal2 around a Via1
STRIPE = 0.16  # Metal1 line width, as the PCells draw it


def snap(value):
    return round(value / 0.005) * 0.005


# CELL BUILDER

class Block:
    """One leaf cell under construction, in um with the origin at its lower-left corner."""

    def __init__(self, layout, name, width, height=HEIGHT):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.width = snap(math.ceil(round(width / PITCH, 6)) * PITCH)
        self.height = height

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(index).insert(box)

    def pcell(self, name, x, y, **params):
        device = self.layout.create_cell(name, "SG13_dev", params)
        if device is None:
            raise ValueError(f"no PCell {name} in SG13_dev")
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(snap(x), snap(y))))
        return device

    def via(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.box(METAL2, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def stack(self, x, y, cuts=(VIA2, VIA3, VIA4), metals=(METAL2, METAL3, METAL4, METAL5)):
        """A 0.8 um via stack from the first metal to the last, with 2 x 2 cuts in each level."""
        for metal in metals:
            self.box(metal, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        for cut in cuts:
            for dx in (-0.205, 0.205):
                for dy in (-0.205, 0.205):
                    self.box(cut, x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)

    def contact(self, x, y):
        """A gate contact on poly, with its Metal1 cap."""
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(METAL1, x - 0.08, y - 0.13, x + 0.08, y + 0.13)

    def m1_up(self, x, y1, y2):
        """A vertical Metal1 line of stripe width centred on x."""
        self.box(METAL1, x - STRIPE / 2, y1, x + STRIPE / 2, y2)

    def m1_across(self, y, x1, x2):
        self.box(METAL1, x1 - STRIPE / 2, y - STRIPE / 2, x2 + STRIPE / 2, y + STRIPE / 2)

    def m2_up(self, x, y1, y2):
        self.box(METAL2, x - TRACK / 2, y1 - TRACK / 2, x + TRACK / 2, y2 + TRACK / 2)

    def track(self, y, x1, x2):
        self.box(METAL2, x1 - TRACK / 2, y - TRACK / 2, x2 + TRACK / 2, y + TRACK / 2)

    def drop(self, x, y_from, y_to):
        """A Metal1 line from a terminal at y_from to a Via1 on the track at y_to."""
        self.m1_up(x, y_from, y_to)
        self.via(x, y_to)

    def pin(self, name, x, edge):
        """A 1 um Metal2 port square just inside the top or bottom rail; returns the Via1 spot in it."""
        y1 = self.height - RAIL - 1.0 if edge == "top" else RAIL
        for layer in (METAL2, METAL2_PIN):
            self.box(layer, x - 0.5, y1, x + 0.5, y1 + 1.0)
        self.label(METAL2_TEXT, name, x, y1 + 0.5)
        return y1 + 0.4 if edge == "top" else y1 + 0.6

    def label(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(name, snap(x), snap(y)))

    def rails(self, nwell_bottom=None):
        """The supply rails with the substrate tie under vss and the n-well tie under vdd."""
        top = self.height
        for name, y1 in (("vss", 0.0), ("vdd", top - RAIL)):
            for layer in (METAL1, METAL1_PIN):
                self.box(layer, 0.0, y1, self.width, y1 + RAIL)
            self.label(METAL1_TEXT, name, self.width / 2, y1 + RAIL / 2)
        tie = f"{snap(self.width - 2 * EDGE):.3f}u"
        self.pcell("ptap1", EDGE, RAIL / 2 - 0.5, w=tie, l="1u")
        if nwell_bottom is not None:
            self.pcell("ntap1", EDGE, top - RAIL / 2 - 0.5, w=tie, l="1u")
            self.box(NWELL, EDGE - 0.24, nwell_bottom, self.width - EDGE + 0.24, top - RAIL / 2 + 0.74)


class Mos:
    """A placed MOS PCell. Its Metal1 stripes and gates are numbered from the left."""

    def __init__(self, block, kind, x, y, w, l, ng=1):
        self.block, self.l, self.ng = block, l, ng
        self.cell = block.pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        pitch = l + 0.38
        self.x1, self.x2 = x, x + ng * pitch + 0.30
        self.y1, self.y2 = y, y + snap(w / ng)
        self.stripes = [snap(x + 0.15 + i * pitch) for i in range(ng + 1)]
        self.gates = [snap(x + 0.34 + l / 2 + i * pitch) for i in range(ng)]

    def gate_bar(self, side="top", spots=None, extent=None):
        """Join the gates with a poly bar beyond the channel, contact it at each spot and return the bar's y.

        The spots default to the gate centres. An extent (left, right) widens the bar.
        """
        block = self.block
        y = self.y2 + 0.37 if side == "top" else self.y1 - 0.37
        edge = self.y2 if side == "top" else self.y1
        for gate in self.gates:
            block.box(POLY, gate - self.l / 2, edge, gate + self.l / 2, y)
        spots = self.gates if spots is None else spots
        left = min(self.gates[0] - self.l / 2, *(spot - 0.15 for spot in spots))
        right = max(self.gates[-1] + self.l / 2, *(spot + 0.15 for spot in spots))
        if extent:
            left, right = min(left, extent[0]), max(right, extent[1])
        block.box(POLY, left, y - 0.15, right, y + 0.15)
        for spot in spots:
            block.contact(spot, y)
        if len(spots) > 1:
            block.m1_across(y, spots[0], spots[-1])
        return y

    def gate(self, y_to, side, spot=None, via=True):
        """Contact the gates at spot (default: the first gate's centre) and run Metal1 from there to y_to."""
        spot = self.gates[0] if spot is None else spot
        y = self.gate_bar(side, spots=[spot])
        self.block.m1_up(spot, y, y_to)
        if via:
            self.block.via(spot, y_to)
        return spot

    def drop(self, index, y_to, via=True):
        """Run stripe index to y_to on Metal1, with a Via1 there unless via is False."""
        x = self.stripes[index]
        start = self.y1 if y_to < self.y1 else self.y2
        self.block.m1_up(x, start, y_to)
        if via:
            self.block.via(x, y_to)
        return x


def tie_dummy(block, mos, rail_y, side="top", via=False):
    """Tie a dummy's gate, source and drain to the rail at rail_y, so that LVS drops it.

    With via set, rail_y is a Metal2 track of the rail's net rather than the rail itself.
    """
    y = mos.gate_bar(side)
    strap = y + 0.45 if side == "top" else y - 0.45
    for index in range(len(mos.stripes)):
        mos.drop(index, strap, via=False)
    block.m1_up(mos.gates[0], y, strap)
    block.m1_across(strap, mos.stripes[0], mos.stripes[-1])
    block.m1_up(mos.stripes[0], strap, rail_y)
    if via:
        block.via(mos.stripes[0], rail_y)


def rhigh_chain(block, x, y, count, length, pitch):
    """Draw count rhigh segments 1 um wide side by side, joined in series at alternate ends.

    Returns the Metal1 head centres (x, y) of the chain's first and last free ends.
    """
    heads = []
    for index in range(count):
        block.pcell("rhigh", x + index * pitch, y, w="1u", l=f"{length:g}u", b=0, ps="0.18u")
        heads.append((snap(x + index * pitch + 0.5), y - 0.28, y + length + 0.28))
    for index in range(count - 1):
        top = index % 2 == 0
        head_y = heads[index][2] if top else heads[index][1]
        block.box(METAL1, heads[index][0] - 0.48, head_y - 0.13, heads[index + 1][0] + 0.48, head_y + 0.13)
    first = (heads[0][0], heads[0][1])
    last = (heads[-1][0], heads[-1][2] if count % 2 else heads[-1][1])
    return first, last


# HOLDAMP

def holdamp(layout):
    # Nine 17.22 um segments make each 155 um load (0.01% short) and leave its free end on top.
    segment, count, pitch = 17.22, 9, 2.0
    rows = {"res": 3.8, "outp": 22.0, "outn": 22.6, "tail": 23.2, "pmos": 24.6}
    block = Block(layout, "holdamp", 48.0)
    top = block.height

    # PMOS ROW
    # The four input halves sit in common centroid (1a 2a 2b 1b) between shorted dummies, and the
    # four tail copies sit to their right.
    x = EDGE + 1.0
    gap = 0.9
    dummy_left = Mos(block, "pmos", x, rows["pmos"], 5, 2, 1)
    x = dummy_left.x2 + gap
    halves = {}
    for name in ("1a", "2a", "2b", "1b"):
        halves[name] = Mos(block, "pmos", x, rows["pmos"], 10, 2, 2)
        x = halves[name].x2 + gap
    dummy_right = Mos(block, "pmos", x, rows["pmos"], 5, 2, 1)
    x = dummy_right.x2 + gap + 0.6
    tails = []
    for _ in range(4):
        tails.append(Mos(block, "pmos", x, rows["pmos"], 4, 2, 1))
        x = tails[-1].x2 + gap
    for dummy in (dummy_left, dummy_right):
        tie_dummy(block, dummy, top - RAIL)

    # INPUT GATES TO PINS
    for name, port in (("1a", "inpa"), ("2a", "inna"), ("2b", "innb"), ("1b", "inpb")):
        half = halves[name]
        y = half.gate_bar("top")
        spot = half.gates[1]
        pin_y = block.pin(port, spot, "top")
        block.m1_up(spot, y, pin_y)
        block.via(spot, pin_y)

    # TAIL SOURCE
    # One poly bar runs over all four tail copies, so pbias needs a single contact.
    bar_y = tails[0].gate_bar("top", spots=[tails[0].gates[0]], extent=(tails[0].x1, tails[-1].x2))
    for mos in tails[1:]:
        for gate in mos.gates:
            block.box(POLY, gate - mos.l / 2, mos.y2, gate + mos.l / 2, bar_y)
    pin_y = block.pin("pbias", tails[0].gates[0], "top")
    block.m1_up(tails[0].gates[0], bar_y, pin_y)
    block.via(tails[0].gates[0], pin_y)
    for mos in tails:
        mos.drop(0, top - RAIL, via=False)

    # TAIL NODE
    tail_x = []
    for half in halves.values():
        tail_x += [half.drop(0, rows["tail"]), half.drop(2, rows["tail"])]
    for mos in tails:
        tail_x.append(mos.drop(1, rows["tail"]))
    block.track(rows["tail"], min(tail_x), max(tail_x))

    # LOADS
    # xrlp takes the left bank and xrln the right one. Each chain starts at vss on the bottom.
    res_x = EDGE + 1.5
    lp_first, lp_last = rhigh_chain(block, res_x, rows["res"], count, segment, pitch)
    ln_first, ln_last = rhigh_chain(block, res_x + count * pitch + 1.0, rows["res"], count, segment, pitch)
    for head in (lp_first, ln_first):
        block.box(METAL1, head[0] - 0.3, RAIL - 0.1, head[0] + 0.3, head[1])

    # OUTPUTS
    outp_x = [halves["2a"].drop(1, rows["outp"]), halves["2b"].drop(1, rows["outp"])]
    outn_x = [halves["1a"].drop(1, rows["outn"]), halves["1b"].drop(1, rows["outn"])]
    block.drop(lp_last[0], lp_last[1], rows["outp"])
    block.drop(ln_last[0], ln_last[1], rows["outn"])
    outp_x.append(lp_last[0])
    outn_x.append(ln_last[0])

    # Both pins hang below their tracks over the loads. The outn track runs on past the right
    # end of the outp track, so its pin stub crosses no other track.
    outn_x.append(max(outn_x) + 1.2)
    for port, xs, spot in (("outp", outp_x, min(outp_x) + 1.0), ("outn", outn_x, outn_x[-1])):
        block.pin(port, spot, "bottom")
        block.m2_up(spot, RAIL + 0.5, rows[port])
        block.track(rows[port], min(xs), max(xs))

    block.rails(nwell_bottom=rows["pmos"] - 0.31)
    return block.cell


# OTA

def ota(layout):
    # The Metal2 tracks of c1 lie between the long sinks and the NMOS row, and those of c2 between
    # the NMOS and PMOS rows. The c2 tracks are split in two halves. NMOS drops end in the lower
    # half and PMOS drops in the upper one, so a drop from above never meets one from below. A net
    # in both halves is joined by a Metal1 jumper right of the rows.
    c1 = dict(zip(("vss", "vtn", "tailm", "tcma", "tcmb", "outp", "outn"), (11.1 + 0.6 * n for n in range(7))))
    low = dict(zip(("tail", "foldn", "foldp", "vcm", "pcm", "outp", "outn", "vdd"), (20.9 + 0.6 * n for n in range(8))))
    high = dict(zip(("foldn", "foldp", "pcm", "vcm", "outp", "outn"), (25.7 + 0.6 * n for n in range(6))))
    nmos_y, pmos_y = 15.8, 29.6
    block = Block(layout, "ota", 48.0)
    top = block.height
    jumper = {"foldn": 37.4, "foldp": 38.3, "pcm": 39.2, "outp": 40.5, "outn": 42.0, "vcm": 44.5}
    spans = {}

    def reach(table, net, x):
        spans.setdefault((table, net), []).append(x)

    # LONG SINKS
    # All six vtn devices but the self-cascode have 20 um gates. They lie in two stacks, each row
    # shifted 0.8 um right of the one below, so every source drops to vss and every drain rises to
    # c1 beside the rows it passes. One Metal1 spine joins each stack's gate contacts.
    stacks = {"a": (EDGE + 1.0, [("xms1", 1, "outp"), ("xmta", 1, "tcma"), ("xmt", 2, "tailm")]),
              "b": (EDGE + 24.48, [("xms2", 1, "outn"), ("xmtb", 1, "tcmb")])}
    spine = {"a": EDGE + 7.4, "b": EDGE + 37.4}
    for key, (x0, rows) in stacks.items():
        y = 3.6
        for index, (name, w, drain) in enumerate(rows):
            mos = Mos(block, "nmos", x0 + 0.8 * index, y, w, 20, 1)
            mos.gate_bar("top", spots=[spine[key]])
            mos.drop(0, RAIL / 2, via=False)
            reach("c1", drain, mos.drop(1, c1[drain]))
            if key == "a" and index == len(rows) - 1:
                reach("c1", "vss", mos.drop(0, c1["vss"]))
            y = mos.y2 + 1.2
        block.m1_up(spine[key], 3.6, c1["vtn"])
        block.via(spine[key], c1["vtn"])
        reach("c1", "vtn", spine[key])
    pin_y = block.pin("vtn", spine["a"], "bottom")
    block.m1_up(spine["a"], pin_y, 3.6)
    block.via(spine["a"], pin_y)

    # NMOS ROW
    # The input pair sits side by side between shorted dummies. The pair's and the CMFB devices'
    # gates are contacted on top, the self-cascode's and the dummies' below.
    x = EDGE + 1.0
    row = {}
    for name, w, ng in (("dummy_left", 4, 1), ("xm1", 8, 2), ("xm2", 8, 2), ("dummy_right", 4, 1)):
        row[name] = Mos(block, "nmos", x, nmos_y, w, 1, ng)
        x = row[name].x2 + 0.9
    x += 0.6
    row["xmtc"] = Mos(block, "nmos", x, nmos_y, 16, 2, 4)
    x = row["xmtc"].x2 + 1.5
    for name in ("xmf1", "xmf2", "xmf4", "xmf3"):
        row[name] = Mos(block, "nmos", x, nmos_y, 4, 1, 1)
        x = row[name].x2 + (0.9 if name in ("xmf1", "xmf4") else 1.5)
    for name in ("dummy_left", "dummy_right"):
        tie_dummy(block, row[name], c1["vss"], side="bottom", via=True)
        reach("c1", "vss", row[name].stripes[0])

    for name, drain in (("xm1", "foldn"), ("xm2", "foldp")):
        mos = row[name]
        reach("low", "tail", mos.drop(0, low["tail"]))
        reach("low", "tail", mos.drop(2, low["tail"]))
        reach("low", drain, mos.drop(1, low[drain]))
    for name, port in (("xm1", "inp"), ("xm2", "inn")):
        mos = row[name]
        spot = mos.gates[0] if name == "xm1" else mos.gates[1]
        pin_y = block.pin(port, spot, "top")
        mos.gate(pin_y, "top", spot)

    mos = row["xmtc"]
    reach("c1", "vtn", mos.gate(c1["vtn"], "bottom"))
    for index in (0, 2, 4):
        reach("c1", "tailm", mos.drop(index, c1["tailm"]))
    for index in (1, 3):
        reach("low", "tail", mos.drop(index, low["tail"]))

    for name, gate, source, drain in (("xmf1", "outp", "tcma", "vdd"), ("xmf2", "vcm", "tcma", "pcm"),
                                      ("xmf4", "vcm", "tcmb", "pcm"), ("xmf3", "outn", "tcmb", "vdd")):
        mos = row[name]
        reach("c1", source, mos.drop(0, c1[source]))
        reach("low", drain, mos.drop(1, low[drain]))
        reach("low", gate, mos.gate(low[gate], "top"))

    # PMOS ROW
    # Loads and cascodes mirror about the diode xmd, and the row stops short of the jumpers.
    x = EDGE + 13.4
    prow = {}
    for name, w, l, ng in (("xml2", 2, 3, 2), ("xmc2", 8, 0.5, 2), ("xmd", 1, 3, 1),
                           ("xmc1", 8, 0.5, 2), ("xml1", 2, 3, 2)):
        prow[name] = Mos(block, "pmos", x, pmos_y, w, l, ng)
        x = prow[name].x2 + 0.9
    for name, fold in (("xml2", "foldn"), ("xml1", "foldp")):
        mos = prow[name]
        mos.drop(0, top - RAIL, via=False)
        mos.drop(2, top - RAIL, via=False)
        reach("high", fold, mos.drop(1, high[fold]))
        reach("high", "pcm", mos.gate(high["pcm"], "bottom"))
    for name, fold, out in (("xmc2", "foldn", "outn"), ("xmc1", "foldp", "outp")):
        mos = prow[name]
        reach("high", fold, mos.drop(0, high[fold]))
        reach("high", fold, mos.drop(2, high[fold]))
        reach("high", out, mos.drop(1, high[out]))
        reach("high", "vcm", mos.gate(high["vcm"], "bottom"))
    mos = prow["xmd"]
    mos.drop(0, top - RAIL, via=False)
    reach("high", "pcm", mos.drop(1, high["pcm"]))
    reach("high", "pcm", mos.gate(high["pcm"], "bottom"))

    # JUMPERS AND PINS
    # outp and outn rise from c1 past the NMOS row, and every pin but inp, inn and vtn sits on
    # its net's jumper.
    for net in ("outp", "outn"):
        block.m1_up(jumper[net], c1[net], low[net])
        block.via(jumper[net], c1[net])
        reach("c1", net, jumper[net])
    for net, x in jumper.items():
        reach("low", net, x)
        reach("high", net, x)
        block.via(x, low[net])
        block.via(x, high[net])
        if net in ("outp", "outn", "vcm"):
            pin_y = block.pin(net, x, "top")
            block.m1_up(x, low[net], pin_y)
            block.via(x, pin_y)
        else:
            block.m1_up(x, low[net], high[net])
    # xmf1 and xmf3 drain into vdd, through a jumper left of the PMOS row.
    vdd_x = EDGE + 0.5
    reach("low", "vdd", vdd_x)
    block.via(vdd_x, low["vdd"])
    block.m1_up(vdd_x, low["vdd"], top - RAIL)

    # TRACKS
    tables = {"c1": c1, "low": low, "high": high}
    for (table, net), xs in spans.items():
        block.track(tables[table][net], min(xs), max(xs))

    block.rails(nwell_bottom=pmos_y - 0.31)
    return block.cell

# PEAK DETECTOR

def peakdet(layout):
    # Channel c1 lies between the small NMOS row and the input pair, and c2 between the pair and
    # the PMOS row. c2 is split into halves as in the OTA. The bottom pins sit below the small row.
    c1 = dict(zip(("tailsw", "hold", "n3", "out", "tail", "vss"), (7.1 + 0.6 * n for n in range(6))))
    low = dict(zip(("in", "fb", "d1", "d2"), (22.0 + 0.6 * n for n in range(4))))
    high = dict(zip(("d1", "d2", "out", "n3", "hold"), (24.4 + 0.6 * n for n in range(5))))
    small_y, pair_y, pmos_y = 4.0, 11.4, 27.8
    block = Block(layout, "peakdet", 36.0)
    top = block.height
    spans = {}

    def reach(table, net, x):
        spans.setdefault((table, net), []).append(x)

    # SMALL NMOS ROW
    # Gates with a bottom pin are contacted below and run straight down to it.
    mos = Mos(block, "nmos", EDGE + 2.2, small_y, 1, 1, 1)  # xmrst
    spot = EDGE + 1.1
    mos.gate(block.pin("rst", spot, "bottom"), "bottom", spot)
    mos.drop(0, block.pin("vref", mos.stripes[0], "bottom"))
    reach("c1", "hold", mos.drop(1, c1["hold"]))

    mos = Mos(block, "nmos", EDGE + 5.2, small_y, 4, 2, 2)  # xmt
    mos.gate(block.pin("nbias", mos.gates[0], "bottom"), "bottom")
    for index in (0, 2):
        reach("c1", "tailsw", mos.drop(index, c1["tailsw"]))
    reach("c1", "tail", mos.drop(1, c1["tail"]))

    # xmts has 0.13 um gates, so its contact sits past the right end, clear of the source drops.
    mos = Mos(block, "nmos", EDGE + 11.4, small_y, 4, 0.13, 2)  # xmts
    spot = mos.x2 + 0.35
    mos.gate(block.pin("offb", spot, "bottom"), "bottom", spot)
    mos.drop(0, RAIL / 2, via=False)
    mos.drop(2, RAIL / 2, via=False)
    reach("c1", "tailsw", mos.drop(1, c1["tailsw"]))

    x = EDGE + 14.6
    for name, drain in (("xmn3", "n3"), ("xmn4", "out")):
        mos = Mos(block, "nmos", x, small_y, 4, 4, 2)
        mos.drop(0, RAIL / 2, via=False)
        mos.drop(2, RAIL / 2, via=False)
        reach("c1", drain, mos.drop(1, c1[drain]))
        reach("c1", "n3", mos.gate(c1["n3"], "top"))
        if name == "xmn3":
            reach("c1", "vss", mos.drop(0, c1["vss"]))
        x = mos.x2 + 0.94

    # INPUT PAIR
    # Each input device is split in two halves placed 1a 2a 2b 1b between shorted dummies.
    x = EDGE + 1.0
    pair = {}
    for name, w, ng in (("dummy_left", 10, 1), ("xm1a", 20, 2), ("xm2a", 20, 2), ("xm2b", 20, 2),
                        ("xm1b", 20, 2), ("dummy_right", 10, 1)):
        pair[name] = Mos(block, "nmos", x, pair_y, w, 1.25, ng)
        x = pair[name].x2 + 0.9
    for name in ("dummy_left", "dummy_right"):
        tie_dummy(block, pair[name], c1["vss"], side="bottom", via=True)
        reach("c1", "vss", pair[name].stripes[0])
    for name, gate, drain in (("xm1a", "in", "d1"), ("xm2a", "fb", "d2"), ("xm2b", "fb", "d2"), ("xm1b", "in", "d1")):
        mos = pair[name]
        reach("c1", "tail", mos.drop(0, c1["tail"]))
        reach("c1", "tail", mos.drop(2, c1["tail"]))
        reach("low", drain, mos.drop(1, low[drain]))
        reach("low", gate, mos.gate(low[gate], "top"))

    # PMOS ROW
    # xmp4 xmp1 xmp2 xmp3 keeps both mirror pairs symmetric about the middle.
    x = EDGE + 1.0
    prow = {}
    for name, w, l, ng in (("xmpark", 1, 0.13, 1), ("xmd", 0.5, 2, 1), ("xmc", 0.5, 2, 1), ("xmp4", 4, 1, 2),
                           ("xmp1", 2, 1, 1), ("xmp2", 2, 1, 1), ("xmp3", 4, 1, 2)):
        prow[name] = Mos(block, "pmos", x, pmos_y, w, l, ng)
        x = prow[name].x2 + (1.5 if name == "xmpark" else 0.9)
    for mos in prow.values():
        mos.drop(0, top - RAIL, via=False)
        if mos.ng == 2:
            mos.drop(2, top - RAIL, via=False)
    mos = prow["xmpark"]
    spot = mos.x2 + 0.3
    mos.gate(block.pin("parkb", spot, "top"), "top", spot)
    reach("high", "out", mos.drop(1, high["out"]))
    for name, gate, drain in (("xmd", "out", "out"), ("xmc", "out", "hold"), ("xmp4", "d1", "n3"),
                              ("xmp1", "d1", "d1"), ("xmp2", "d2", "d2"), ("xmp3", "d2", "out")):
        mos = prow[name]
        reach("high", drain, mos.drop(1, high[drain]))
        reach("high", gate, mos.gate(high[gate], "bottom"))

    # FEEDTHROUGHS, JUMPERS AND PINS
    # Right of the pair, hold, n3 and out rise from c1 to c2, d1 and d2 join their two c2
    # tracks, and in and fb rise to their pins.
    for net, x in (("hold", 25.0), ("n3", 25.9), ("out", 26.8)):
        reach("c1", net, x)
        reach("high", net, x)
        block.via(x, c1[net])
        block.via(x, high[net])
        block.m1_up(x, c1[net], high[net])
    for net, x in (("d1", 27.7), ("d2", 28.6)):
        reach("low", net, x)
        reach("high", net, x)
        block.via(x, low[net])
        block.via(x, high[net])
        block.m1_up(x, low[net], high[net])
    for net, x in (("in", 29.5), ("fb", 31.0)):
        reach("low", net, x)
        block.via(x, low[net])
        pin_y = block.pin(net, x, "top")
        block.m1_up(x, low[net], pin_y)
        block.via(x, pin_y)
    pin_y = block.pin("hold", 25.0, "top")
    block.m1_up(25.0, high["hold"], pin_y)
    block.via(25.0, pin_y)

    # TRACKS
    tables = {"c1": c1, "low": low, "high": high}
    for (table, net), xs in spans.items():
        block.track(tables[table][net], min(xs), max(xs))

    # HOLD CAPACITOR
    # The MIM lies over the transistors, between the rails. Its top plate leaves on TopMetal1
    # for a stack down onto the hold pin, and its bottom plate reaches the vss rail through a
    # Metal5 tab. These two stacks are the only Metal3 and Metal4 in the cell.
    side = 25.7
    cap_x, cap_y = block.width - EDGE - 0.6 - side, 3.18
    block.pcell("cmim", cap_x, cap_y, w=f"{side:g}u", l=f"{side:g}u")
    hold_x, hold_y = 25.0, top - RAIL - 0.5
    block.stack(hold_x, hold_y)
    block.box(METAL5, hold_x - 0.82, hold_y - 0.82, hold_x + 0.82, hold_y + 0.82)
    block.box(TOPVIA1, hold_x - 0.21, hold_y - 0.21, hold_x + 0.21, hold_y + 0.21)
    block.box(TOPMETAL1, hold_x - 0.82, cap_y + 1.0, hold_x + 0.82, hold_y + 0.82)
    vss_x = block.width - EDGE - 1.5
    block.stack(vss_x, RAIL / 2, cuts=(VIA1, VIA2, VIA3, VIA4), metals=(METAL1, METAL2, METAL3, METAL4, METAL5))
    block.box(METAL5, vss_x - 0.4, RAIL / 2 - 0.4, vss_x + 0.4, cap_y)

    block.rails(nwell_bottom=pmos_y - 0.31)
    return block.cell

# STRONGARM

def strongarm(layout):
    # The input pair lies along the bottom with the clocked tail, the latch and buffer NMOS above
    # it, and all PMOS on top. c0 holds the two input nets under the pair, c1 and c2 are split
    # into halves as in the OTA. Short gates are contacted past one end of the device, on the
    # side whose stripe runs the other way.
    c0 = {"inp": 3.5, "inn": 4.1}
    c1 = dict(zip(("tail", "sp", "sn"), (10.7 + 0.6 * n for n in range(3))))
    c1_high = dict(zip(("sp", "sn", "vss"), (12.5 + 0.6 * n for n in range(3))))
    low = dict(zip(("lp", "ln", "lpb", "lnb", "outp", "outn"), (17.4 + 0.6 * n for n in range(6))))
    high = dict(zip(("lp", "ln", "clk", "sp", "sn", "lpb", "lnb", "outp", "outn", "mp", "mn"),
                    (21.0 + 0.6 * n for n in range(11))))
    pair_y, nmos_y, pmos_y = 5.0, 14.3, 28.0
    block = Block(layout, "strongarm", 45.12)
    top = block.height
    tables = {"c0": c0, "c1": c1, "c1_high": c1_high, "low": low, "high": high}
    spans = {}

    def reach(table, net, x, via=False):
        spans.setdefault((table, net), []).append(x)
        if via:
            block.via(x, tables[table][net])

    # INPUT PAIR AND TAIL
    # Each input device is split in two halves placed 1a 2a 2b 1b between shorted dummies.
    x = EDGE + 1.6
    pair = {}
    for name, w in (("dummy_left", 5), ("xm1a", 5), ("xm2a", 5), ("xm2b", 5), ("xm1b", 5), ("dummy_right", 5)):
        pair[name] = Mos(block, "nmos", x, pair_y, w, 5, 1)
        x = pair[name].x2 + 0.9
    for name in ("dummy_left", "dummy_right"):
        tie_dummy(block, pair[name], RAIL / 2, side="bottom")
    for name, gate, drain in (("xm1a", "inp", "sp"), ("xm2a", "inn", "sn"), ("xm2b", "inn", "sn"), ("xm1b", "inp", "sp")):
        mos = pair[name]
        reach("c0", gate, mos.gate(c0[gate], "bottom"))
        reach("c1", "tail", mos.drop(0, c1["tail"]))
        reach("c1", drain, mos.drop(1, c1[drain]))
    # inn leaves left of the inp track, so neither pin stub crosses the other net.
    for port, spot in (("inp", pair["xm1a"].gates[0] + 2.4), ("inn", pair["dummy_left"].x2 + 1.1)):
        pin_y = block.pin(port, spot, "bottom")
        block.m2_up(spot, pin_y, c0[port])
        reach("c0", port, spot)

    mos = Mos(block, "nmos", x + 0.3, pair_y, 4, 0.13, 2)  # XM0
    clk_x = mos.x2 + 0.35
    mos.gate(block.pin("clk", clk_x, "bottom"), "bottom", clk_x)
    block.m1_up(clk_x, mos.y1 - 0.37, high["clk"])
    reach("high", "clk", clk_x, via=True)
    mos.drop(0, RAIL / 2, via=False)
    mos.drop(2, RAIL / 2, via=False)
    reach("c1", "tail", mos.drop(1, c1["tail"]))

    # LATCH AND BUFFER NMOS
    # Sources drop into c1's upper half, drains and gates rise into c2's lower half.
    x = EDGE + 1.4
    for name, gate, drain, source in (("XM3", "ln", "lp", "sp"), ("XM4", "lp", "ln", "sn")):
        mos = Mos(block, "nmos", x, nmos_y, 2, 0.5, 1)
        reach("c1_high", source, mos.drop(0, c1_high[source]))
        reach("low", drain, mos.drop(1, low[drain]))
        reach("low", gate, mos.gate(low[gate], "top"))
        x = mos.x2 + 0.9
    for name, gate, drain, w in (("XM12", "lp", "lpb", 2), ("XM14", "ln", "lnb", 2), ("XM17", "lnb", "outp", 0.5),
                                 ("XM18", "outn", "outp", 0.5), ("XM21", "lpb", "outn", 0.5), ("XM22", "outp", "outn", 0.5)):
        mos = Mos(block, "nmos", x, nmos_y, w, 0.13, 1)
        reach("low", drain, mos.drop(0, low[drain]))
        reach("c1_high", "vss", mos.drop(1, c1_high["vss"]))
        reach("low", gate, mos.gate(low[gate], "top", mos.x2 + 0.35))
        x = mos.x2 + 1.4
    # The vss track reaches the rail left of the pair.
    vss_x = EDGE + 0.5
    reach("c1_high", "vss", vss_x, via=True)
    block.m1_up(vss_x, RAIL / 2, c1_high["vss"])

    # PMOS ROW
    # Mirrored about the middle: XM9 XM7 XM5 XM11 XM15 XM16 | XM20 XM19 XM13 XM6 XM8 XM10.
    # Sources rise to vdd, drains and gates drop into c2's upper half.
    x = EDGE + 1.0
    for name, gate, drain, source, w, l, side in (
            ("XM9", "clk", "sp", "vdd", 1, 0.13, "left"), ("XM7", "clk", "lp", "vdd", 1, 0.13, "left"),
            ("XM5", "ln", "lp", "vdd", 2.5, 0.5, None), ("XM11", "lp", "lpb", "vdd", 0.3, 3, None),
            ("XM15", "lnb", "mp", "vdd", 2, 0.13, "left"), ("XM16", "outn", "outp", "mp", 2, 0.13, "right"),
            ("XM20", "outp", "outn", "mn", 2, 0.13, "left"), ("XM19", "lpb", "mn", "vdd", 2, 0.13, "right"),
            ("XM13", "ln", "lnb", "vdd", 0.3, 3, None), ("XM6", "lp", "ln", "vdd", 2.5, 0.5, None),
            ("XM8", "clk", "ln", "vdd", 1, 0.13, "right"), ("XM10", "clk", "sn", "vdd", 1, 0.13, "right")):
        mirrored = name in ("XM20", "XM19", "XM13", "XM6", "XM8", "XM10")
        if side == "left":
            x += 0.5
        mos = Mos(block, "pmos", x, pmos_y, w, l, 1)
        source_index, drain_index = (1, 0) if mirrored else (0, 1)
        if source == "vdd":
            mos.drop(source_index, top - RAIL, via=False)
        else:
            reach("high", source, mos.drop(source_index, high[source]))
        reach("high", drain, mos.drop(drain_index, high[drain]))
        spot = {"left": mos.x1 - 0.35, "right": mos.x2 + 0.35, None: mos.gates[0]}[side]
        reach("high", gate, mos.gate(high[gate], "bottom", spot))
        x = mos.x2 + (1.4 if side == "right" else 0.9)
    if x > 34.4:
        raise ValueError("strongarm PMOS row runs into the jumpers")

    # FEEDTHROUGHS, JUMPERS AND PINS
    for net, x in (("sp", 35.0), ("sn", 35.9)):
        for table in ("c1", "c1_high", "high"):
            reach(table, net, x, via=True)
        block.m1_up(x, c1[net], high[net])
    for net, x in (("lp", 36.8), ("ln", 37.7), ("lpb", 38.6), ("lnb", 39.5), ("outp", 40.4), ("outn", 41.8)):
        reach("low", net, x, via=True)
        reach("high", net, x, via=True)
        if net in ("outp", "outn"):
            pin_y = block.pin(net, x, "top")
            block.m1_up(x, low[net], pin_y)
            block.via(x, pin_y)
        else:
            block.m1_up(x, low[net], high[net])

    # TRACKS
    for (table, net), xs in spans.items():
        block.track(tables[table][net], min(xs), max(xs))

    block.rails(nwell_bottom=pmos_y - 0.31)
    return block.cell


CELLS = {"holdamp": holdamp, "ota": ota, "peakdet": peakdet, "strongarm": strongarm}


def write_all(folder="build/layout"):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CELLS.items():
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        cell = draw(layout)
        keep = set([cell.cell_index()]) | set(cell.called_cells())
        for other in [each.cell_index() for each in layout.each_cell()]:
            if other not in keep:
                layout.delete_cell(other)
        layout.write(os.path.join(folder, f"{name}.gds"))


if __name__ == "__main__":
    write_all()
