"""vco of circuits/vco.spice in sky130A layers: $PYTHON_EXE layout/vco.py OUT.gds"""

import os
import sys
from contextlib import contextmanager

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cml_div4 import SD, Canvas, nm  # noqa: E402

MORE_LAYERS = {"via4": (71, 44), "met5": (72, 20), "hvtp": (78, 44)}
MET5_LABEL = ((72, 5), (72, 16))

# We draw with the cell's axis along x at y = 0, lp above and ln below, and turn the cell
# by 90 degrees at the end, so that the two tank columns stand upright with lp on the left.
GAP = 9.0                     # axis to the inner edge of every capm
UNIT, UNIT_PITCH = 6.5, 8.0
SLICE, SLICE_PITCH = 27.0, 28.5
FIXED, FIXED_STRAP = 14.6, 6.0
SPINE = (GAP + 0.6, GAP + 6.0)
SEL_Y = [3.7 + 0.6 * k for k in range(4)]     # band tracks to the switch gates, in the lp half
PLATE_STRAP = 6.15                             # switch straps, up to the bottom plates
OUTER_Y = GAP + 51.0                           # first outer track
BIT_TRACK, TAP_TRACK, BAND_TRACK = 0, 4, 8     # outer rows: band_b, the ladder taps, band (lp side only)
LEG_PITCH = 0.9

# slices along x, outermost the larger ones
SLICES = [("tap1", 36), ("tap2", 24), ("tap3", 24), ("tap4", 36)]
LADDER = [("lct", "tap1", 18.8), ("tap1", "tap2", 21.9), ("tap2", "tap3", 21.8), ("tap3", "tap4", 21.9), ("tap4", "vdd", 15.6)]


def outer(row):
    return OUTER_Y + 0.6 * row


def bank_order():
    """Bits of the 15 units along the bank, centred on the one unit of bit 0."""
    bits = []
    for n in range(1, 16):
        zeros = (n & -n).bit_length() - 1
        bits.append(3 - zeros)
    return bits


class Mirrored(Canvas):
    """Canvas with met5, and a mirror of everything about the cell's axis while flipped is set."""

    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.index.update({name: layout.layer(*number) for name, number in MORE_LAYERS.items()})
        self.flipped = False

    def put(self, layer, x0, y0, x1, y1):
        if self.flipped:
            y0, y1 = -y0, -y1
        super().put(layer, x0, y0, x1, y1)

    @contextmanager
    def mirror(self):
        self.flipped = True
        try:
            yield
        finally:
            self.flipped = False

    def halves(self, draw):
        draw()
        with self.mirror():
            draw()

    def label(self, metal, text, x0, y0, x1, y1):
        if self.flipped:
            y0, y1 = -y1, -y0
        if metal != "met5":
            return super().label(metal, text, x0, y0, x1, y1)
        label, pin = MET5_LABEL
        self.cell.shapes(self.layout.layer(*pin)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
        self.cell.shapes(self.layout.layer(*label)).insert(db.Text(text, db.Trans(nm((x0 + x1) / 2), nm((y0 + y1) / 2))))

    def via4(self, x, y):
        self.around("via4", (x, y), 0.4)
        self.around("met4", (x, y), 0.6)

    def hline(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def plate_vias(self, x0, x1, y0, y1):
        """via4 from a MIM's top plate to the spine above it, over the plate's met4 from x0 to x1 and y0 to y1."""
        xs = grid(x0 + 0.4, x1 - 0.4, 1.6)
        ys = grid(y0 + 0.4, y1 - 0.4, 1.6)
        for x in xs:
            for y in ys:
                self.around("via4", (x, y), 0.4)


def grid(low, high, pitch):
    """Centres at pitch, centred between low and high."""
    count = max(1, int((high - low) / pitch + 1e-6) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + k * pitch for k in range(count)]


def leg_for(length, legs):
    """Leg length of a bent resistor of the schematic's l. Magic counts each bend as the pitch less 2 w."""
    return nm((length - (legs - 1) * (LEG_PITCH - 0.7)) / legs) / 1000


def bent(c, x, y, legs, leg, pitch=LEG_PITCH):
    """A res_high_po of w = 0.35 in legs upright legs from x at pitch, each leg long from y; returns its two end pads' centres.

    The first end is below the first leg; the last is above or below the last leg as the count of legs is odd or even.
    """
    half, end = 0.175, 2.08
    top = y + leg
    xs = [x + k * pitch for k in range(legs)]
    ends = [(xs[0], y - 1.0, "low")] + [(xs[-1], top + 1.0, "high") if legs % 2 else (xs[-1], y - 1.0, "low")]
    for k, xk in enumerate(xs):
        c.box("poly", xk - half, y, xk + half, top)
        c.box("polyres", xk - half, y, xk + half, top)
        if k + 1 < legs:
            bend = (top - 0.35, top) if k % 2 == 0 else (y, y + 0.35)
            c.box("poly", xk - half, bend[0], xs[k + 1] + half, bend[1])
            c.box("polyres", xk - half, bend[0], xs[k + 1] + half, bend[1])
    pads = []
    for xe, ye, side in ends:
        low, high = (y - 2.0, y) if side == "low" else (top, top + 2.0)
        c.box("poly", xe - half, low - 0.08 if side == "low" else low, xe + half, high + 0.08 if side == "high" else high)
        c.box("licon", xe - 0.095, low, xe + 0.095, high)
        c.box("li", xe - half, low - 0.08, xe + half, high + 0.08)
        c.mcon_column(xe, low + 0.01, high - 0.01)
        c.box("met1", xe - half + 0.05, low - 0.055, xe + half - 0.05, high + 0.05)
        pads.append((xe, ye))
    left, right = xs[0] - half, xs[-1] + half
    bottom = y - end
    ceiling = top + end if legs % 2 else top
    c.box("psdm", left - 0.11, bottom - 0.11, right + 0.11, ceiling + 0.11)
    c.box("npc", left - 0.095, bottom - 0.095, right + 0.095, ceiling + 0.095)
    middle, span = (left + right) / 2, max((right - left) / 2 + 0.2, 0.635)
    c.box("rpm", middle - span, bottom - 0.2, middle + span, ceiling + 0.2)
    return pads


def contacts(c, x, y, w, to=None):
    """Contacts up one source or drain region of width 0.17 at x, from y over w, and met1 along it, on to the height to."""
    count = max(1, int((w - 0.24 - 0.17) / 0.34 + 1e-6) + 1)
    first = nm(y + w / 2 - (count - 1) * 0.17) / 1000
    for k in range(count):
        c.around("licon", (x, first + k * 0.34), 0.085)
    li_low, li_high = first - 0.165, first + (count - 1) * 0.34 + 0.165
    c.box("li", x - 0.085, li_low, x + 0.085, li_high)
    low, high = c.mcon_column(x, max(li_low, y + 0.2), min(li_high, y + w - 0.2))
    if to is None:
        c.box("met1", x - 0.13, low, x + 0.13, high)
    else:
        c.box("met1", x - 0.13, min(low, to), x + 0.13, max(high, to))


def gate_contact(c, x, y):
    """A contact on a poly bar centred at y, up to a met1 pad."""
    c.around("licon", (x, y), 0.085)
    c.around("npc", (x, y), 0.185)
    c.box("li", x - 0.165, y - 0.105, x + 0.165, y + 0.105)
    c.around("mcon", (x, y), 0.085)
    c.around("met1", (x, y), 0.16)


# bank unit

def unit(c, x, bit, swap):
    """One bank unit in the pitch from x: the switch across the axis, a MIM each side, the plate resistors outside."""
    left = x + (UNIT_PITCH - UNIT) / 2
    centre = x + UNIT_PITCH / 2
    width = 4 * 0.15 + 5 * SD
    # Every other unit gives plate_p the three outer regions, so that the two sides of the bank match.
    switch = c.mos(centre - width / 2, -2.5, 4, 5, 0.15, first="D" if swap else "S", gates=(0 if swap else 1,),
                   source_to=-(PLATE_STRAP + 0.15), drain_to=PLATE_STRAP + 0.15)
    px, py = switch["pads"][0]
    c.vline("met1", px, py, SEL_Y[bit], 0.26)
    c.via1(px, SEL_Y[bit])
    c.tap(centre + 2.2, -2.5, centre + 2.61, 2.5, metal=False)

    def side(regions, row):
        c.box("met1", min(regions) - 0.13, PLATE_STRAP - 0.15, max(regions) + 0.13, PLATE_STRAP + 0.15)
        c.stack(centre, PLATE_STRAP)
        c.box("met3", centre - 0.3, PLATE_STRAP - 0.2, centre + 0.3, GAP)
        c.mim(left, GAP, UNIT)
        c.plate_vias(left + 0.385, left + UNIT - 0.385, GAP + 0.91, GAP + 5.69)
        bottom, top = c.resistor(centre, GAP + UNIT + 1.5, 0.35, 40)
        c.stack(centre, GAP + UNIT + 0.5)
        c.box("met3", centre - 0.2, GAP + UNIT, centre + 0.2, GAP + UNIT + 0.7)
        c.vline("met1", centre, (top[1] + top[3]) / 2, outer(row), 0.25)
        c.via1(centre, outer(row))

    side(switch["D"], BIT_TRACK + bit)
    with c.mirror():
        side(switch["S"], BIT_TRACK + bit)


# varactor slice

def varactors(c, x, count):
    """Two rows of count / 2 cap_var_hvt fingers (w = 2, l = 0.5) from x, gates on a bar between the rows."""
    fingers = count // 2
    width = fingers * 0.5 + (fingers + 1) * 0.7
    rows = (1.3, 3.97)
    bar = (3.47, 3.8)
    c.box("tap", x, rows[0], x + width, rows[0] + 2)
    c.box("tap", x, rows[1], x + width, rows[1] + 2)
    c.box("nsdm", x - 0.125, rows[0] - 0.125, x + width + 0.125, rows[1] + 2.125)
    c.box("hvtp", x - 0.2, rows[0] - 0.2, x + width + 0.2, rows[1] + 2.2)
    for k in range(fingers):
        finger = x + 0.7 + 1.2 * k
        c.box("poly", finger, rows[0] - 0.13, finger + 0.5, rows[1] + 2.13)
    c.box("poly", x + 0.7, bar[0], x + width - 0.7, bar[1])
    middle = (bar[0] + bar[1]) / 2
    pads = []
    for k in range(fingers + 1):
        centre = x + 0.35 + 1.2 * k
        contacts(c, centre, rows[0], 2, to=0.0)
        contacts(c, centre, rows[1], 2, to=6.7)
        c.via1(centre, 0.0)
        if 0 < k < fingers:
            gate_contact(c, centre, middle)
            c.via1(centre, middle)
            pads.append(centre)
    c.box("met2", pads[0] - 0.16, middle - 0.15, pads[-1] + 0.16, middle + 0.15)
    c.box("met1", x - 0.95, 6.4, x + width - 0.2, 6.7)
    c.box("met1", x - 0.95, 0.0, x - 0.65, 6.7)
    c.via1(x - 0.8, 0.0)
    return width, middle, pads


def slice_(c, x, row, count):
    """One varactor slice in the pitch from x: varactors about the axis, a 27 um MIM each side, the gate resistors outside."""
    left = x + (SLICE_PITCH - SLICE) / 2
    centre = x + SLICE_PITCH / 2
    fingers = count // 2
    width = fingers * 0.5 + (fingers + 1) * 0.7
    start = nm(centre - width / 2) / 1000
    c.box("nwell", start - 0.5, -6.6, start + width + 0.5, 6.6)

    def side():
        _, middle, pads = varactors(c, start, count)
        for px in grid(centre - 1.2, centre + 1.2, 1.2):
            near = min(pads, key=lambda pad: abs(pad - px))
            c.via2(near, middle)
        c.box("met3", centre - 1.6, middle - 0.2, centre + 1.6, GAP)
        c.mim(left, GAP, SLICE)
        c.plate_vias(left + 0.385, left + SLICE - 0.385, GAP + 0.91, GAP + 5.69)
        first = centre - LEG_PITCH
        low, high = bent(c, first, GAP + SLICE + 1.5, 3, leg_for(50, 3))
        c.stack(low[0], low[1])
        c.box("met3", low[0] - 0.2, GAP + SLICE, low[0] + 0.2, low[1] + 0.2)
        c.vline("met1", high[0], high[1], outer(row), 0.25)
        c.via1(high[0], outer(row))

    c.halves(side)


# fixed capacitor

def fixed(c, left, strap):
    """One half of the fixed capacitor from left, its bottom plate carried on met4 from strap across the axis into the other half's top plate."""
    c.mim(left, GAP, FIXED)
    c.plate_vias(left + 0.385, left + FIXED - 0.385, GAP + 0.91, GAP + 5.69)
    c.box("met3", strap, GAP - 1.9, strap + FIXED_STRAP, GAP)
    for x in grid(strap + 0.4, strap + FIXED_STRAP - 0.4, 0.4):
        for y in (GAP - 1.3, GAP - 1.7):
            c.around("via3", (x, y), 0.1)
    c.box("met4", strap, -(GAP + 1.0), strap + FIXED_STRAP, GAP - 0.9)


# cross-coupled pair

def pair(c, x):
    """XM1 over the axis and XM2 under it; each gate is fed from the other's drain at its own end."""
    fingers, w = 48, 4
    width = fingers * 0.15 + (fingers + 1) * SD
    strap, bar = 6.15, 1.2 + w + 0.17 + 0.165
    ends = (x - 0.8, x + width + 0.8)

    def side(feed, reach):
        device = c.mos(x, 1.2, fingers, w, 0.15, lvt=True, gates=range(25), source_to=0.0, drain_to=strap + 0.16)
        pads = [px for px, _ in device["pads"]]
        for px in pads:
            c.via1(px, bar)
        c.box("met2", min(pads[0], feed) - 0.15, bar - 0.15, max(pads[-1], feed) + 0.15, bar + 0.15)
        c.box("met1", min(device["D"][0], reach) - 0.13, strap - 0.16, max(device["D"][-1], reach) + 0.13, strap + 0.16)
        c.stack(reach, strap)
        for px in grid(x + 1.0, x + width - 1.0, 2.0):
            c.stack(px, strap, top="met4")
        c.box("met4", x, strap - 0.25, x + width, GAP + 2.3)
        for px in grid(x + 0.6, x + width - 0.6, 1.6):
            c.via4(px, GAP + 1.65)
        c.via2(feed, bar)
        c.box("met3", feed - 0.2, -strap, feed + 0.2, bar)
        for offset in (-1.4, width + 1.4):
            c.tap(x + offset - 0.205, 0.0, x + offset + 0.205, 5.0)

    side(ends[0], ends[1])
    with c.mirror():
        side(ends[1], ends[0])
    c.box("met1", x - 1.6, -0.3, x + width + 1.6, 0.3)
    return width


# tail, its filter and bypass, the varactor ladder and the band inverters

def rows(c, x, bottom, nf, w, l, count, pitch, drains):
    """count rows of one PMOS, each of nf fingers w wide, from bottom at pitch, in one nwell.

    A vdd tap strip lies under every row and takes its sources. Each row's gates are joined by a met2 strap
    along its bar. drains is the height of each row's drain strap above its diffusion, or None where the drains
    run on to the tap strip of the next row. Returns the rows' bottoms and the met2 gate straps' heights.
    """
    width = nf * l + (nf + 1) * SD
    bottoms = [bottom + pitch * k for k in range(count)]
    for b in bottoms + ([bottoms[-1] + pitch] if drains is None else []):
        c.tap(x - 0.3, b - 1.0, x + width + 0.3, b - 0.59, ntype=True)
    straps = []
    for b in bottoms:
        top = b + pitch - 0.8 if drains is None else b + w + drains + 0.15
        device = c.mos(x, b, nf, w, l, pmos=True, gates=range(nf // 2 + 1), source_to=b - 0.8, drain_to=top)
        bar = b + w + 0.17 + 0.165
        for px, _ in device["pads"]:
            c.via1(px, bar)
        c.hline("met2", device["pads"][0][0] - 0.16, device["pads"][-1][0] + 0.16, bar, 0.32)
        if drains is not None:
            c.box("met1", x, top - 0.32, x + width, top)
        straps.append(bar)
    c.box("nwell", x - 0.6, bottom - 1.5, x + width + 0.6, bottoms[-1] + (pitch - 0.1 if drains is None else w + drains + 0.8))
    return bottoms, straps, width


def inverter(c, x, base):
    """One band inverter over its vss tap strip at base; returns its input and output feed points."""
    c.tap(x - 0.6, base - 0.205, x + 1.4, base + 0.205)
    low = c.mos(x, base + 0.8, 1, 0.42, 0.15, gates=(0,), source_to=base, drain_to=base + 3.22)
    high = c.mos(x, base + 2.8, 1, 0.84, 0.15, pmos=True, flip=True, gates=(0,), source_to=base + 4.5, drain_to=base + 1.0)
    c.tap(x - 0.1, base + 4.3, x + 1.4, base + 4.71, ntype=True)
    c.box("nwell", x - 0.9, base + 2.3, x + 1.7, base + 5.0)
    gate = low["pads"][0][0]
    c.vline("met1", gate, low["pads"][0][1], high["pads"][0][1], 0.32)
    drain = low["D"][0]
    c.via1(gate, base + 1.9)
    c.via1(drain, base + 3.1)
    return (gate, base + 1.9), (drain, base + 3.1)


def feed(c, x0, y, x1):
    """met2 from a via1 at x0 to a met3 riser at x1."""
    c.box("met2", min(x0, x1) - 0.15, y - 0.15, max(x0, x1) + 0.15, y + 0.15)
    c.via2(x1, y)


def tail(c, x):
    """The tail block from x: risers, ladder and inverters, then the tail transistor, its filter and its cap."""
    risers = {}
    for k in range(4):
        risers[f"band{k}_b"] = (x + 0.8 * k, BIT_TRACK + k)
        risers[f"tap{k + 1}"] = (x + 0.8 * (4 + k), TAP_TRACK + k)
        risers[f"band{k}"] = (x + 0.8 * (8 + k), BAND_TRACK + k)

    # ladder
    ladder_x = x + 11.1
    base = 20.0
    ends = {}
    for k, (low, high, length) in enumerate(LADDER):
        rx = ladder_x + 2.2 * k
        bottom, top = c.resistor(rx, base, 0.35, length)
        low_end, high_end = (low, high) if k % 2 == 0 else (high, low)
        ends.setdefault(low_end, []).append((rx, (bottom[1] + bottom[3]) / 2))
        ends.setdefault(high_end, []).append((rx, (top[1] + top[3]) / 2))
    for net in ("tap1", "tap3"):
        (xa, ya), (xb, yb) = ends[net]
        c.vline("met1", xa, ya, max(ya, yb), 0.25)
        c.vline("met1", xb, yb, max(ya, yb), 0.25)
        c.hline("met1", xa, xb, max(ya, yb), 0.3)
    for net in ("tap2", "tap4"):
        (xa, ya), (xb, _) = ends[net]
        c.hline("met1", xa - 0.125, xb + 0.125, ya, 0.3)
    feeds = {"tap1": (ends["tap1"][0][0], base + 19.3), "tap2": (ends["tap2"][0][0], base - 0.5),
             "tap3": (ends["tap3"][0][0], base + 22.3), "tap4": (ends["tap4"][0][0], base - 1.6)}
    for net, (fx, fy) in feeds.items():
        c.via1(fx, fy)
        feed(c, fx, fy, risers[net][0])

    # band inverters, vss from the axis strap, vdd on the right
    inverter_x = x + 12.0
    for k in range(4):
        base_k = -8.0 - 6.0 * k
        (gx, gy), (dx, dy) = inverter(c, inverter_x, base_k)
        feed(c, gx, gy, risers[f"band{k}"][0])
        feed(c, dx, dy, risers[f"band{k}_b"][0])
        c.via1(inverter_x + 2.5, base_k + 4.5)
        c.box("met1", inverter_x + 1.4, base_k + 4.35, inverter_x + 2.5, base_k + 4.65)
    c.vline("met1", inverter_x - 0.45, -8.0 - 18.0, 0.0, 0.3)
    c.vline("met2", inverter_x + 2.5, -8.0 - 18.0 + 4.5, -3.5, 0.3)

    # risers to the outer tracks, each one from its lowest feed
    lowest = {f"band{k}": -8.0 - 6.0 * k + 1.9 for k in range(4)}
    for net, (rx, row) in risers.items():
        reach = lowest.get(net, -outer(row))
        c.vline("met3", rx, reach - 0.2, outer(row) + 0.2, 0.4)
        c.via2(rx, outer(row))
        if reach == -outer(row):
            c.via2(rx, reach)
        if net.startswith("band") and not net.endswith("_b"):
            c.label("met3", net, rx - 0.2, outer(row) - 1.0, rx + 0.2, outer(row) - 0.5)

    # tail transistor rows and the mirror reference row on top, sources to vdd strips
    xt = ladder_x + 13.5
    bottoms, straps, width = rows(c, xt, -36.0, 25, 5, 1.0, 9, 7.3, 0.95)
    reference = bottoms[-1] + 7.3
    [reference], [reference_bar], _ = rows(c, xt, reference, 5, 5, 1.0, 1, 7.3, 0.95)
    supply, drain, gate, bias = xt - 0.8, xt - 1.6, xt + width + 0.8, xt + width + 1.6
    for b in bottoms + [reference]:
        c.hline("met1", supply, xt, b - 0.795, 0.32)
        c.via1(supply, b - 0.795)
    for b, bar in zip(bottoms, straps):
        c.hline("met1", drain, xt, b + 5.94, 0.32)
        c.stack(drain, b + 5.94)
        c.hline("met2", xt + 0.5, gate + 0.2, bar, 0.32)
        c.via2(gate, bar)
    c.hline("met2", xt + 0.5, bias + 0.2, reference_bar, 0.32)
    c.via2(bias, reference_bar)
    c.via1(xt + 1.0, reference + 5.94)
    c.box("met2", xt + 0.84, reference_bar, xt + 1.16, reference + 5.94)
    c.vline("met2", supply, -67.15, ends["vdd"][0][1] + 0.15, 0.3)
    c.label("met2", "vdd", supply - 0.15, reference - 2.0, supply + 0.15, reference - 1.0)
    c.vline("met3", drain, -45.2, bottoms[-1] + 6.14, 0.4)
    c.vline("met3", gate, -14.95, straps[-1] + 0.2, 0.4)
    c.vline("met3", bias, -61.2, reference_bar + 0.2, 0.4)
    c.label("met3", "ib", bias - 0.2, reference_bar - 3.0, bias + 0.2, reference_bar - 2.0)

    # lct up to its met5 pad for the coil
    c.via3(drain, -45.0)
    c.via4(drain, -45.0)
    c.around("met5", (drain, -45.0), 1.5)
    c.label("met5", "lct", drain - 1.5, -46.5, drain + 1.5, -43.5)

    # ladder ends: lct under the tail rows, vdd beside them
    (lx, ly), = ends["lct"]
    c.vline("met1", lx, ly, base - 4.0, 0.25)
    c.via1(lx, base - 4.0)
    feed(c, lx, base - 4.0, drain)
    (vx, vy), = ends["vdd"]
    c.via1(vx, vy)
    c.box("met2", vx - 0.15, vy - 0.15, supply, vy + 0.15)
    c.box("met2", inverter_x + 2.35, -3.65, supply, -3.35)

    # gate filter resistor from ib to tail_gate, and its bypass switch
    filter_x = bias + 1.4
    low, high = bent(c, filter_x, -60.0, 9, leg_for(400, 9))
    c.via1(*low)
    c.box("met2", bias - 0.15, low[1] - 0.15, low[0], low[1] + 0.15)
    c.via2(bias, low[1])
    c.via1(*high)
    c.box("met2", gate - 0.15, high[1] - 0.15, high[0], high[1] + 0.15)
    c.via2(gate, high[1])
    switch_x = filter_x + 1.0
    bypass = c.mos(switch_x, -8.0, 2, 4, 0.15, gates=(0, 1), source_to=-8.8, drain_to=-3.0)
    c.hline("met1", bypass["S"][0] - 0.13, bypass["S"][-1] + 0.13, -8.95, 0.32)
    c.via1(bypass["S"][0], -8.95)
    c.hline("met2", bias - 0.15, bypass["S"][0], -8.95, 0.32)
    c.via2(bias, -8.95)
    c.via1(bypass["D"][0], -3.15)
    c.hline("met2", gate - 0.15, bypass["D"][0], -3.15, 0.32)
    c.via2(gate, -3.15)
    pads = [px for px, _ in bypass["pads"]]
    for px in pads:
        c.via1(px, -3.665)
    c.box("met2", pads[0] - 0.16, -3.815, pads[-1] + 2.0, -3.515)
    c.label("met2", "tail_fast", pads[-1] + 1.0, -3.815, pads[-1] + 2.0, -3.515)
    c.tap(switch_x + 3.0, -8.0, switch_x + 3.41, -4.0, metal=False)

    # gate capacitor rows, sources and drains on vdd strips
    xc = xt + width + 12.5
    cap_bottoms, cap_straps, cap_width = rows(c, xc, -65.05, 10, 20, 4.0, 6, 21.85, None)
    right = xc + cap_width + 0.8
    for b in cap_bottoms + [cap_bottoms[-1] + 21.85]:
        c.hline("met1", xc + cap_width, right, b - 0.795, 0.32)
        c.via1(right, b - 0.795)
    # The cap rows have their own gate riser, since their straps come too near the tail rows' at the shared one.
    own = xc - 1.0
    for bar in cap_straps:
        c.hline("met2", own - 0.2, xc + 1.0, bar, 0.32)
        c.via2(own, bar)
    c.vline("met3", own, min(cap_straps) - 0.2, max(cap_straps) + 0.2, 0.4)
    c.hline("met2", gate - 0.2, own, min(cap_straps), 0.32)
    c.via2(gate, min(cap_straps))
    c.vline("met3", gate, min(cap_straps) - 0.2, -14.0, 0.4)
    c.vline("met2", right, -67.15, cap_bottoms[-1] + 21.85 - 0.64, 0.3)
    c.box("met2", supply - 0.15, -67.15, right + 0.15, -66.85)
    return risers, right

def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("vco")
    c = Mirrored(layout, cell)

    # bank
    start = 5.0
    bits = bank_order()
    for n, bit in enumerate(bits):
        unit(c, start + n * UNIT_PITCH, bit, swap=n % 2 == 1)
    bank_end = start + len(bits) * UNIT_PITCH

    # varactor slices
    for n, (tap, count) in enumerate(SLICES):
        slice_(c, bank_end + n * SLICE_PITCH, TAP_TRACK + n, count)
    slices_end = bank_end + len(SLICES) * SLICE_PITCH
    c.box("met2", bank_end, -0.4, slices_end, 0.4)
    c.label("met2", "vctrl", slices_end - 1.0, -0.4, slices_end, 0.4)

    # fixed capacitor, one half in each column
    # The two bottom-plate straps cross the axis side by side, so the ln half is the lp half
    # turned by 180 degrees, with its strap at the far end of the column.
    left = slices_end + 0.75
    fixed(c, left, left + 0.5)
    with c.mirror():
        fixed(c, left, left + FIXED - 0.5 - FIXED_STRAP)
    fixed_end = slices_end + FIXED + 1.5

    # pair, and the spines from the bank to the pair
    pair_x = fixed_end + 2.0
    width = pair(c, pair_x)
    pair_end = pair_x + width + 2.0
    c.halves(lambda: c.box("met5", start, SPINE[0], pair_end, SPINE[1]))
    c.label("met5", "lp", pair_end - 3.0, SPINE[0], pair_end, SPINE[1])
    with c.mirror():
        c.label("met5", "ln", pair_end - 3.0, SPINE[0], pair_end, SPINE[1])

    # band tracks to the switch gates, up to the outer band tracks at the bank's far end
    for k, y in enumerate(SEL_Y):
        c.box("met2", 0.5, y - 0.15, bank_end, y + 0.15)
        rx = 1.0 + 0.8 * k
        c.vline("met3", rx, y - 0.2, outer(BAND_TRACK + k) + 0.2, 0.4)
        c.via2(rx, y)
        c.via2(rx, outer(BAND_TRACK + k))

    # tail block, and the outer tracks from its risers
    risers, right = tail(c, pair_end + 1.0)
    for k in range(4):
        rx, row = risers[f"band{k}_b"]
        c.halves(lambda: c.hline("met2", start, rx + 0.2, outer(row), 0.3))
        rx, row = risers[f"band{k}"]
        c.hline("met2", 0.5, rx + 0.2, outer(row), 0.3)
    for n in range(len(SLICES)):
        rx, row = risers[SLICES[n][0]]
        c.halves(lambda: c.hline("met2", bank_end + n * SLICE_PITCH + 10.0, rx + 0.2, outer(row), 0.3))

    # vss along the axis from the pair to the inverters
    c.hline("met1", pair_x + width, pair_end + 13.0, 0.0, 0.6)
    c.label("met1", "vss", pair_end + 2.0, -0.3, pair_end + 3.0, 0.3)

    cell.transform(db.Trans(db.Trans.R90))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
