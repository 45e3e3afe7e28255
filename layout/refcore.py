# refcore layout

import os
import sys

import klayout.db as db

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

    def mos(self, x, y, finger_w, l, fingers, implant, marks=()):
        """Fingers on shared diffusion. Sources (even columns) join on a met1 bar
        below, drains on a bar above, and the gates on an li bar with a met1
        pad at the left end. Returns pin positions and the outline."""
        sd = 0.42
        length = fingers * l + (fingers + 1) * sd
        self.box("diff", x, y, x + length, y + finger_w)
        self.box(implant, x - 0.125, y - 0.125, x + length + 0.125, y + finger_w + 0.125)
        gate_y = y + finger_w + 0.25
        for k in range(fingers):
            gx = x + sd + k * (l + sd)
            self.box("poly", gx, y - 0.13, gx + l, gate_y + 0.33)
        bar0, bar1 = x + sd, x + length - sd
        if bar1 - bar0 < 0.37:
            bar0, bar1 = (bar0 + bar1) / 2 - 0.185, (bar0 + bar1) / 2 + 0.185
        self.box("poly", bar0, gate_y, bar1, gate_y + 0.33)
        for mark in marks:
            self.box(mark, x + sd - 0.18, y - 0.18, x + length - sd + 0.18, y + finger_w + 0.18)
        c = self.cuts("licon", bar0 + 0.05, gate_y + 0.08, bar1 - 0.05, gate_y + 0.25)
        self.box("npc", c[0] - 0.1, c[1] - 0.1, c[2] + 0.1, c[3] + 0.1)
        self.box("li", x - 0.9, gate_y + 0.08, c[2] + 0.08, gate_y + 0.25)
        m = self.cuts("mcon", x - 0.9, gate_y + 0.08, x - 0.73, gate_y + 0.25)
        self.box("met1", m[0] - 0.06, m[1] - 0.12, m[2] + 0.06, m[3] + 0.12)
        bottom, top = y - 0.6, gate_y + 0.78
        for k in range(fingers + 1):
            cx = x + k * (l + sd) + sd / 2
            m = self.contact_column(cx - 0.085, y + 0.06, cx + 0.085, y + finger_w - 0.06)
            if k % 2 == 0:
                self.box("met1", cx - 0.115, bottom, cx + 0.115, m[3] + 0.06)
            else:
                self.box("met1", cx - 0.115, m[1] - 0.06, cx + 0.115, top)
        self.box("met1", x, bottom - 0.34, x + length, bottom)
        self.box("met1", x, top, x + length, top + 0.34)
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
        # base ring to collector ring, both on VSS
        self.box("li", x + 2.9, y + 1.8, x + 3.5, y + 2.1)
        return (x + 1.99, y + 1.99)


class Channel:
    """Horizontal met3 rails, one a net. Pins below reach their rail on a met2
    stub, pins above on a met4 stub."""

    def __init__(self, drawing, y0, nets, pitch=0.9):
        self.drawing = drawing
        self.rail_y = {net: y0 + (i + 0.5) * pitch for i, net in enumerate(nets)}
        self.top = y0 + len(nets) * pitch
        self.span = {}
        self.stubs = {"below": [], "above": []}

    def _use(self, net, x, side):
        for other in self.stubs[side]:
            if abs(other - x) < 0.7:
                raise ValueError(f"stub of {net} at x={x:.3f} is too close to one at x={other:.3f}")
        self.stubs[side].append(x)
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def up(self, net, pin):
        """A met1 pin below the channel."""
        x, y = pin
        d = self.drawing
        self._use(net, x, "below")
        d.via(x, y, "met1", "met2")
        d.wire("met2", x, y, x, self.rail_y[net], 0.33)
        d.via(x, self.rail_y[net], "met2", "met3")

    def down(self, net, pin, layer="met1"):
        """A pin above the channel, on met1 or met3 (a MIM plate) or met4."""
        x, y = pin
        d = self.drawing
        self._use(net, x, "above")
        if layer == "met1":
            d.via(x, y, "met1", "met2")
            d.via(x, y, "met2", "met3")
        if layer in ("met1", "met3"):
            d.via(x, y, "met3", "met4")
        d.wire("met4", x, y, x, self.rail_y[net], 0.38)
        d.via(x, self.rail_y[net], "met3", "met4")

    def finish(self, ports):
        d = self.drawing
        for net, (low, high) in self.span.items():
            y = self.rail_y[net]
            d.wire("met3", low - 0.3, y, high + 0.3, y, 0.4)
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


def follower(d, ch, x, y, side, m1, m3):
    """M1 and M3 of one follower cell in their own p-well, body on the output.
    m1 and m3 are (total width, fingers); both stay even, so that the sources
    take the outer columns."""
    out, gate, xnode, d3 = {"h": ("VBEH", "EH", "XH", "D3H"), "l": ("VBEL", "EL", "XL", "D3L")}[side]
    a = d.mos(x + 3.0, y + 3.0, m1[0] / m1[1], 0.25, m1[1], "nsdm", marks=("lvtn",))
    b = d.mos(a["x1"] + 2.5, y + 3.0, m3[0] / m3[1], 0.25, m3[1], "nsdm", marks=("lvtn",))

    # body ring, joined to the source bars along its lower side
    # A strip below alone leaves the tops of the fingers more than 15 um from a tap (LU.2.1).
    x1, y1 = b["x1"] + 2.0, max(a["y1"], b["y1"]) + 2.0
    guard_ring(d, x + 1.2, y + 1.2, x1 - 1.2, y1 - 1.2, "psdm", pad=False)
    m = d.cuts("mcon", x + 2.5, y + 1.32, b["x1"], y + 1.49)
    d.box("met1", m[0] - 0.06, m[1] - 0.06, m[2] + 0.06, a["y0"] + 0.34)
    ring = isolated_well(d, x, y, x1, y1)
    ch.up("VDD", ring)
    ch.up(gate, a["G"])
    ch.up(out, a["S"])
    ch.up(xnode, a["D"])
    ch.up(gate, b["G"])
    ch.up(d3, b["D"])
    return b["x1"] + 2.0 + 0.4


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


def mos_group(d, ch, x, y, devices, polarity):
    """A row of fets inside one guard ring: nfets on VSS in the substrate,
    reaching the channel above, or pfets in an n-well on VDD, reaching it
    below."""
    implant, ring, supply = ("nsdm", "psdm", "VSS") if polarity == "n" else ("psdm", "nsdm", "VDD")
    route = ch.up if polarity == "n" else ch.down
    start = x
    top = y
    rungs = []
    for net_d, net_g, net_s, w, l, fingers, marks in devices:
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


def divider(d, ch, x, y, chain):
    """Series res_high_po_5p73 units, alternately flipped so that neighbours
    join head to head on met1, with a shorted dummy at each end. Each net
    that has a rail gets one stub."""
    pitch = 5.73 + 0.92 + 0.9
    heads = []
    for k, (low, high, length) in enumerate(chain, start=1):
        r = d.res_high_po(x + k * pitch, y, 5.73, length)
        bottom, top = (low, high) if k % 2 else (high, low)
        heads.append({"A": (bottom, r["A"]), "B": (top, r["B"])})
    for k in range(len(heads) - 1):
        side = "B" if k % 2 == 0 else "A"
        (_, (xa, ya)), (_, (xb, yb)) = heads[k][side], heads[k + 1][side]
        d.wire("met1", xa, ya, xb, yb, 0.6)
    stubbed = set()
    for k, head in enumerate(heads):
        for side, offset in (("A", -1.5), ("B", 1.5)):
            net, (hx, hy) = head[side]
            if net in ch.rail_y and net not in stubbed:
                ch.up(net, (hx + offset, hy))
                stubbed.add(net)

    # dummies at both ends, shorted to VSS, and a guard ring around the string
    ch.up("VSS", guard_ring(d, x - 1.5, y - 1.5, x + (len(chain) + 2) * pitch - 0.5,
                             y + max(length for _, _, length in chain) + 4.16 + 1.5, "psdm"))
    for k in (0, len(chain) + 1):
        r = d.res_high_po(x + k * pitch, y, 5.73, 4.0)
        cx = r["A"][0]
        d.wire("met1", cx - 2.0, r["A"][1], cx - 2.0, r["B"][1], 0.4)
        d.wire("met1", cx - 2.0, r["A"][1], cx, r["A"][1], 0.4)
        d.wire("met1", cx - 2.0, r["B"][1], cx, r["B"][1], 0.4)
        ch.up("VSS", (cx - 2.0, r["B"][1]))
    return x + (len(chain) + 2) * pitch + 1.0


def resistors(d, ch, x, y, units):
    """Vertical res_high_po_0p35 units; each head reaches its stub on a met1 tab."""
    pitch = 3.0
    for k, (low, high, length) in enumerate(units):
        cx = x + k * pitch + 0.175
        r = d.res_high_po(cx - 0.175, y, 0.35, length)
        d.wire("met1", cx, r["A"][1], cx - 0.8, r["A"][1], 0.3)
        d.wire("met1", cx, r["B"][1], cx + 0.8, r["B"][1], 0.3)
        ch.down(low, (cx - 0.8, r["A"][1]))
        ch.down(high, (cx + 0.8, r["B"][1]))
    return x + len(units) * pitch


def capacitor(d, ch, x, y, side, net_top, net_bottom):
    c = d.mim(x, y, side, side)
    ch.down(net_top, c["top"], layer="met4")
    ch.down(net_bottom, c["bottom"], layer="met3")
    return c["x1"] + 1.0


def build(path):
    d = Drawing("refcore")
    taps = [f"T{k}" for k in range(1, 16)]
    nets = ["VSS", "EL", "EH"] + taps + ["VBEH", "VBEL", "XH", "XL", "D3H", "D3L",
                                         "PD", "PDB", "IBREF", "SPD", "SPE1", "SPE8", "SPFH", "SPFL", "VDD"]
    ch = Channel(d, 43.0, nets)

    # pnp array, the 1x unit in the centre
    pitch = 3.72
    emitters = {}
    for row in range(3):
        for col in range(3):
            emitters[(row, col)] = d.pnp(col * pitch, row * pitch)
    ring = [(0, 0), (0, 1), (0, 2), (1, 2), (2, 2), (2, 1), (2, 0), (1, 0), (0, 0)]
    for a, b in zip(ring, ring[1:]):
        d.wire("met1", *emitters[a], *emitters[b], 0.4)
    ch.up("EL", emitters[(2, 0)])
    ch.up("EH", emitters[(1, 1)])
    d.box("mcon", 0.3, 2.0, 0.47, 2.17)
    d.box("met1", 0.24, 1.94, 0.53, 2.23)
    ch.up("VSS", (0.385, 2.085))

    # follower cells side by side, then their substrate devices
    x = follower(d, ch, 16.0, 0.0, "h", (140, 4), (260, 8))
    x = follower(d, ch, x + 6.3, 0.0, "l", (140, 4), (250, 8))
    x = mos_group(d, ch, x + 5.0, 0.0, [
        ("VBEH", "XH", "VSS", 20, 0.5, 2, ()), ("XH", "PD", "VSS", 0.42, 0.15, 1, ()),
        ("VBEL", "XL", "VSS", 20, 0.5, 2, ()), ("XL", "PD", "VSS", 0.42, 0.15, 1, ()),
        ("PDB", "PD", "VSS", 0.42, 0.15, 1, ())], "n")

    # lambda divider, the top unit folded into eight segments
    chain = [("VSS", "T1", 4.55)] + [(taps[k], taps[k + 1], 4.55) for k in range(14)]
    top = ["T15"] + [f"RT{k}" for k in range(1, 8)] + ["VBEH"]
    chain += [(top[k], top[k + 1], 22.72) for k in range(8)]
    x = divider(d, ch, x + 3.0, 1.0, chain)

    # pfets, source resistors and capacitors above the channel
    y = ch.top + 3.0
    hvt = ("hvtp",)
    x = mos_group(d, ch, 0.0, y, [
        ("IBREF", "IBREF", "SPD", 40, 1, 2, ()), ("IBREF", "PDB", "VDD", 0.84, 0.15, 1, ()),
        ("EH", "IBREF", "SPE1", 112, 1, 4, ()), ("EL", "IBREF", "SPE8", 112, 1, 4, ()),
        ("XH", "IBREF", "SPFH", 40, 1, 2, ()), ("XL", "IBREF", "SPFL", 40, 1, 2, ()),
        ("PDB", "PD", "VDD", 0.84, 0.15, 1, ()),
        ("D3H", "PD", "VDD", 20, 0.35, 1, hvt), ("D3L", "PD", "VDD", 20, 0.35, 1, hvt)], "p")
    x = resistors(d, ch, x + 2.0, y, [
        ("VDD", "SPD", 9.75), ("VDD", "SPE1", 3.482), ("VDD", "SPE8", 3.482),
        ("VDD", "SPFH", 9.75), ("VDD", "SPFL", 9.75)])
    x = capacitor(d, ch, x + 2.0, y, 6.2, "VBEH", "XH")
    x = capacitor(d, ch, x + 2.0, y, 11.45, "VBEL", "XL")
    x = capacitor(d, ch, x + 2.0, y, 31.0, "EH", "VSS")

    ch.finish({"VDD", "VSS", "PD", "IBREF", "VBEH", "VBEL"} | set(taps))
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
