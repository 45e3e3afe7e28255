# refcore layout

import os
import sys

import klayout.db as db

# fets as (W, L, fingers) in um, one entry for both devices of a matched pair
FETS = {
    "xm1": (182, 0.25, 2),
    "xm3": (200, 0.25, 4),
    "xm2": (20, 0.5, 1),
    "xmx": (0.42, 0.15, 1),
    "xmc": (20, 0.35, 1),
    "xmpd": (20, 1, 1),
    "xmpb": (285, 1, 5),
    "xmpe": (45, 1, 1),
    "xmpf": (104, 1, 2),
    "xmpoff": (0.84, 0.15, 1),
    "xmpipd": (0.84, 0.15, 1),
    "xmnipd": (0.42, 0.15, 1),
}

# res_high_po_1p41 lengths of the source degeneration
DEGENERATION_WIDTH = 1.41
DEGENERATION = {"xrpd": 93, "xrpe": 40.42, "xrpb": 9.5, "xrpf": 18.49}

# res_high_po_5p73 lengths of the divider, the dummy load and the base lift
TAP_UNIT = 3.41
TOP_UNIT = 17.04
TAP_UNITS = 15
LOAD_TAP_UNITS = 7
TOP_UNITS = 8
LIFT = 19.5

# cap_mim_m3_1 sides
MILLER_SIDE = 8
EMITTER_SIDE = 42

# pnp array, in units
ARRAY = 11
CENTRE = range(4, 7)

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "dnwell": (64, 18), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "hvtp": (78, 44), "rpm": (86, 20), "polyres": (66, 13),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "met4_label": (71, 5),
}
CUT = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via": 0.17, "via2": 0.2, "via3": 0.2}
PNP_GDS = "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W0p68L0p68.gds"
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.pnp_cell = None

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def label(self, text, x, y, layer):
        self.top.shapes(self.index[layer + "_label"]).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, cut, x0, y0, x1, y1):
        """Centre an array of cuts in a box and return the array's extent."""
        size, space = CUT[cut], CUT_SPACE[cut]
        nx = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
        ny = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
        wx, wy = nx * size + (nx - 1) * space, ny * size + (ny - 1) * space
        sx, sy = snap((x0 + x1 - wx) / 2), snap((y0 + y1 - wy) / 2)
        for i in range(nx):
            for j in range(ny):
                cx, cy = sx + i * (size + space), sy + j * (size + space)
                self.box(cut, cx, cy, cx + size, cy + size)
        return sx, sy, sx + wx, sy + wy

    def via(self, x, y, lower, upper):
        """One cut between neighbouring metals, with pads on both."""
        cut = {("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}[(lower, upper)]
        half = CUT[cut] / 2
        pad = half + {"via": 0.085, "via2": 0.085, "via3": 0.09}[cut]
        self.box(cut, x - half, y - half, x + half, y + half)
        for layer in (lower, upper):
            grow = 0.25 if layer == "met3" else pad
            self.box(layer, x - grow, y - grow, x + grow, y + grow)

    def wire(self, layer, x0, y0, x1, y1, width):
        h = width / 2
        self.box(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)

    # devices

    def contact_column(self, x0, y0, x1, y1):
        """licon, li, mcon and met1 over a vertical strip; returns the mcon extent."""
        c = self.cuts("licon", x0, y0, x1, y1)
        self.box("li", c[0], c[1] - 0.08, c[2], c[3] + 0.08)
        return self.cuts("mcon", c[0], c[1], c[2], c[3])

    def mos(self, x, y, finger_w, l, fingers, implant, marks=(), dummies=False, mirror=False):
        """Fingers on shared diffusion. Sources (even columns) join on a met1 bar
        below, drains on a bar above, and the gates on an li bar with a met1
        pad at the left end (the right end if mirror). Dummies add a gate at
        each end, tied with its outer column to the sources. Returns pin
        positions and the outline."""
        # Wider fingers fall outside the kit's largest model bin, so stop rather than draw them.
        if finger_w > 100:
            raise ValueError(f"a finger of {finger_w:.2f} um is wider than the model's 100 um bin")
        sd = 0.42
        extra = 1 if dummies else 0
        gates = fingers + 2 * extra
        length = gates * l + (gates + 1) * sd
        self.box("diff", x, y, x + length, y + finger_w)
        self.box(implant, x - 0.125, y - 0.125, x + length + 0.125, y + finger_w + 0.125)
        gate_y = y + finger_w + 0.25
        bottom, top = y - 0.6, gate_y + 0.78

        # active gates and their bar
        for k in range(extra, gates - extra):
            gx = x + sd + k * (l + sd)
            self.box("poly", gx, y - 0.13, gx + l, gate_y + 0.33)
        bar0, bar1 = x + sd + extra * (l + sd), x + length - sd - extra * (l + sd)
        if bar1 - bar0 < 0.37:
            bar0, bar1 = (bar0 + bar1) / 2 - 0.185, (bar0 + bar1) / 2 + 0.185
        self.box("poly", bar0, gate_y, bar1, gate_y + 0.33)
        for mark in marks:
            self.box(mark, x + sd - 0.18, y - 0.18, x + length - sd + 0.18, y + finger_w + 0.18)
        c = self.cuts("licon", bar0 + 0.05, gate_y + 0.08, bar1 - 0.05, gate_y + 0.25)
        self.box("npc", c[0] - 0.1, c[1] - 0.1, c[2] + 0.1, c[3] + 0.1)
        if mirror:
            self.box("li", c[0] - 0.08, gate_y + 0.08, x + length + 0.9, gate_y + 0.25)
            m = self.cuts("mcon", x + length + 0.73, gate_y + 0.08, x + length + 0.9, gate_y + 0.25)
        else:
            self.box("li", x - 0.9, gate_y + 0.08, c[2] + 0.08, gate_y + 0.25)
            m = self.cuts("mcon", x - 0.9, gate_y + 0.08, x - 0.73, gate_y + 0.25)
        self.box("met1", m[0] - 0.06, m[1] - 0.12, m[2] + 0.06, m[3] + 0.12)

        # dummy gates, contacted below the diffusion and tied to the source bar
        for k in ((0, gates - 1) if dummies else ()):
            gx = x + sd + k * (l + sd)
            cx = gx + l / 2
            self.box("poly", gx, y - 0.3, gx + l, y + finger_w + 0.13)
            self.box("poly", cx - 0.165, y - 0.51, cx + 0.165, y - 0.17)
            self.box("licon", cx - 0.085, y - 0.42, cx + 0.085, y - 0.25)
            self.box("npc", cx - 0.185, y - 0.52, cx + 0.185, y - 0.15)
            self.box("li", cx - 0.085, y - 0.51, cx + 0.085, y - 0.17)
            self.box("mcon", cx - 0.085, y - 0.42, cx + 0.085, y - 0.25)
            self.box("met1", gx - sd / 2 - 0.115, bottom, gx + l + sd / 2 + 0.115, y - 0.1)

        # source and drain columns
        for k in range(gates + 1):
            cx = x + k * (l + sd) + sd / 2
            m = self.contact_column(cx - 0.085, y + 0.06, cx + 0.085, y + finger_w - 0.06)
            if dummies and k in (0, gates) or (k - extra) % 2 == 0:
                self.box("met1", cx - 0.115, bottom, cx + 0.115, m[3] + 0.06)
            else:
                self.box("met1", cx - 0.115, m[1] - 0.06, cx + 0.115, top)
        self.box("met1", x, bottom - 0.34, x + length, bottom)
        self.box("met1", x, top, x + length, top + 0.34)
        if mirror:
            return {"G": (x + length + 0.815, gate_y + 0.165), "S": (x + length, bottom - 0.17), "D": (x, top + 0.17),
                    "x0": x, "x1": x + length + 1.0, "y0": bottom - 0.34, "y1": top + 0.34}
        return {"G": (x - 0.815, gate_y + 0.165), "S": (x, bottom - 0.17), "D": (x + length, top + 0.17),
                "x0": x - 1.0, "x1": x + length, "y0": bottom - 0.34, "y1": top + 0.34}

    def tap(self, x, y, width, height, implant):
        """A tap strip with its contacts up to met1; returns the centre."""
        self.box("tap", x, y, x + width, y + height)
        self.box(implant, x - 0.125, y - 0.125, x + width + 0.125, y + height + 0.125)
        c = self.cuts("licon", x + 0.12, y + 0.12, x + width - 0.12, y + height - 0.12)
        if height > width:
            self.box("li", c[0], c[1] - 0.08, c[2], c[3] + 0.08)
        else:
            self.box("li", c[0] - 0.08, c[1], c[2] + 0.08, c[3])
        m = self.cuts("mcon", c[0], c[1], c[2], c[3])
        self.box("met1", m[0] - 0.06, m[1] - 0.06, m[2] + 0.06, m[3] + 0.06)
        return ((m[0] + m[2]) / 2, (m[1] + m[3]) / 2)

    def res_high_po(self, x, y, width, length):
        """Vertical res_high_po with slotted heads; pin A at the bottom, B at the top."""
        head = 2.08
        total = length + 2 * head
        self.box("poly", x, y, x + width, y + total)
        self.box("polyres", x, y + head, x + width, y + head + length)
        self.box("rpm", x - 0.46, y - 0.2, x + width + 0.46, y + total + 0.2)
        self.box("psdm", x - 0.11, y - 0.11, x + width + 0.11, y + total + 0.11)
        self.box("npc", x - 0.095, y - 0.095, x + width + 0.095, y + total + 0.095)
        pins = {"x0": x - 0.46, "x1": x + width + 0.46}
        slots = max(1, int((width - 0.16 + 0.52) // 0.71))
        span = slots * 0.19 + (slots - 1) * 0.52
        for name, y0 in (("A", y + 0.08), ("B", y + head + length)):
            sx = x + (width - span) / 2
            for i in range(slots):
                self.box("licon", sx + i * 0.71, y0, sx + i * 0.71 + 0.19, y0 + 2.0)
            self.box("li", x, y0 - 0.08, x + width, y0 + 2.08)
            m = self.cuts("mcon", x + 0.06, y0 + 0.06, x + width - 0.06, y0 + 1.94)
            self.box("met1", m[0] - 0.06, m[1] - 0.03, m[2] + 0.06, m[3] + 0.03)
            pins[name] = (x + width / 2, y0 + 1.0)
        return pins

    def mim(self, x, y, width, length):
        """cap_mim_m3_1: met3 bottom plate with a strip on the right, capm top
        plate reached by via3 on met4."""
        self.box("met3", x - 0.14, y - 0.14, x + width + 1.6, y + length + 0.14)
        self.box("capm", x, y, x + width, y + length)
        c = self.cuts("via3", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
        self.box("met4", c[0] - 0.065, c[1] - 0.065, c[2] + 0.065, c[3] + 0.065)
        return {"top": ((c[0] + c[2]) / 2, c[1]), "bottom": (x + width + 1.0, y + 0.5),
                "x0": x - 0.14, "x1": x + width + 1.6}

    def pnp(self, x, y):
        if self.pnp_cell is None:
            kit = db.Layout()
            kit.read(os.path.join(os.environ["PDK_ROOT"], PNP_GDS))
            self.pnp_cell = self.layout.create_cell(kit.top_cell().name)
            self.pnp_cell.copy_tree(kit.top_cell())
        self.top.insert(db.DCellInstArray(self.pnp_cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return (x + 1.99, y + 1.99)




class Channel:
    """Horizontal met3 rails, one a net. Pins below reach their rail on a met2
    stub, pins above on a met4 stub. Stubs are collected while the rows are
    placed and drawn by finish, once the channel has its place."""

    def __init__(self, drawing, nets, pitch=0.9):
        self.drawing = drawing
        self.nets = nets
        self.pitch = pitch
        self.routes = []
        self.span = {}
        self.stubs = {"below": [], "above": []}

    def place(self, y0):
        self.rail_y = {net: y0 + (i + 0.5) * self.pitch for i, net in enumerate(self.nets)}
        self.top = y0 + len(self.nets) * self.pitch

    def _use(self, net, x, side):
        if net not in self.nets:
            raise ValueError(f"{net} has no rail")
        for other in self.stubs[side]:
            if abs(other - x) < 0.7:
                raise ValueError(f"stub of {net} at x={x:.3f} is too close to one at x={other:.3f}")
        self.stubs[side].append(x)
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def up(self, net, pin):
        """A met1 pin below the channel."""
        self._use(net, pin[0], "below")
        self.routes.append((net, pin, "up"))

    def down(self, net, pin, layer="met1"):
        """A pin above the channel on met1, met3 (a MIM plate) or met4."""
        self._use(net, pin[0], "above")
        self.routes.append((net, pin, layer))

    def finish(self, ports):
        d = self.drawing
        for net, (x, y), kind in self.routes:
            rail = self.rail_y[net]
            if kind == "up":
                d.via(x, y, "met1", "met2")
                d.wire("met2", x, y, x, rail, 0.33)
                d.via(x, rail, "met2", "met3")
                continue
            if kind == "met1":
                d.via(x, y, "met1", "met2")
                d.via(x, y, "met2", "met3")
            if kind in ("met1", "met3"):
                d.via(x, y, "met3", "met4")
            d.wire("met4", x, y, x, rail, 0.38)
            d.via(x, rail, "met3", "met4")
        for net, (low, high) in self.span.items():
            y = self.rail_y[net]
            d.wire("met3", low - 0.3, y, high + 0.3, y, 0.5)
            if net in ports:
                d.label(net, low, y, "met3")


def isolated_well(d, x0, y0, x1, y1):
    """Deep n-well with its n-well ring; returns the ring's tap position."""
    d.box("dnwell", x0, y0, x1, y1)
    inner, outer = 1.03, 0.4
    d.box("nwell", x0 - outer, y0 - outer, x0 + inner, y1 + outer)
    d.box("nwell", x1 - inner, y0 - outer, x1 + outer, y1 + outer)
    d.box("nwell", x0 - outer, y0 - outer, x1 + outer, y0 + inner)
    d.box("nwell", x0 - outer, y1 - inner, x1 + outer, y1 + outer)
    return d.tap(x0 - 0.1, y0 + 1.0, 0.41, 2.0, "nsdm")


def guard_ring(d, x0, y0, x1, y1, implant, rungs=(), pad=True):
    """A tap ring on li, with one met1 pad in the middle of its right side
    unless pad is false. Rungs are extra tap columns across the ring at the
    given x."""
    w = 0.41
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)]
    sides += [(rx, y0 + w, rx + w, y1 - w) for rx in rungs]
    for bx0, by0, bx1, by1 in sides:
        d.box("tap", bx0, by0, bx1, by1)
        d.cuts("licon", bx0 + 0.12, by0 + 0.12, bx1 - 0.12, by1 - 0.12)
        d.box("li", bx0, by0, bx1, by1)
    d.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    d.box(implant, x0 - 0.125, y1 - w - 0.125, x1 + 0.125, y1 + 0.125)
    for rx in [x0, x1 - w] + list(rungs):
        d.box(implant, rx - 0.125, y0 - 0.125, rx + w + 0.125, y1 + 0.125)
    if not pad:
        return None
    ym = (y0 + y1) / 2
    m = d.cuts("mcon", x1 - w + 0.12, ym - 0.085, x1 - 0.12, ym + 0.085)
    d.box("met1", m[0] - 0.06, m[1] - 0.06, m[2] + 0.06, m[3] + 0.06)
    return ((m[0] + m[2]) / 2, ym)


def pnp_array(d, ch, x, y):
    """Common-centroid pnp array: the 1x units on EH in the centre 3x3, the 8x
    units on EL around them and a ring of dummies outside, all with the base on
    T0. Each row has met2 tracks for T0, EL and EH, which end on met1 buses at
    the sides (T0 left, EL right). The EH tracks join on a met3 spine in the
    centre column, which leaves the array at its top."""
    pitch = 3.72
    last = ARRAY - 1
    bus_left, bus_right = x - 1.3, x + last * pitch + 3.98 + 1.2
    base, emitter, centre = 1.125, 1.99, 2.95

    # units, base contacts and emitter taps
    for row in range(ARRAY):
        oy = y + row * pitch
        for col in range(ARRAY):
            ox = x + col * pitch
            d.pnp(ox, oy)
            d.box("mcon", ox + base - 0.085, oy + base - 0.085, ox + base + 0.085, oy + base + 0.085)
            d.via(ox + base, oy + base, "met1", "met2")
            if row in (0, last) or col in (0, last):
                d.box("li", ox + 1.2, oy + 1.905, ox + 1.7, oy + 2.075)
            elif row in CENTRE and col in CENTRE:
                d.wire("met1", ox + emitter, oy + emitter, ox + emitter, oy + centre, 0.26)
                d.via(ox + emitter, oy + centre, "met1", "met2")
            else:
                d.via(ox + emitter, oy + emitter, "met1", "met2")

        # row tracks
        d.wire("met2", bus_left, oy + base, x + last * pitch + base, oy + base, 0.3)
        d.via(bus_left, oy + base, "met1", "met2")
        if row not in (0, last):
            d.wire("met2", x + pitch + emitter, oy + emitter, bus_right, oy + emitter, 0.3)
            d.via(bus_right, oy + emitter, "met1", "met2")
        if row in CENTRE:
            d.wire("met2", x + CENTRE[0] * pitch + emitter, oy + centre, x + CENTRE[-1] * pitch + emitter, oy + centre, 0.3)

    # buses and the EH spine
    top = y + last * pitch + 3.98 + 0.9
    d.wire("met1", bus_left, y + base, bus_left, top, 0.4)
    d.wire("met1", bus_right, y + pitch + emitter, bus_right, top, 0.4)
    spine = x + CENTRE[1] * pitch + emitter
    for row in CENTRE:
        d.via(spine, y + row * pitch + centre, "met2", "met3")
    d.wire("met3", spine, y + CENTRE[0] * pitch + centre, spine, top, 0.4)
    d.via(spine, top, "met2", "met3")
    ch.up("T0", (bus_left, top))
    ch.up("EL", (bus_right, top))
    ch.up("EH", (spine, top))

    # guard ring, and li bridges from the collector rings to it
    size = last * pitch + 3.98
    gap = 2.6
    for col in range(ARRAY):
        cx = x + col * pitch + emitter
        d.box("li", cx - 0.25, y - gap + 0.2, cx + 0.25, y + 0.4)
        d.box("li", cx - 0.25, y + size - 0.4, cx + 0.25, y + size + gap - 0.2)
    ch.up("VSS", guard_ring(d, x - gap, y - gap, x + size + gap, y + size + gap, "psdm"))
    return x + size + gap


def follower_island(d, ch, x, y):
    """M1 and M3 of both follower cells in one deep n-well, mirrored about an
    n-well strip that splits it into a p-well a cell. Each p-well has its own
    body ring, joined to the sources of M1 and M3 along its lower side."""
    w1, l1, n1 = FETS["xm1"]
    w3, l3, n3 = FETS["xm3"]
    sd = 0.42
    len1 = (n1 + 2) * l1 + (n1 + 3) * sd
    len3 = (n3 + 2) * l3 + (n3 + 3) * sd
    well = 1.8 + len3 + 2.5 + len1 + 0.8
    fy = y + 3.0
    top = fy + max(w1 / n1, w3 / n3) + 0.25 + 1.12
    y1 = top + 2.0

    # high cell, gate pads to the left
    ring_h = x + 1.2
    m3h = d.mos(ring_h + 1.8, fy, w3 / n3, l3, n3, "nsdm", marks=("lvtn",), dummies=True)
    m1h = d.mos(ring_h + 1.8 + len3 + 2.5, fy, w1 / n1, l1, n1, "nsdm", marks=("lvtn",), dummies=True)

    # splitting strip
    strip = ring_h + well + 0.17
    d.box("nwell", strip, y - 0.4, strip + 2.06, y1 + 0.4)
    split_tap = d.tap(strip + 0.825, y + 3.0, 0.41, 2.0, "nsdm")

    # low cell, mirrored
    ring_l = strip + 2.06 + 0.17
    m1l = d.mos(ring_l + 0.8, fy, w1 / n1, l1, n1, "nsdm", marks=("lvtn",), dummies=True, mirror=True)
    m3l = d.mos(ring_l + 0.8 + len1 + 2.5, fy, w3 / n3, l3, n3, "nsdm", marks=("lvtn",), dummies=True, mirror=True)

    # body rings joined to the sources
    for ring, m1, m3 in ((ring_h, m1h, m3h), (ring_l, m1l, m3l)):
        guard_ring(d, ring, y + 1.2, ring + well, y1 - 1.2, "psdm", pad=False)
        m = d.cuts("mcon", ring + 1.3, y + 1.32, ring + well - 1.3, y + 1.49)
        d.box("met1", m[0] - 0.06, m[1] - 0.06, m[2] + 0.06, m1["y0"] + 0.34)

    x1 = ring_l + well + 1.2
    ch.up("VDD", isolated_well(d, x, y, x1, y1))
    ch.up("VDD", split_tap)
    for side, m1, m3 in (("h", m1h, m3h), ("l", m1l, m3l)):
        out, gate, node, d3 = {"h": ("VBEH", "EH", "XH", "D3H"), "l": ("VBEL", "EL", "XL", "D3L")}[side]
        ch.up(gate, m3["G"])
        ch.up(d3, m3["D"])
        ch.up(gate, m1["G"])
        ch.up(out, m1["S"])
        ch.up(node, m1["D"])
    return x1 + 0.4


def mos_group(d, ch, x, y, devices, polarity):
    """A row of fets inside one guard ring: nfets on VSS in the substrate,
    reaching the channel above, or pfets in an n-well on VDD, reaching it
    below."""
    implant, ring, supply = ("nsdm", "psdm", "VSS") if polarity == "n" else ("psdm", "nsdm", "VDD")
    route = ch.up if polarity == "n" else ch.down
    start = x
    top = y
    rungs = []
    for net_d, net_g, net_s, (w, l, fingers), marks in devices:
        m = d.mos(x + 2.0, y + 2.0, w / fingers, l, fingers, implant, marks=marks)
        route(net_g, m["G"])
        route(net_s, m["S"])
        route(net_d, m["D"])
        top = max(top, m["y1"])
        x = m["x1"] + 1.0
        rungs.append(m["x1"] + 0.7)

    # Rungs between neighbours hold the tall fingers within 15 um of a tap (LU.3).
    route(supply, guard_ring(d, start, y, x + 1.0, top + 1.0, ring, rungs=rungs[:-1]))
    if polarity == "p":
        d.box("nwell", start - 0.3, y - 0.3, x + 1.3, top + 1.3)
        return x + 1.3
    return x + 1.0


def string(d, route, x, y, chain, nets):
    """Series res_high_po_5p73 units, alternately flipped so that neighbours
    join head to head on met1, with a shorted dummy at each end. Each net
    with a rail gets one stub."""
    pitch = 5.73 + 0.92 + 0.9
    heads = []
    for k, (low, high, length) in enumerate(chain, start=1):
        r = d.res_high_po(x + k * pitch, y, 5.73, length)
        bottom, top = (low, high) if k % 2 else (high, low)
        heads.append({"A": (bottom, r["A"]), "B": (top, r["B"])})

    # joins, bent through the gap where the heads differ in height
    for k in range(len(heads) - 1):
        side = "B" if k % 2 == 0 else "A"
        (_, (xa, ya)), (_, (xb, yb)) = heads[k][side], heads[k + 1][side]
        xm = (xa + xb) / 2
        d.wire("met1", xa, ya, xm, ya, 0.6)
        d.wire("met1", xm, ya, xm, yb, 0.6)
        d.wire("met1", xm, yb, xb, yb, 0.6)

    stubbed = set()
    for head in heads:
        for side, offset in (("A", -1.5), ("B", 1.5)):
            net, (hx, hy) = head[side]
            if net in nets and net not in stubbed:
                route(net, (hx + offset, hy))
                stubbed.add(net)

    # dummies at both ends, shorted to VSS, and a guard ring around the string
    route("VSS", guard_ring(d, x - 1.5, y - 1.5, x + (len(chain) + 2) * pitch - 0.5,
                            y + max(length for _, _, length in chain) + 4.16 + 1.5, "psdm"))
    for k in (0, len(chain) + 1):
        r = d.res_high_po(x + k * pitch, y, 5.73, 4.0)
        cx = r["A"][0]
        d.wire("met1", cx - 2.0, r["A"][1], cx - 2.0, r["B"][1], 0.4)
        d.wire("met1", cx - 2.0, r["A"][1], cx, r["A"][1], 0.4)
        d.wire("met1", cx - 2.0, r["B"][1], cx, r["B"][1], 0.4)
        route("VSS", (cx - 2.0, r["B"][1]))
    return x + (len(chain) + 2) * pitch + 1.0


def resistors(d, ch, x, y, units):
    """Vertical res_high_po_1p41 units; each head reaches its stub on a met1 tab."""
    half = DEGENERATION_WIDTH / 2
    tab = half + 0.6
    pitch = DEGENERATION_WIDTH + 2.6
    for k, (low, high, length) in enumerate(units):
        cx = x + k * pitch + half
        r = d.res_high_po(cx - half, y, DEGENERATION_WIDTH, length)
        d.wire("met1", cx, r["A"][1], cx - tab, r["A"][1], 0.3)
        d.wire("met1", cx, r["B"][1], cx + tab, r["B"][1], 0.3)
        ch.down(low, (cx - tab, r["A"][1]))
        ch.down(high, (cx + tab, r["B"][1]))
    return x + len(units) * pitch


def capacitor(d, ch, x, y, side, net_top, net_bottom):
    c = d.mim(x, y, side, side)
    ch.down(net_top, c["top"], layer="met4")
    ch.down(net_bottom, c["bottom"], layer="met3")
    return c["x1"] + 1.0


def chain(nets, lengths):
    return [(nets[k], nets[k + 1], length) for k, length in enumerate(lengths)]


def build(path):
    d = Drawing("refcore")
    taps = [f"T{k}" for k in range(16)]
    # The rails of the two cells are mirrored about PD and PDB, so that neither X rail runs next to the other cell's.
    nets = ["VSS", "EL", "EH"] + taps + ["VBEH", "XH", "D3H", "PDB", "PD", "D3L", "XL", "VBEL", "IBREF",
                                         "SPD", "SPE1", "SPE8", "SPB", "SPFH", "SPFL", "VDD"]
    ch = Channel(d, nets)

    # bottom row: pnp array, follower island, substrate nfets, divider with the lift
    x = pnp_array(d, ch, 2.6, 2.6)
    x = follower_island(d, ch, x + 3.0, 0.0)
    x = mos_group(d, ch, x + 3.0, 0.0, [
        ("VBEH", "XH", "VSS", FETS["xm2"], ()), ("XH", "PD", "VSS", FETS["xmx"], ()),
        ("VBEL", "XL", "VSS", FETS["xm2"], ()), ("XL", "PD", "VSS", FETS["xmx"], ()),
        ("PDB", "PD", "VSS", FETS["xmnipd"], ())], "n")
    upper = ["T15"] + [f"RT{k}" for k in range(1, TOP_UNITS)] + ["VBEH"]
    divider = chain(["VSS"] + taps, [LIFT] + [TAP_UNIT] * TAP_UNITS) + chain(upper, [TOP_UNIT] * TOP_UNITS)
    x = string(d, ch.up, x + 3.0, 1.5, divider, nets)

    # channel above the tallest block
    ch.place(d.top.dbbox().top + 3.0)

    # top row: pfets, source resistors, capacitors and the dummy load on VBEL
    y = ch.top + 3.0
    hvt = ("hvtp",)
    x = mos_group(d, ch, 0.0, y, [
        ("IBREF", "IBREF", "SPD", FETS["xmpd"], ()), ("IBREF", "PDB", "VDD", FETS["xmpoff"], ()),
        ("EH", "IBREF", "SPE1", FETS["xmpe"], ()), ("EL", "IBREF", "SPE8", FETS["xmpe"], ()),
        ("T0", "IBREF", "SPB", FETS["xmpb"], ()),
        ("XH", "IBREF", "SPFH", FETS["xmpf"], ()), ("XL", "IBREF", "SPFL", FETS["xmpf"], ()),
        ("PDB", "PD", "VDD", FETS["xmpipd"], ()),
        ("D3H", "PD", "VDD", FETS["xmc"], hvt), ("D3L", "PD", "VDD", FETS["xmc"], hvt)], "p")
    x = resistors(d, ch, x + 2.0, y, [
        ("VDD", "SPD", DEGENERATION["xrpd"]), ("VDD", "SPE1", DEGENERATION["xrpe"]),
        ("VDD", "SPE8", DEGENERATION["xrpe"]), ("VDD", "SPB", DEGENERATION["xrpb"]),
        ("VDD", "SPFH", DEGENERATION["xrpf"]), ("VDD", "SPFL", DEGENERATION["xrpf"])])
    x = capacitor(d, ch, x + 2.0, y, MILLER_SIDE, "VBEH", "XH")
    x = capacitor(d, ch, x + 2.0, y, MILLER_SIDE, "VBEL", "XL")
    x = capacitor(d, ch, x + 2.0, y, EMITTER_SIDE, "EH", "T0")
    x = capacitor(d, ch, x + 2.0, y, EMITTER_SIDE, "EL", "T0")
    load = ["T0"] + [f"RL{k}" for k in range(1, LOAD_TAP_UNITS + TOP_UNITS)] + ["VBEL"]
    lengths = [TAP_UNIT] * LOAD_TAP_UNITS + [TOP_UNIT] * TOP_UNITS
    string(d, ch.down, x + 3.0, y + 1.5, chain(load, lengths), nets)

    ch.finish({"VDD", "VSS", "PD", "IBREF", "VBEH", "VBEL", "EH", "EL"} | set(taps))
    d.layout.write(path)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 layout/refcore.py OUT.gds", file=sys.stderr)
        return 2
    if "PDK_ROOT" not in os.environ or not os.path.isfile(os.path.join(os.environ["PDK_ROOT"], PNP_GDS)):
        print("refcore layout: the kit's pnp cell is not under $PDK_ROOT", file=sys.stderr)
        return 1
    folder = os.path.dirname(argv[0])
    if folder:
        os.makedirs(folder, exist_ok=True)
    build(argv[0])
    print(f"refcore layout: written to {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
