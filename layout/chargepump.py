"""chargepump of circuits/chargepump.spice in sky130A layers: $PYTHON_EXE layout/chargepump.py OUT.gds"""

import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from cml_div4 import SD, Canvas, Wires  # noqa: E402
from vco import contacts, gate_contact  # noqa: E402

SCHEMATIC = os.path.join(HERE, "..", "circuits", "chargepump.spice")
RAIL = {False: "vss", True: "vdd"}
PITCH = 0.8          # channel tracks, so that a via3 pad clears the next track
GAP = 1.0            # between the devices of a row
RISER = 0.55         # a source riser beside its device
CASCODES = ("XMPC", "XMNC")   # on pu and pd: short metal, few gate contacts
BUS = 0.4            # met4 bus width


def read_devices(path, cell="chargepump"):
    """Nets, model, finger width, length and finger count of every device of the cell, from the schematic as it is now."""
    devices, inside = {}, False
    for line in open(path):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1].lower() == cell
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            at = next(n for n, word in enumerate(words) if word.startswith("sky130_"))
            sizes = {name.lower(): float(value) for name, value in (word.split("=", 1) for word in words[at + 1:])}
            nf = int(sizes.get("nf", 1))
            devices[words[0].upper()] = dict(nets=[net.lower() for net in words[1:at]], model=words[at],
                                             pmos="pfet" in words[at], lvt=words[at].endswith("_lvt"),
                                             nf=nf, w=sizes["w"] / nf, l=sizes["l"])
    return devices


def extent(device):
    return device["nf"] * device["l"] + (device["nf"] + 1) * SD


class Tracks(Wires):
    """Wires whose tracks are never shorter than 0.8, for met3's minimum area."""

    def draw(self, c):
        for net, xs in self.ends.items():
            y = self.heights[net]
            low, high = min(xs) - 0.2, max(xs) + 0.2
            if high - low < 0.8:
                middle = (low + high) / 2
                low, high = middle - 0.4, middle + 0.4
            c.box("met3", low, y - 0.2, high, y + 0.2)


class Pump(Canvas):
    """Canvas that keeps every riser's met2 by net, and the points of every met4 bus."""

    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.risers = []
        self.buses = {}
        self.landings = {}

    def mos(self, x, y, nf, w, l, reach=None, first="S", **options):
        """Canvas.mos; with reach, every source or drain column has mcon and met1 only over its last reach toward
        its own strap and li beyond, so that drain and source met1 never run side by side along the fingers."""
        self.window = None if reach is None else (["SD"[(n + (first == "D")) % 2] for n in range(nf + 1)], reach)
        try:
            return super().mos(x, y, nf, w, l, first=first, **options)
        finally:
            self.window = None

    def mcon_column(self, x, y0, y1):
        window = getattr(self, "window", None)
        if window is not None:
            kinds, reach = window
            if kinds.pop(0) == "S":
                y1 = min(y1, y0 + reach)
            else:
                y0 = max(y0, y1 - reach)
        return super().mcon_column(x, y0, y1)

    def claim(self, net, x0, y0, x1, y1):
        self.risers.append((net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def rise(self, net, x, y, track, landed=False):
        """From a pin on met1 (or met2 where landed) up or down to its met3 track."""
        if not landed:
            self.via1(x, y)
            self.claim(net, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.jog(x, y, track)
        self.claim(net, x - 0.1, y, x + 0.1, track)
        landed = self.landings.setdefault((net, round(track, 3)), [])
        near = [other for other in landed if abs(other - x) < 0.45]
        if near:
            # two via2 this close break via2.2, so the second riser meets the first one's landing on met2
            self.box("met2", min(x, near[0]) - 0.1, track - 0.185, max(x, near[0]) + 0.1, track + 0.185)
            self.claim(net, min(x, near[0]) - 0.1, track - 0.185, max(x, near[0]) + 0.1, track + 0.185)
            return
        landed.append(x)
        self.via2(x, track)
        self.claim(net, x - 0.185, track - 0.185, x + 0.185, track + 0.185)

    def check(self):
        """Two nets' met2 must keep 0.14 apart; risers are placed by hand, so a clash stops the script."""
        shapes = sorted(self.risers, key=lambda shape: shape[1])
        clashes = []
        for n, a in enumerate(shapes):
            for b in shapes[n + 1:]:
                if b[1] >= a[3] + 0.14:
                    break
                if a[0] != b[0] and b[2] < a[4] + 0.14 and a[2] < b[4] + 0.14:
                    clashes.append(f"met2 of {a[0]} at {[round(v, 3) for v in a[1:]]} meets {b[0]} at {[round(v, 3) for v in b[1:]]}")
        if clashes:
            raise SystemExit("\n".join(clashes))

    def tap_bus(self, net, x, y):
        """A via3 onto met3 at (x, y), joined to the met4 bus of net at x."""
        self.via3(x, y)
        self.buses.setdefault((net, x), []).append(y)

    def draw_buses(self):
        for (net, x), ys in self.buses.items():
            self.box("met4", x - BUS / 2, min(ys) - 0.25, x + BUS / 2, max(ys) + 0.25)


class Strip:
    """A row of nmos under a channel of met3 tracks and a row of pmos over it, each with its gate bars toward the channel.

    levels are the track heights from the nmos side up; the nets of one level share it and must not overlap in x.
    Each row is a list of (instance, x, mirrored); a mirrored device takes its pins from its right-hand side and
    its source riser on the right. Two instances joined by a slash are drawn as one interdigitated pair.
    """

    def __init__(self, c, table, bottom, levels, nmos=(), pmos=(), left=None, right=None):
        self.c, self.table = c, table
        self.rows = {False: list(nmos), True: list(pmos)}
        placed = [(x, x + self.width(name)) for name, x, _ in self.rows[False] + self.rows[True]]
        self.left = min(low for low, _ in placed) - 1.5 if left is None else left
        self.right = max(high for _, high in placed) + 1.5 if right is None else right
        y = bottom
        if nmos:
            self.rail_n = y + 0.205
            self.edge_n = y + 0.41 + 1.6 + max(self.depth(name) for name, _, _ in nmos)
            first = self.edge_n + 1.7
        else:
            first = y + 0.6
        heights = {}
        for n, level in enumerate(levels):
            for net in (level,) if isinstance(level, str) else level:
                heights[net] = first + PITCH * n
        last = first + PITCH * (len(levels) - 1)
        if pmos:
            self.edge_p = last + 1.7
            self.rail_p = self.edge_p + max(self.depth(name) for name, _, _ in pmos) + 1.6 + 0.205
            self.top = self.rail_p + 0.205
        else:
            self.top = last + 0.6
        self.bottom = bottom
        self.wires = Tracks(heights)

    def width(self, name):
        if "/" in name:
            device = self.table[name.split("/")[0]]
            count = 2 * device["nf"]
            return count * device["l"] + (count + 1) * SD
        return extent(self.table[name])

    def depth(self, name):
        return self.table[name.split("/")[0]]["w"]

    def rails(self):
        """Rail heights by net."""
        found = {}
        if self.rows[False]:
            found["vss"] = self.rail_n
        if self.rows[True]:
            found["vdd"] = self.rail_p
        return found

    def draw(self):
        c = self.c
        if self.rows[False]:
            c.tap(self.left, self.rail_n - 0.205, self.right, self.rail_n + 0.205)
        if self.rows[True]:
            c.tap(self.left, self.rail_p - 0.205, self.right, self.rail_p + 0.205, ntype=True)
            # ntap on the channel side too, so that no p-diffusion of a tall finger is 15 um from one (LU.3)
            c.tap(self.left, self.edge_p - 1.5, self.right, self.edge_p - 1.09, ntype=True, metal=False)
            c.box("nwell", self.left - 0.2, self.edge_p - 1.8, self.right + 0.2, self.rail_p + 0.4)
        for pmos, row in self.rows.items():
            for name, x, mirrored in row:
                if "/" in name:
                    self.pair(name, x, pmos)
                else:
                    self.device(name, x, mirrored, pmos)

    def connect(self, net, x, y, landed=False):
        self.c.rise(net, x, y, self.wires.add(net, x), landed)

    def frame(self, pmos):
        """Edge of the row toward the channel, its rail, and the map between drawn and real heights.

        Both rows are drawn as nmos, channel above; the pmos row is then mirrored about its edge.
        """
        if pmos:
            edge = self.edge_p
            return edge, 2 * edge - self.rail_p, lambda y: 2 * edge - y
        return self.edge_n, self.rail_n, lambda y: y

    def device(self, name, x, mirrored, pmos):
        c, device = self.c, self.table[name]
        drain, gate, source, body = device["nets"]
        rail = RAIL[pmos]
        if device["pmos"] != pmos or body != rail:
            raise SystemExit(f"{name} is not in a {'pmos' if pmos else 'nmos'} row")
        if drain == rail:
            drain, source = source, drain
        edge, rail_y, real = self.frame(pmos)
        nf, w, l = device["nf"], device["w"], device["l"]
        y = edge - w
        first = "D" if mirrored and nf % 2 else "S"
        sources = sum(1 for n in range(nf + 1) if (n + (first == "D")) % 2 == 0)

        short = name in CASCODES
        c.axis = edge if pmos else None
        found = c.mos(x, y, nf, w, l, pmos=pmos, lvt=device["lvt"], first=first,
                      gates=(0, sources - 1) if short else range(sources), reach=1.0 if short else None,
                      source_to=rail_y if source == rail else y - 0.45, drain_to=edge + 0.95)
        c.box("met1", min(found["D"]) - 0.13, edge + 0.65, max(found["D"]) + 0.13, edge + 0.95)
        pick = -1 if mirrored else 0
        pins = [(gate, found["pads"][pick][0], edge + 0.335), (drain, found["D"][pick], edge + 0.8)]
        if source != rail:
            riser = x + extent(device) + RISER if mirrored else x - RISER
            c.box("met1", min(riser - 0.16, found["S"][0] - 0.13), y - 0.45,
                  max(riser + 0.16, found["S"][-1] + 0.13), y - 0.15)
            pins.append((source, riser, y - 0.3))
        c.axis = None

        for net, px, py in pins:
            self.connect(net, px, real(py))

    def pair(self, names, x, pmos):
        """Two devices of one source in finger pairs ordered ABBA, the first's gates on a bar toward the channel and
        the second's on a bar away from it, fed from the left; the second's drains are joined on met2."""
        c = self.c
        first, second = (self.table[name] for name in names.split("/"))
        drain_a, gate_a, source, _ = first["nets"]
        drain_b, gate_b, _, _ = second["nets"]
        nf, w, l = first["nf"], first["w"], first["l"]
        order = ("ABBA" * nf)[:nf]
        count = 2 * nf
        width = count * l + (count + 1) * SD
        edge, _, real = self.frame(pmos)
        y = edge - w

        c.axis = edge if pmos else None
        c.box("diff", x, y, x + width, edge)
        c.box("psdm" if pmos else "nsdm", x - 0.125, y - 0.125, x + width + 0.125, edge + 0.125)
        if first["lvt"]:
            c.box("lvtn", x - 0.18, y - 0.18, x + width + 0.18, edge + 0.18)
        c.box("poly", x, edge + 0.35, x + width, edge + 0.68)
        c.box("poly", x - 1.35, y - 0.68, x + width, y - 0.35)
        pads_a = []
        for n in range(count):
            left = x + SD + n * (l + SD)
            if order[n // 2] == "A":
                c.box("poly", left, y - 0.13, left + l, edge + 0.68)
                gate_contact(c, left + l / 2, edge + 0.515)
                pads_a.append(left + l / 2)
            else:
                c.box("poly", left, y - 0.68, left + l, edge + 0.13)
                gate_contact(c, left + l / 2, y - 0.515)
        gate_contact(c, x - 1.15, y - 0.515)

        drains_a, drains_b = [], []
        for n in range(count + 1):
            centre = x + SD / 2 + n * (l + SD)
            if n % 2 == 0:
                contacts(c, centre, y, w, to=y - 1.15)
            elif order[n // 2] == "A":
                contacts(c, centre, y, w, to=edge + 1.15)
                drains_a.append(centre)
            else:
                contacts(c, centre, y, w)
                c.via1(centre, y + w / 2)
                drains_b.append(centre)
        c.box("met1", x - RISER - 0.16, y - 1.15, x + width, y - 0.85)
        c.box("met1", drains_a[0] - 0.13, edge + 0.85, drains_a[-1] + 0.13, edge + 1.15)
        riser = x + width + RISER
        c.box("met2", drains_b[0] - 0.16, y + w / 2 - 0.15, riser + 0.1, y + w / 2 + 0.15)
        c.axis = None

        c.claim(drain_b, drains_b[0] - 0.16, real(y + w / 2 - 0.15), riser + 0.1, real(y + w / 2 + 0.15))
        self.connect(gate_a, pads_a[0], real(edge + 0.515))
        self.connect(gate_b, x - 1.15, real(y - 0.515))
        self.connect(source, x - RISER, real(y - 1.0))
        self.connect(drain_a, drains_a[0], real(edge + 1.0))
        self.connect(drain_b, riser, real(y + w / 2), landed=True)


# current DACs

def centroid(rows=4, columns=16):
    """Bit of every unit slot, None for the one slot left out.

    Slots pair up about the array's centre, both of a pair in one bit, so every bit has its centroid there but
    bit 0, which sits beside the centre with the empty slot as its partner.
    """
    slots = {}
    middle = (rows // 2 - 1, columns // 2 - 1)
    slots[middle] = 0
    slots[(rows - 1 - middle[0], columns - 1 - middle[1])] = None
    lower = [(row, column) for row in range(rows // 2)
             for column in (range(columns) if row % 2 == 0 else reversed(range(columns)))]
    count = 0
    for row, column in lower:
        if (row, column) == middle:
            continue
        count += 1
        bit = 5 - ((count & -count).bit_length() - 1)
        slots[(row, column)] = bit
        slots[(rows - 1 - row, columns - 1 - column)] = bit
    return slots


def dac(c, table, prefix, x, y, lines_to, drain_x):
    """The 63 unit fingers of prefix0 .. prefix5 from (x, y), four rows of 16 slots between dummy fingers.

    Rows pair up about a channel that holds each row's six gate lines on met2 and the drain strap on met1 between
    them. lines_to gives where each bit's lines end on the left, where a met3 riser joins them and meets the bit's
    bus; the drain straps end at drain_x on a via stack to their bus. Returns the rails' heights and the top.
    """
    unit = table[prefix + "0"]
    w, l, pmos = unit["w"], unit["l"], unit["pmos"]
    drain, _, rail, _ = unit["nets"]
    gates = []
    for bit in range(6):
        device = table[f"{prefix}{bit}"]
        if (device["w"], device["l"], device["nf"]) != (w, l, 2 ** bit) or device["nets"][0] != drain:
            raise SystemExit(f"{prefix}{bit} is no longer {2 ** bit} units of the array")
        gates.append(device["nets"][1])
    pitch = l + SD
    slots = centroid()
    right = x + 18 * pitch + SD
    rails = [y + 0.205]

    def row(number, bottom, strap, lines):
        head = bottom + w + 0.4
        items = ["dummy"] + [slots[(number, column)] for column in range(16)] + ["dummy"]
        islands, current = [], []
        for position, item in enumerate(items):
            if item is None:
                islands.append(current)
                current = []
            else:
                current.append((position, item))
        islands.append(current)
        c.box("psdm" if pmos else "nsdm", x - 0.125, bottom - 0.125, right + 0.125, bottom + w + 0.125)
        if unit["lvt"]:
            c.box("lvtn", x - 0.18, bottom - 0.18, right + 0.18, bottom + w + 0.18)
        for island in islands:
            start, end = island[0][0], island[-1][0] + 1
            real = sum(1 for _, item in island if item != "dummy")
            rail_first = island[0][1] == "dummy" or island[-1][1] != "dummy" or real % 2 == 0
            nets = [rail if rail_first else drain]
            for _, item in island:
                nets.append(nets[-1] if item == "dummy" else (drain if nets[-1] == rail else rail))
            c.box("diff", x + start * pitch, bottom, x + end * pitch + SD, bottom + w)
            for n, net in enumerate(nets):
                contacts(c, x + SD / 2 + (start + n) * pitch, bottom, w, to=rails[-1] if net == rail else strap)
            for position, item in island:
                finger = x + SD + position * pitch
                centre = finger + l / 2
                c.box("poly", finger, bottom - 0.13, finger + l, head + 0.2)
                gate_contact(c, centre, head)
                if item == "dummy":
                    outer = position if position == start else position + 1
                    if nets[position - start] != rail or nets[position - start + 1] != rail:
                        raise SystemExit(f"{prefix} row {number}: a dummy touches {drain}")
                    column = x + SD / 2 + outer * pitch
                    c.box("met1", column - 0.13, bottom + w - 0.5, column + 0.13, head + 0.13)
                    c.box("met1", min(column, centre) - 0.13, head - 0.13, max(column, centre) + 0.13, head + 0.13)
                else:
                    c.box("met1", centre - 0.13, head, centre + 0.13, lines[item])
                    c.via1(centre, lines[item])

    bottom = y + 0.41 + 0.6
    for _ in range(2):
        lines = [bottom + w + 1.2 + 0.6 * bit for bit in range(6)]
        strap = bottom + w + 4.8
        row(len(rails) * 2 - 2, bottom, strap, lines)
        c.axis = strap
        row(len(rails) * 2 - 1, bottom, strap, lines)
        c.axis = None
        c.box("met1", x, strap - 0.2, drain_x + 0.2, strap + 0.2)
        c.stack(drain_x, strap, top="met4")
        c.buses.setdefault((drain, drain_x), []).append(strap)
        for bit, line in enumerate(lines):
            mirrored = 2 * strap - line
            for height in (line, mirrored):
                # as tall as a via2 pad, so that a pad beside a finger's via1 leaves no notch
                c.box("met2", min(lines_to[bit] - 0.185, x), height - 0.185, max(lines_to[bit] + 0.185, right),
                      height + 0.185)
                c.via2(lines_to[bit], height)
            c.box("met3", lines_to[bit] - 0.2, line, lines_to[bit] + 0.2, mirrored)
            c.tap_bus(gates[bit], lines_to[bit], strap)
        rails.append(2 * strap - rails[-1])
        bottom = rails[-1] + 0.205 + 0.6
    for height in rails:
        c.tap(x - 0.6, height - 0.205, right + 0.6, height + 0.205, ntype=pmos)
    if pmos:
        c.box("nwell", x - 0.9, rails[0] - 0.5, right + 0.9, rails[-1] + 0.5)
    return rails, right, rails[-1] + 0.205


# MIM capacitors

def mims(c, table, x, y, side_of):
    """The three capacitors in a row from (x, y); their top plates are all one net, joined on met4.

    Each bottom plate is let out below its capacitor, since via3 must keep clear of capm. Returns the top plate's
    net, and the bottom plates' nets with the points where they are let out.
    """
    names = ("XCCP", "XCCN", "XCREP")
    tops = {table[name]["nets"][0] for name in names}
    if len(tops) != 1:
        raise SystemExit("the capacitors no longer share a top plate")
    bottoms = []
    left = x
    for name in names:
        side = table[name]["w"]
        if table[name]["l"] != side:
            raise SystemExit(f"{name} is not square")
        c.mim(left, y, side)
        stub = left + side / 2
        c.box("met3", stub - 0.3, y - 1.4, stub + 0.3, y)
        bottoms.append((table[name]["nets"][1], stub, y - 1.0))
        end = left + side
        left = end + side_of
    c.box("met4", x + 0.195, y + 8.0, left - side_of - 0.195, y + 10.0)
    return tops.pop(), bottoms


# floorplan

def mirror_name(name):
    """The dn side's instance for an up side's one."""
    return name.replace("UP", "DN").replace("UO", "DO").replace("UR", "DR")


def has_riser(table, name):
    if "/" in name:
        return True
    drain, _, source, body = table[name]["nets"]
    return body not in (drain, source)


def outward(table, names, axis, start, side):
    """Devices laid out from the axis, the first start away, each with its source riser on its outer side."""
    placed, distance = [], start
    for name in names:
        width = extent(table[name])
        placed.append((name, axis - distance - width if side < 0 else axis + distance, side > 0))
        distance += width + GAP + (0.7 if has_riser(table, name) else 0)
    return placed


def outward_columns(table, nmos, pmos, count, axis, start, side):
    """outward() for an nmos and a pmos row at once. The first count pairs share columns as wide as the wider device,
    each device against the column's edge that carries its pins, so that a pair's risers sit as they would for two
    devices of one width; the rest of each row follows on its own."""
    placed_n, placed_p, distance = [], [], start
    for names in zip(nmos[:count], pmos[:count]):
        widths = [extent(table[name]) for name in names]
        column = max(widths)
        left = axis - distance - column if side < 0 else axis + distance
        for name, width, placed in zip(names, widths, (placed_n, placed_p)):
            placed.append((name, left if side < 0 else left + column - width, side > 0))
        distance += column + GAP + (0.7 if any(has_riser(table, name) for name in names) else 0)
    return (placed_n + outward(table, nmos[count:], axis, distance, side),
            placed_p + outward(table, pmos[count:], axis, distance, side))


def along(table, names, x):
    """Devices laid out from x to the right, source risers on their left."""
    placed = []
    for name in names:
        if "/" in name:
            first = table[name.split("/")[0]]
            count = 2 * first["nf"]
            x += 1.0
            placed.append((name, x, False))
            x += count * first["l"] + (count + 1) * SD + 1.7
            continue
        if has_riser(table, name):
            x += 0.7
        placed.append((name, x, False))
        x += extent(table[name]) + GAP
    return placed


def power(c, net, y, x0, x1, bus):
    """A rail from x0 to x1, carried on to its bus and up to met4 there."""
    c.box("met1", min(x0, bus - 0.2), y - 0.205, max(x1, bus + 0.2), y + 0.205)
    c.stack(bus, y, top="met4")
    c.buses.setdefault((net, bus), []).append(y)


CORRIDOR = {"vss": 61.0, "vdd": 62.5, "nbias": 64.0, "pbias": 65.0, "vcn": 66.0, "ib": 67.0}
AXIS = 112.0
TILE = 9.4
DAC_X = 2.0
MIM_X = 70.0


def right_of(table, prefix, x):
    """Right edge of the DAC of prefix drawn from x, 18 fingers."""
    return x + 18 * (table[prefix + "0"]["l"] + SD) + SD


def place(c, table):
    # dn DAC at the bottom left
    gn_lines = {bit: 1.5 + TILE * bit + 4.0 for bit in range(6)}
    gp_lines = {bit: 1.5 + TILE * bit + 7.0 for bit in range(6)}
    rails, right, top = dac(c, table, "XMNS", DAC_X, 0.0, gn_lines, right_of(table, "XMNS", DAC_X) + 1.5)
    for y in rails:
        power(c, "vss", y, DAC_X - 0.6, right + 0.6, CORRIDOR["vss"])

    # code bits over it: one tile for each, inverter, transmission gates and pull-downs
    nmos, pmos = [], []
    for bit in range(6):
        x = 1.5 + TILE * bit
        for name, offset in (("XMNIC", 0.0), ("XMNGN", 2.4), ("XMNGP", 4.8), ("XMNOFF", 6.6)):
            nmos.append((f"{name}{bit}", x + offset, False))
        for name, offset in (("XMPIC", 0.0), ("XMPGN", 2.4), ("XMPGP", 4.8), ("XMPOFF", 7.6)):
            pmos.append((f"{name}{bit}", x + offset, False))
    levels = [tuple(f"{net}{bit}" for bit in range(6)) for net in ("icp", "icpb", "gn", "gp")] + ["nbias", "pbias"]
    bits = Strip(c, table, top + 1.0, levels, nmos=nmos, pmos=pmos, left=0.0, right=CORRIDOR["vss"] - 1.0)

    # up DAC over the code bits; its bottom rail abuts theirs, so the nwells and implants merge (nwell.2a, nsdm.1)
    rails, right, _ = dac(c, table, "XMPS", DAC_X, bits.top, gp_lines, right_of(table, "XMPS", DAC_X) + 1.5)
    for y in rails[1:]:
        power(c, "vdd", y, DAC_X - 0.6, right + 0.6, CORRIDOR["vdd"])

    # right of the corridor, from the bottom: dn cascode and the nmos references
    low = along(table, ["XMNC", "XMNREF", "XMNREFC", "XMNVCN", "XMNPS", "XMNPSC", "XMNVS", "XMNVSC"], AXIS + 0.4)
    bias_n = Strip(c, table, 1.0, ["ns", "vcn", "nbias", "nref", "npref", "pbias", "nvcp", "vcp", "pd"],
                   nmos=low, left=CORRIDOR["vss"] + 1.0)

    # switches and their drivers mirrored about the axis, the enable gate on the left, the replica buffer on the right
    up_n = ["XMNUO", "XMNUR", "XMNUP3", "XMNUP4", "XMNUP2", "XMNUP1"]
    up_p = ["XMPUO", "XMPUR", "XMPUP3", "XMPUP4", "XMPUP2", "XMPUP1"]
    # the switch pairs share columns, because their nmos are shorter than their pmos
    up_columns = outward_columns(table, up_n, up_p, 2, AXIS, 1.0, -1)
    dn_columns = outward_columns(table, [mirror_name(n) for n in up_n], [mirror_name(n) for n in up_p], 2, AXIS, 1.0, 1)
    core_n = up_columns[0] + dn_columns[0]
    core_p = up_columns[1] + dn_columns[1]
    edge_n = min(x for _, x, _ in core_n)
    edge_p = min(x for _, x, _ in core_p)
    enable = outward(table, ["XMPRB", "XMPG2", "XMPG1", "XMPEN"], AXIS, AXIS - min(edge_n, edge_p) + 1.5, -1)
    core_p += enable
    core_n += [(name.replace("XMP", "XMN"), x, False) for name, x, _ in enable]
    # The replica-side pmos switches take their gates from the other side, away from the nmos gate beneath.
    core_p = [(name, x, not mirrored if name in ("XMPUR", "XMPDR") else mirrored) for name, x, mirrored in core_p]
    start = max(x + extent(table[name]) for name, x, _ in core_n + core_p) + 1.5
    core_n += along(table, ["XMNO", "XMNAB", "XMNSB2", "XMNSB1", "XMNSP", "XMNF", "XMN3", "XMN4", "XMN1/XMN2",
                            "XMNT"], start)
    core_p += along(table, ["XMPO", "XMPAB", "XMPSB", "XMPSP2", "XMPSP1", "XMPF", "XMP3", "XMP4", "XMP1/XMP2",
                            "XMPT"], start)
    core = Strip(c, table, bias_n.top + 1.0,
                 [("upn", "dnn"), "tn", "sn", "nbias", "vbn2", ("upg", "dng"), "run", "hold", "enb", "en", "runb",
                  ("up", "dn"), ("upb", "dnb"), ("upgb", "dngb"), ("pu", "pd"), "vctrl", "rep", "vc1", "b1", "a1",
                  "gn", "gp", "vbp2", "pbias", "tp", "sp", "rung", ("upm", "dnm")],
                 nmos=core_n, pmos=core_p, left=CORRIDOR["vss"] + 1.0)

    # up cascode and the pmos references
    width = extent(table["XMPC"])
    high = [("XMPC", AXIS - 0.6 - width, True)] + along(
        table, ["XMPREFC", "XMPREFS", "XMPVCP", "XMPIB", "XMPREF", "XMPVCN"], AXIS + 1.0)
    bias_p = Strip(c, table, core.top + 1.0, ["pu", "vcp", "ps", "pbias", "pref", "ib", "nbias", "vcn"], pmos=high)

    for strip in (bits, bias_n, core, bias_p):
        strip.draw()
        for net, y in strip.rails().items():
            power(c, net, y, strip.left, strip.right, CORRIDOR[net])

    # capacitors on top
    rep, bottoms = mims(c, table, MIM_X, bias_p.top + 3.0, 1.5)
    plates = {net: (x, y) for net, x, y in bottoms}
    for net in ("gp", "gn"):
        x, y = plates[net]
        c.tap_bus(net, x, y)
        c.tap_bus(net, x, core.wires.add(net, x))
    x, y = plates["vss"]
    c.tap_bus("vss", x, y)
    c.stack(x, core.rail_n, top="met4")
    c.buses.setdefault(("vss", x), []).append(core.rail_n)
    joint = MIM_X + table["XCCP"]["w"] + 0.75
    c.buses.setdefault((rep, joint), []).append(bias_p.top + 12.0)
    c.tap_bus(rep, joint, core.wires.add(rep, joint))

    # buses between the strips
    for net in ("nbias", "pbias", "vcn", "ib"):
        x = CORRIDOR[net]
        for strip in (bits, bias_n, core, bias_p):
            if net in strip.wires.ends:
                c.tap_bus(net, x, strip.wires.add(net, x))
    for net, x, strips in (("pu", AXIS - 2.8, (core, bias_p)), ("pd", AXIS + 2.8, (core, bias_n)),
                           ("vcp", AXIS + 60.0, (bias_n, bias_p)),
                           ("ps", right_of(table, "XMPS", DAC_X) + 1.5, (bias_p,)),
                           ("ns", right_of(table, "XMNS", DAC_X) + 1.5, (bias_n,))):
        for strip in strips:
            c.tap_bus(net, x, strip.wires.add(net, x))
    for bit in range(6):
        c.tap_bus(f"gn{bit}", gn_lines[bit], bits.wires.add(f"gn{bit}", gn_lines[bit]))
        c.tap_bus(f"gp{bit}", gp_lines[bit], bits.wires.add(f"gp{bit}", gp_lines[bit]))

    # ports
    for strip, names in ((core, ("up", "upb", "dn", "dnb", "en", "hold", "vctrl", "vc1")), (bias_p, ("ib",)),
                         (bits, tuple(f"icp{bit}" for bit in range(6)))):
        for net in names:
            x = min(strip.wires.ends[net]) - 0.2
            y = strip.wires.heights[net]
            c.label("met3", net, x, y - 0.2, x + 0.4, y + 0.2)
    for net, y in (("vss", core.rail_n), ("vdd", core.rail_p)):
        x = CORRIDOR[net]
        c.label("met4", net, x - 0.2, y - 0.2, x + 0.4 - 0.2, y + 0.2)

    for strip in (bits, bias_n, core, bias_p):
        strip.wires.draw(c)


def main(path):
    table = read_devices(SCHEMATIC)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("chargepump")
    c = Pump(layout, cell)
    place(c, table)
    c.check()
    c.draw_buses()
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
