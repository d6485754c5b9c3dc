"""cml_div4 of circuits/cml_div4.spice in sky130A layers: $PYTHON_EXE layout/cml_div4.py OUT.gds"""

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44),
}
LABELS = {"met1": ((68, 5), (68, 16)), "met2": ((69, 5), (69, 16)), "met3": ((70, 5), (70, 16)),
          "met4": ((71, 5), (71, 16))}

SD = 0.29            # source and drain length, as the schematic's junction areas assume
GATE_BAR = 0.17      # diffusion to poly bar, so the bar's contacts clear p-diffusion by 0.235 (licon.9)
TRACK = 0.4          # met3 track width, wide enough for a via2 landing
PAD = 0.37           # met2 landing under via2


def nm(value):
    return int(round(value * 200)) * 5


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.axis = None

    def box(self, layer, x0, y0, x1, y1):
        if self.axis is not None:
            y0, y1 = 2 * self.axis - y0, 2 * self.axis - y1
        self.put(layer, x0, y0, x1, y1)

    def put(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.index[layer]).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def around(self, layer, centre, half):
        """A square cut or pad, its centre on the grid."""
        cx, cy = nm(centre[0]) / 1000, nm(centre[1]) / 1000
        if self.axis is not None:
            cy = 2 * self.axis - cy
        self.put(layer, cx - half, cy - half, cx + half, cy + half)

    def label(self, metal, text, x0, y0, x1, y1):
        label, pin = LABELS[metal]
        self.cell.shapes(self.layout.layer(*pin)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
        self.cell.shapes(self.layout.layer(*label)).insert(db.Text(text, db.Trans(nm((x0 + x1) / 2), nm((y0 + y1) / 2))))

    # contacts and vias

    def mcon_column(self, x, y0, y1):
        """mcon from y0 to y1; returns the ends of the met1 that covers them."""
        count = max(1, int((y1 - y0 - 0.17) / 0.36 + 1e-6) + 1)
        first = nm((y0 + y1) / 2 - (count - 1) * 0.18 if y1 - y0 >= 0.17 else y0 + 0.085) / 1000
        for n in range(count):
            self.around("mcon", (x, first + n * 0.36), 0.085)
        return first - 0.085 - 0.06, first + (count - 1) * 0.36 + 0.085 + 0.06

    def via1(self, x, y):
        self.around("via1", (x, y), 0.075)
        self.around("met1", (x, y), 0.16)
        self.around("met2", (x, y), 0.16)

    def via2(self, x, y):
        self.around("via2", (x, y), 0.1)
        self.around("met2", (x, y), PAD / 2)
        self.around("met3", (x, y), 0.2)

    def via3(self, x, y):
        self.around("via3", (x, y), 0.1)
        self.around("met3", (x, y), 0.25)
        self.around("met4", (x, y), 0.25)

    def stack(self, x, y, top="met3"):
        """met1 up to met2, met3 or met4 at one place."""
        self.via1(x, y)
        if top in ("met3", "met4"):
            self.via2(x, y)
        if top == "met4":
            self.via3(x, y)

    def jog(self, x, y0, y1, width=0.2):
        self.box("met2", x - width / 2, y0, x + width / 2, y1)

    # devices

    def mos(self, x, y, nf, w, l, flip=False, source_to=None, drain_to=None, **options):
        """One transistor of nf fingers, each w wide, diffusion from (x, y).

        Source and drain columns are met1; sources run down to source_to and drains up to drain_to.
        A poly bar above the diffusion joins the gates, with a contact over each source region named in gates.
        flip mirrors the device about its own middle, bar below and sources up.
        Returns the region centres by kind and the gate pad centres.
        """
        if not flip:
            return self._mos(x, y, nf, w, l, source_to=source_to, drain_to=drain_to, **options)
        axis = y + w / 2
        mirror = lambda value: None if value is None else 2 * axis - value
        self.axis = axis
        try:
            found = self._mos(x, y, nf, w, l, source_to=mirror(source_to), drain_to=mirror(drain_to), **options)
        finally:
            self.axis = None
        found["pads"] = [(px, mirror(py)) for px, py in found["pads"]]
        return found

    def _mos(self, x, y, nf, w, l, pmos=False, lvt=False, first="S", gates=(), source_to=None, drain_to=None):
        width = nf * l + (nf + 1) * SD
        top = y + w
        self.box("diff", x, y, x + width, top)
        self.box("psdm" if pmos else "nsdm", x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)
        if lvt:
            self.box("lvtn", x - 0.18, y - 0.18, x + width + 0.18, top + 0.18)
        for n in range(nf):
            left = x + SD + n * (l + SD)
            self.box("poly", left, y - 0.13, left + l, top + GATE_BAR + 0.33)
        self.box("poly", x, top + GATE_BAR, x + width, top + GATE_BAR + 0.33)

        regions = {"S": [], "D": []}
        count = max(1, int((w - 0.24 - 0.17) / 0.34 + 1e-6) + 1)
        first_licon = nm(y + w / 2 - (count - 1) * 0.17) / 1000
        for n in range(nf + 1):
            centre = x + SD / 2 + n * (l + SD)
            kind = "SD"[(n + (first == "D")) % 2]
            regions[kind].append(centre)
            for k in range(count):
                self.around("licon", (centre, first_licon + k * 0.34), 0.085)
            li_low, li_high = first_licon - 0.165, first_licon + (count - 1) * 0.34 + 0.165
            self.box("li", centre - 0.085, li_low, centre + 0.085, li_high)
            low, high = self.mcon_column(centre, li_low, min(li_high, top - 0.2))
            if kind == "S" and source_to is not None:
                self.box("met1", centre - 0.13, source_to, centre + 0.13, high)
            elif kind == "D" and drain_to is not None:
                self.box("met1", centre - 0.13, low, centre + 0.13, drain_to)
            else:
                self.box("met1", centre - 0.13, low, centre + 0.13, high)

        pads = []
        bar = nm(top + GATE_BAR + 0.165) / 1000
        for n in gates:
            centre = regions["S"][n]
            self.around("licon", (centre, bar), 0.085)
            self.around("npc", (centre, bar), 0.185)
            self.box("li", centre - 0.165, bar - 0.105, centre + 0.165, bar + 0.105)
            self.around("mcon", (centre, bar), 0.085)
            self.around("met1", (centre, bar), 0.16)
            pads.append((centre, bar))
        return {"S": regions["S"], "D": regions["D"], "pads": pads}

    def tap(self, x0, y0, x1, y1, ntype=False, metal=True):
        """A substrate or well tap, li over it and met1 along it where metal is set."""
        self.box("tap", x0, y0, x1, y1)
        self.box("nsdm" if ntype else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.box("li", x0, y0, x1, y1)
        along_x = (x1 - x0) >= (y1 - y0)
        length = (x1 - x0) if along_x else (y1 - y0)
        count = max(1, int((length - 0.24 - 0.17) / 0.34 + 1e-6) + 1)
        for k in range(count):
            offset = length / 2 - (count - 1) * 0.17 + k * 0.34
            cx, cy = (x0 + offset, (y0 + y1) / 2) if along_x else ((x0 + x1) / 2, y0 + offset)
            self.around("licon", (cx, cy), 0.085)
        if metal:
            count = max(1, int((length - 0.3 - 0.17) / 0.36 + 1e-6) + 1)
            for k in range(count):
                offset = length / 2 - (count - 1) * 0.18 + k * 0.36
                cx, cy = (x0 + offset, (y0 + y1) / 2) if along_x else ((x0 + x1) / 2, y0 + offset)
                self.around("mcon", (cx, cy), 0.085)
            self.box("met1", x0, y0, x1, y1)

    def resistor(self, x, y, w, l):
        """A straight res_high_po centred on x, its body from y to y + l; the met1 end pads are returned (bottom, top)."""
        half = w / 2
        end = 2.08
        self.box("poly", x - half, y - end, x + half, y + l + end)
        self.box("polyres", x - half, y, x + half, y + l)
        self.box("psdm", x - half - 0.11, y - end - 0.11, x + half + 0.11, y + l + end + 0.11)
        self.box("npc", x - half - 0.095, y - end - 0.095, x + half + 0.095, y + l + end + 0.095)
        rpm = max(half + 0.2, 0.635)
        self.box("rpm", x - rpm, y - end - 0.2, x + rpm, y + l + end + 0.2)
        slots = [0.0] if w < 0.7 else [-(half - 0.255 - 0.095), half - 0.255 - 0.095]
        columns = max(1, int((w - 0.16 - 0.17) / 0.36 + 1e-6) + 1)
        pads = []
        for low, high in ((y - 2.0, y), (y + l, y + l + 2.0)):
            for slot in slots:
                self.box("licon", x + slot - 0.095, low, x + slot + 0.095, high)
            self.box("li", x - half, low - 0.08, x + half, high + 0.08)
            for k in range(columns):
                self.mcon_column(x - (columns - 1) * 0.18 + k * 0.36, low + 0.01, high - 0.01)
            self.box("met1", x - half + 0.05, low - 0.055, x + half - 0.05, high + 0.05)
            pads.append((x - half + 0.05, low - 0.055, x + half - 0.05, high + 0.05))
        return pads

    def mim(self, x, y, side):
        """A square cap_mim_m3_1 with its lower left capm corner at (x, y); met4 covers the top plate."""
        self.box("capm", x, y, x + side, y + side)
        self.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
        count = int((side - 0.6 - 0.2) / 0.4 + 1e-6) + 1
        start = x + side / 2 - (count - 1) * 0.2
        for i in range(count):
            for j in range(count):
                self.around("via3", (start + i * 0.4, y + side / 2 - (count - 1) * 0.2 + j * 0.4), 0.1)
        self.box("met4", x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)


# stage sizes from circuits/cml_div4.spice: clock, sense and hold pair widths, tail width and fingers, load length, skew
STAGES = {
    1: dict(wc=4, wd=6, wx=12, wt=30, nft=6, rl=6, skew=0.06),
    2: dict(wc=3, wd=4, wx=8, wt=20, nft=4, rl=8.5, skew=0.09),
}

HALF = 4.0           # latch half width, ring included
TAIL_Y = 0.9         # tail diffusion bottom
VBN_Y = 1.9
CK_Y = (-0.1, 1.2)   # clock tracks, from the clock pair's diffusion bottom
PITCH = 1.2          # channel tracks; a wide gap keeps the differential coupling of the outputs low
VREP_Y = 29.3
VDD_Y = (33.8, 34.8)
RAIL = 0.41          # substrate tap strip along the bottom, met1 vss over it


def levels(size):
    """Diffusion bottoms of one latch, its ring and its channel; a strap lies 0.7 above its level's diffusion."""
    y1, w1 = TAIL_Y, size["wt"] / size["nft"]
    y2, w2 = y1 + w1 + 1.3, size["wc"] / 2
    y3, wmx = y2 + w2 + 1.3, size["wx"] / 2
    ring = y3 + wmx + 1.5
    tracks = [ring + RAIL + 0.7 + PITCH * k for k in range(4)]
    return dict(y1=y1, w1=w1, y2=y2, w2=w2, y3=y3, wmd=size["wd"] / 2, wmx=wmx, ring=ring,
                tracks=tracks, body=tracks[3] + 2.5)


def strap(c, x0, x1, y):
    c.box("met1", x0, y + 0.7, x1, y + 1.0)


class Wires:
    """Horizontal met3 tracks by net, each drawn from its first to its last connection."""

    def __init__(self, heights):
        self.heights = heights
        self.ends = {}

    def add(self, net, x):
        self.ends.setdefault(net, []).append(x)
        return self.heights[net]

    def draw(self, c):
        for net, xs in self.ends.items():
            y = self.heights[net]
            c.box("met3", min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)


def latch(c, wires, xc, size, nets, master):
    """One CML latch centred on xc, mirror symmetric: the qn half on the left, the qp half on the right.

    nets: the net of each port vbn, ckp, ckn, dp, dn, qp, qn; wires gives each net's track.
    """
    at = levels(size)
    y1, w1, y2, w2, y3 = at["y1"], at["w1"], at["y2"], at["w2"], at["y3"]
    wmd, wmx = at["wmd"], at["wmx"]
    x = lambda offset: xc + offset
    pair = 2 * 0.15 + 3 * SD

    def connect(px, py, port):
        y = wires.add(nets[port], px)
        c.jog(px, py, y)
        c.via1(px, py)
        c.via2(px, y)

    # substrate ring, met1 only along the bottom
    c.tap(x(-HALF), at["ring"], x(HALF), at["ring"] + RAIL, metal=False)
    for side in (-HALF, HALF - RAIL):
        c.tap(x(side), RAIL, x(side + RAIL), at["ring"], metal=False)

    # implants over the whole transistor area
    c.box("nsdm", x(-3.365), y1 - 0.125, x(3.365), y3 + wmx + 0.125)
    c.box("lvtn", x(-3.42), y2 - 0.18, x(3.42), y3 + wmx + 0.18)

    # tail
    nft, tail_l = size["nft"], 0.5
    tail_width = nft * tail_l + (nft + 1) * SD
    tail = c.mos(x(-tail_width / 2), y1, nft, w1, tail_l, gates=range(nft // 2 + 1), source_to=0, drain_to=y1 + w1 + 1.0)
    for px, py in (tail["pads"][0], tail["pads"][-1]):
        connect(px, py, "vbn")
    strap(c, x(-3.24), x(3.24), y1 + w1)

    # clock pair: ckp in the middle, ckn split in two halves on the outside
    strap_top = y2 + w2 + 1.0
    clock = c.mos(x(-pair / 2), y2, 2, w2, 0.15, lvt=True, gates=(0, 1), source_to=y2 - 0.5, drain_to=strap_top)
    left = c.mos(x(-3.24), y2, 1, w2, 0.15, lvt=True, first="S", gates=(0,), source_to=y2 - 0.5, drain_to=strap_top)
    right = c.mos(x(3.24 - 0.73), y2, 1, w2, 0.15, lvt=True, first="D", gates=(0,), source_to=y2 - 0.5, drain_to=strap_top)
    for pads, port in ((clock["pads"], "ckp"), (left["pads"] + right["pads"], "ckn")):
        for px, py in pads:
            connect(px, py, port)
    strap(c, x(-3.24), x(-3.24 + pair), y2 + w2)
    strap(c, x(3.24 - pair), x(3.24), y2 + w2)
    strap(c, x(-1.47), x(1.47), y2 + w2)

    # hold node bridge over the track strap
    hold_y = y2 + w2 + 0.85
    c.box("met2", x(-2.655), hold_y - 0.15, x(2.655), hold_y + 0.15)
    c.via1(x(-2.655), hold_y)
    c.via1(x(2.655), hold_y)

    # sense and hold pairs; gate contacts of the sense pair inside, of the hold pair outside
    q_strap = y3 + wmx + 1.0
    sense_n = c.mos(x(-0.3 - pair), y3, 2, wmd, 0.15, lvt=True, gates=(1,), source_to=y3 - 0.5, drain_to=q_strap)
    sense_p = c.mos(x(0.3), y3, 2, wmd, 0.15, lvt=True, gates=(0,), source_to=y3 - 0.5, drain_to=q_strap)
    hold_n = c.mos(x(-3.24), y3, 2, wmx, 0.15, lvt=True, gates=(0,), source_to=y3 - 0.5, drain_to=q_strap)
    hold_p = c.mos(x(3.24 - pair), y3, 2, wmx, 0.15, lvt=True, gates=(1,), source_to=y3 - 0.5, drain_to=q_strap)
    strap(c, x(-3.24), x(-0.3), y3 + wmx)
    strap(c, x(0.3), x(3.24), y3 + wmx)
    for device, port in ((sense_n, "dp"), (sense_p, "dn"), (hold_n, "qp"), (hold_p, "qn")):
        px, py = device["pads"][0]
        connect(px, py, port)

    # loads, qn on the left; the master's qn load is the longer one
    body = at["body"]
    for side, port in ((-1.5, "qn"), (1.5, "qp")):
        length = size["rl"] + (size["skew"] if master and side < 0 else 0)
        bottom, top = c.resistor(x(side), body, 1.41, length)
        c.box("met1", x(side) - 0.25, y3 + wmx + 0.7, x(side) + 0.25, bottom[1] + 0.1)
        c.box("met1", top[0], top[1], top[2], VDD_Y[0] + 0.1)
        c.stack(x(side), wires.add(nets[port], x(side)))


def column(c, wires, x0, side, bottoms, tops=(None, None), labels=(None, None)):
    """Clock coupling of one stage: two MIM caps side by side, each with its bias resistor to vrep.

    bottoms: the clock nets on the bottom plates; tops: the nets that feed the top plates from their tracks.
    """
    gap = 1.5
    caps = (x0 + 0.5, x0 + 0.5 + side + gap)
    # plates are fed from the facing sides, so that the tracks of a pair end close together
    feeds = (caps[0] + side - 0.5, caps[1] + 0.5)
    for cap_x, feed, bottom, top, text in zip(caps, feeds, bottoms, tops, labels):
        c.mim(cap_x, 10.5, side)
        # the bottom plate is let out below the cap, since via2 must keep 0.1 from capm
        down = feed
        c.box("met3", down - 0.3, 9.7, down + 0.3, 10.5)
        c.via2(down, 9.95)
        y = wires.add(bottom, down)
        c.jog(down, y, 9.95)
        c.via2(down, y)
        if top is not None:
            y = wires.add(top, feed)
            c.via3(feed, y)
            c.box("met4", feed - 0.2, 10.5 + side / 2, feed + 0.2, y)
        if text:
            c.label("met4", text, cap_x + 0.5, 10.5 + 0.5, cap_x + side - 0.5, 10.5 + side - 0.5)
    resistors = (caps[1] + side + 1.5, caps[1] + side + 3.7)
    for rx, bottom in zip(resistors, bottoms):
        c.resistor(rx, 9.0, 0.35, 19)
        c.stack(rx, wires.add(bottom, rx))
        c.stack(rx, wires.add("vrep", rx))
    return resistors


def bias(c, wires):
    """Mirror, tail reference, clock common mode and its filter cap, at the left edge."""
    # clock common mode: vrep diode over its source resistor to vss
    c.resistor(0.95, 3.2, 0.35, 16)
    c.box("met1", 0.825, 0.2, 1.075, 1.3)
    replica = c.mos(2.0, 22.0, 1, 0.42, 0.15, lvt=True, gates=(0,), source_to=21.0, drain_to=23.42)
    c.box("met1", 0.825, 20.7, 2.275, 21.0)
    c.box("met1", 2.0, 23.12, 3.2, 23.42)
    px, py = replica["pads"][0]
    c.box("met1", px - 0.16, py, px + 0.16, 23.42)
    c.via1(3.05, 23.27)
    c.jog(3.05, 23.27, VREP_Y)
    c.via2(3.05, wires.add("vrep", 3.05))

    # substrate tap beside it, tied to vss through the filter cap's top plate
    c.tap(3.7, 21.6, 4.11, 22.9)
    c.box("met1", 3.7, 22.3, 4.75, 22.7)
    c.box("met4", 4.3, 17.0, 4.75, 22.75)
    c.stack(4.5, 22.5, top="met4")

    # tail reference diode
    diode = c.mos(2.0, TAIL_Y, 1, 2, 0.5, gates=(0,), source_to=0.2, drain_to=3.9)
    c.box("met1", 1.3, 3.6, 3.08, 3.9)
    px, py = diode["pads"][0]
    c.box("met1", px - 0.16, py, px + 0.16, 3.9)
    c.stack(diode["D"][0], wires.add("vbn", diode["D"][0]))

    # vrep filter cap, top plate to vss
    c.mim(4.0, 8.0, 10)
    c.box("met3", 8.5, 18.0, 9.5, VREP_Y + 0.2)
    c.box("met4", 8.8, 5.3, 9.2, 9.0)
    c.stack(9.0, 5.5, top="met4")
    c.box("met1", 8.84, 0.2, 9.16, 5.5)

    # pmos mirror under the vdd rail, gates joined by one poly bar
    c.box("nwell", 0.5, 27.1, 11.3, 32.6)
    c.tap(0.8, 31.9, 11.0, 32.31, ntype=True)
    c.box("met1", 0.8, 31.9, 11.0, VDD_Y[0] + 0.1)
    width = 2 * 1 + 3 * SD
    c.box("psdm", 0.875, 27.275, 10.935, 31.525)
    c.box("lvtn", 0.82, 27.22, 10.99, 31.58)
    found = {}
    for name, x0 in (("vbn", 1.0), ("ib", 4.47), ("vrep", 7.94)):
        found[name] = c.mos(x0, 27.4, 2, 4, 1, flip=True, pmos=True, lvt=True, gates=(0, 1), source_to=32.1, drain_to=26.1)
        c.box("met1", x0, 26.1, x0 + width, 26.4)
    c.box("poly", 1.0, 26.9, 7.94 + width, 27.23)
    px, py = found["ib"]["pads"][0]
    c.box("met1", px - 0.16, 26.1, px + 0.16, py)
    c.label("met1", "ib", 4.47 + 1.2, 26.1, 4.47 + 1.7, 26.4)

    # vbn down to the tail reference, vrep up to its track
    c.via1(1.5, 26.25)
    c.jog(1.5, 3.75, 26.25)
    c.via1(1.5, 3.75)
    c.via1(8.2, 26.25)
    c.jog(8.2, 26.25, VREP_Y)
    c.via2(8.2, VREP_Y)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cml_div4")
    c = Canvas(layout, cell)
    heights = {"vbn": VBN_Y, "vrep": VREP_Y}
    for stage, (first, second) in ((1, ("m1q", "s1q")), (2, ("m2q", "out"))):
        at = levels(STAGES[stage])
        heights[f"ck{stage}p"], heights[f"ck{stage}n"] = at["y2"] + CK_Y[0], at["y2"] + CK_Y[1]
        # mirror symmetric order, so that each output couples to the other latch like its complement;
        # the slave's outputs, which run on to the next stage, go outside
        for net, y in zip((second + "p", first + "n", first + "p", second + "n"), at["tracks"]):
            heights[net] = y
    wires = Wires(heights)

    bias(c, wires)

    # stage 1: input coupling, master and slave
    resistors = column(c, wires, 15.2, 4.3, ("ck1p", "ck1n"), labels=("inp", "inn"))
    left = resistors[1] + 1.2
    master = dict(vbn="vbn", ckp="ck1p", ckn="ck1n", dp="s1qn", dn="s1qp", qp="m1qp", qn="m1qn")
    slave = dict(vbn="vbn", ckp="ck1n", ckn="ck1p", dp="m1qp", dn="m1qn", qp="s1qp", qn="s1qn")
    latch(c, wires, left + HALF, STAGES[1], master, master=True)
    latch(c, wires, left + 3 * HALF, STAGES[1], slave, master=False)
    end = left + 4 * HALF

    # stage 2: clock coupling from the slave outputs, master and slave
    resistors = column(c, wires, end + 0.3, 5.0, ("ck2p", "ck2n"), tops=("s1qp", "s1qn"))
    left = resistors[1] + 1.2
    master = dict(vbn="vbn", ckp="ck2p", ckn="ck2n", dp="outn", dn="outp", qp="m2qp", qn="m2qn")
    slave = dict(vbn="vbn", ckp="ck2n", ckn="ck2p", dp="m2qp", dn="m2qn", qp="outp", qn="outn")
    latch(c, wires, left + HALF, STAGES[2], master, master=True)
    latch(c, wires, left + 3 * HALF, STAGES[2], slave, master=False)
    end = left + 4 * HALF
    right = end + 0.5
    for net in ("outp", "outn"):
        y = wires.add(net, right - 0.2)
        c.label("met3", net, right - 0.4, y - 0.2, right, y + 0.2)
    wires.draw(c)

    # supply rails
    c.tap(0.3, 0, right, RAIL)
    c.box("met1", 0.3, VDD_Y[0], right, VDD_Y[1])
    c.label("met1", "vss", 0.3, 0, 1.3, RAIL)
    c.label("met1", "vdd", 0.3, VDD_Y[0], 1.3, VDD_Y[1])

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
