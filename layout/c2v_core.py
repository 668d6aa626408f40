"""C2V core layout for SKY130, drawn row by row with klayout.db.

Each device row sits in a tap ring, with its gates taken down to a channel of metal 2 tracks and its
source and drain strips taken up to another. Every track ends on its net's metal 3 trunk at the left edge.
"""
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20),
}
LABEL = (70, 5)
PIN = (70, 16)
PORTS = ["vdd", "vss", "mass", "out", "vmq", "rst", "ibias"]
TRUNKS = ["vss", "mass", "vdd", "out", "vmq", "rst", "ibias", "tail", "fold_mass", "fold_ref", "mirror", "stage1", "top_mirror", "top_out",
                  "bias_p", "cascode_p", "cascode_n", "comp_cap", "comp_switch", "rst_bar"]

STRIP = 0.29
TRACK_PITCH = 0.5
RING_MARGIN = 0.6
RING_WIDTH = 0.29


def nm(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self):
        self.shapes = {name: db.Region() for name in LAYERS}

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes[layer].insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def bbox(self, layers):
        box = db.Box()
        for layer in layers:
            box += self.shapes[layer].bbox()
        return box

    def merge_into(self, other, dy):
        shift = db.Trans(0, nm(dy))
        for name, region in self.shapes.items():
            other.shapes[name] += region.transformed(shift)


def centred(span_lo, span_hi, size, pitch):
    count = int((span_hi - span_lo - size) / pitch + 1e-6) + 1
    middle = round((span_lo + span_hi) / 2 / 0.005) * 0.005
    return [round(middle + (k - (count - 1) / 2) * pitch, 4) for k in range(count)]


# transistors
def fet(canvas, x0, kind, w, l, strips, gates, lvt=False):
    """One diffusion island: strips[i] and strips[i+1] are the source and drain of gate i."""
    terminals = []
    xs = []
    x = x0
    for index in range(len(strips)):
        xs.append(x)
        x += STRIP
        if index < len(gates):
            x += l
    x_end = x
    canvas.rect("diff", x0, 0, x_end, w)
    canvas.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, -0.125, x_end + 0.125, w + 0.125)
    if lvt:
        canvas.rect("lvtn", x0 - 0.18, -0.18, x_end + 0.18, w + 0.18)

    licons = centred(0.06, w - 0.06, 0.17, 0.34)
    mcons = centred(licons[0] - 0.085, licons[-1] + 0.085, 0.17, 0.36)
    li_half = max((licons[-1] - licons[0]) / 2 + 0.165, 0.2)
    for x_strip, net in zip(xs, strips):
        xc = x_strip + STRIP / 2
        for y in licons:
            canvas.square("licon", xc, y, 0.17)
        for y in mcons:
            canvas.square("mcon", xc, y, 0.17)
        canvas.rect("li", xc - 0.085, w / 2 - li_half, xc + 0.085, w / 2 + li_half)
        y_from = mcons[0] - 0.145
        canvas.rect("m1", xc - 0.13, y_from, xc + 0.13, mcons[-1] + 0.145)
        terminals.append(("top", net, xc, y_from))

    gate_centres = []
    for index, net in enumerate(gates):
        gx = xs[index] + STRIP
        gc = gx + l / 2
        gate_centres.append(gc)
        canvas.rect("poly", gx, -0.63, gx + l, w + 0.13)
        if l < 0.33:
            canvas.rect("poly", gc - 0.165, -0.63, gc + 0.165, -0.30)
        canvas.square("licon", gc, -0.465, 0.17)
        canvas.rect("li", gc - 0.125, -0.63, gc + 0.125, -0.30)
        canvas.square("mcon", gc, -0.465, 0.17)
        canvas.rect("m1", gc - 0.13, -0.61, gc + 0.13, -0.32)
        terminals.append(("bottom", net, gc, -0.32))
    canvas.rect("npc", gate_centres[0] - 0.185, -0.65, gate_centres[-1] + 0.185, -0.28)
    return x_end, terminals


def unit_pairs(names, gate, common):
    """Strips and gates for pairs of units that share a drain, with the common strip between pairs."""
    strips, gates = [], []
    for drain in names:
        strips += [common, drain]
        gates += [gate, gate]
    return strips, gates


# high-resistance poly resistor
def resistor(canvas, x0, w, l, nets):
    head = 2.1
    x_end = x0 + 2 * head + l
    canvas.rect("poly", x0, 0, x_end, w)
    canvas.rect("polyres", x0 + head, 0, x_end - head, w)
    canvas.rect("psdm", x0 - 0.11, -0.11, x_end + 0.11, w + 0.11)
    canvas.rect("npc", x0 - 0.095, -0.095, x_end + 0.095, w + 0.095)
    canvas.rect("rpm", x0 - 0.2, w / 2 - 0.635, x_end + 0.2, w / 2 + 0.635)
    terminals = []
    for start, net in ((x0, nets[0]), (x_end - head, nets[1])):
        outer = 0.0 if start == x0 else 0.06
        canvas.rect("licon", start + 0.02 + outer, w / 2 - 0.095, start + 2.02 + outer, w / 2 + 0.095)
        canvas.rect("li", start - 0.06 + outer, 0, start + head - 0.06 + 2 * outer, w)
        for offset in (0.5, 1.05, 1.6):
            canvas.square("mcon", start + offset, w / 2, 0.17)
        canvas.rect("m1", start + 0.3, w / 2 - 0.13, start + 1.8, w / 2 + 0.13)
        terminals.append(("top", net, start + 1.05, w / 2 - 0.13))
    return x_end, terminals


# tap ring
def ring(canvas, box, kind):
    """box is the inner edge of the ring; returns the outer box."""
    x1, y1, x2, y2 = box
    X1, Y1, X2, Y2 = x1 - RING_WIDTH, y1 - RING_WIDTH, x2 + RING_WIDTH, y2 + RING_WIDTH
    for layer in ("tap", "li"):
        canvas.rect(layer, X1, Y1, X2, y1)
        canvas.rect(layer, X1, y2, X2, Y2)
        canvas.rect(layer, X1, Y1, x1, Y2)
        canvas.rect(layer, x2, Y1, X2, Y2)
    for x in centred(x1 + 0.4, x2 - 0.4, 0.17, 0.6):
        canvas.square("licon", x, Y1 + 0.145, 0.17)
        canvas.square("licon", x, Y2 - 0.145, 0.17)
    for y in centred(y1 + 0.4, y2 - 0.4, 0.17, 0.6):
        canvas.square("licon", X1 + 0.145, y, 0.17)
        canvas.square("licon", X2 - 0.145, y, 0.17)
    implant = "psdm" if kind == "n" else "nsdm"
    grow = 0.125
    canvas.rect(implant, X1 - grow, Y1 - grow, X2 + grow, y1 + grow)
    canvas.rect(implant, X1 - grow, y2 - grow, X2 + grow, Y2 + grow)
    canvas.rect(implant, X1 - grow, Y1 - grow, x1 + grow, Y2 + grow)
    canvas.rect(implant, x2 - grow, Y1 - grow, X2 + grow, Y2 + grow)
    if kind != "n":
        canvas.rect("nwell", X1 - 0.18, Y1 - 0.18, X2 + 0.18, Y2 + 0.18)
    return X1, Y1, X2, Y2


class Block:
    def __init__(self, x_rows):
        self.top = Canvas()
        self.x_rows = x_rows
        self.y = 0.0
        self.tracks = {net: [] for net in TRUNKS}
        self.trunk_x = {net: 0.6 + 0.8 * index for index, net in enumerate(TRUNKS)}

    def channel(self, canvas, y_first, step, terminals, ends):
        """Tracks at y_first, y_first + step, ... for the nets of terminals; returns their y by net."""
        nets = sorted({net for _, net, _, _ in terminals}, key=TRUNKS.index)
        ys = {net: round(y_first + step * index, 4) for index, net in enumerate(nets)}
        for net, y in ys.items():
            right = max(x for _, n, x, _ in terminals if n == net) + 0.2
            canvas.rect("m2", self.trunk_x[net] - 0.2, y - 0.15, right, y + 0.15)
            ends.append((net, y))
        return ys

    def row(self, kind, items, ring_net):
        """items: (gap, draw) pairs, where draw(canvas, x) returns (x_end, terminals)."""
        canvas = Canvas()
        x = self.x_rows + RING_MARGIN + RING_WIDTH + 0.5
        terminals = []
        for gap, draw in items:
            x += gap
            x, found = draw(canvas, x)
            terminals += found
        content = canvas.bbox(["diff", "poly", "li", "m1", "rpm", "nsdm", "psdm"])
        inner = (content.left / 1000 - RING_MARGIN, content.bottom / 1000 - RING_MARGIN,
                 content.right / 1000 + RING_MARGIN, content.top / 1000 + RING_MARGIN)
        X1, Y1, X2, Y2 = ring(canvas, inner, kind)
        canvas.square("mcon", X1 + 0.145, Y2 - 0.145, 0.17)
        terminals.append(("top", ring_net, X1 + 0.145, Y2 - 0.29))

        ends = []
        bottom = [t for t in terminals if t[0] == "bottom"]
        top = [t for t in terminals if t[0] == "top"]
        nb = len({t[1] for t in bottom})
        nt = len({t[1] for t in top})
        bottom_y = self.channel(canvas, Y1 - 1.0, -TRACK_PITCH, bottom, ends)
        top_y = self.channel(canvas, Y2 + 1.0, TRACK_PITCH, top, ends)
        for side, net, xc, y0 in terminals:
            yt = top_y[net] if side == "top" else bottom_y[net]
            canvas.rect("m1", xc - 0.13, y0, xc + 0.13, yt + (0.16 if side == "top" else -0.16))
            canvas.square("via1", xc, yt, 0.15)
        low = Y1 - 1.0 - TRACK_PITCH * (nb - 1) - 1.2
        high = Y2 + 1.0 + TRACK_PITCH * (nt - 1) + 1.2
        dy = self.y - low
        canvas.merge_into(self.top, dy)
        for net, y in ends:
            self.tracks[net].append(y + dy)
        self.y = high + dy
        return X2 - X1

    def capacitors(self, caps):
        """caps: (side, nx, ny, top net, bottom net); a channel below, then the plates over bare substrate."""
        canvas = Canvas()
        terminals = []
        x = self.x_rows + 0.5
        y0 = 0.0
        for side, nx, ny, top_net, bottom_net in caps:
            pitch = side + 1.0
            width, height = nx * pitch - 1.0, ny * pitch - 1.0
            canvas.rect("m3", x - 0.2, y0 - 0.2, x + width + 0.2, y0 + height + 0.2)
            # Magic counts metal 4 over the plate as wiring in parallel with the MIM, so the top
            # plate is reached by sparse strips and a spine instead of a full metal 4 sheet.
            spine = x + width - 1.3
            canvas.rect("m4", spine - 0.3, y0 + 0.195, spine + 0.3, y0 + height - 0.195)
            for j in range(ny):
                cy = y0 + j * pitch
                for vy in centred(cy + 0.5, cy + side - 0.5, 0.2, 4.0):
                    canvas.rect("m4", x + 0.195, vy - 0.3, x + width - 0.195, vy + 0.3)
                    for i in range(nx):
                        cx = x + i * pitch
                        for vx in centred(cx + 0.5, cx + side - 0.5, 0.2, 1.2):
                            canvas.square("via3", vx, vy, 0.2)
                for i in range(nx):
                    cx = x + i * pitch
                    canvas.rect("capm", cx, cy, cx + side, cy + side)
            terminals.append(("m3", bottom_net, x + 1.3, y0 - 0.2))
            terminals.append(("m4", top_net, x + width - 1.3, y0 + 0.195))
            x += width + 3.0
        ends = []
        ys = self.channel(canvas, y0 - 2.5, -TRACK_PITCH * 1.4, [(s, n, xc, yy) for s, n, xc, yy in terminals], ends)
        for layer, net, xc, top_y in terminals:
            yt = ys[net]
            canvas.rect(layer, xc - 0.3, yt - 0.3, xc + 0.3, top_y + 0.1)
            canvas.square("via2", xc, yt, 0.2)
            if layer == "m4":
                canvas.square("via3", xc, yt, 0.2)
                canvas.rect("m3", xc - 0.3, yt - 0.3, xc + 0.3, yt + 0.3)
        low = min(ys.values()) - 1.5
        dy = self.y - low
        canvas.merge_into(self.top, dy)
        for net, y in ends:
            self.tracks[net].append(y + dy)
        self.y = y0 + max(c[0] * c[2] + c[2] - 1.0 for c in caps) + dy

    def trunks(self):
        for net, ys in self.tracks.items():
            if not ys:
                continue
            x = self.trunk_x[net]
            self.top.rect("m3", x - 0.165, min(ys) - 0.4, x + 0.165, max(ys) + 0.4)
            for y in ys:
                self.top.square("via2", x, y, 0.2)


def island(kind, w, l, strips, gates, lvt=False):
    return lambda canvas, x: fet(canvas, x, kind, w, l, strips, gates, lvt)


def build():
    block = Block(x_rows=0.8 * len(TRUNKS) + 3.0)
    unit_n = dict(kind="n", w=0.5, l=8)
    unit_p = dict(kind="p", w=3.5, l=1)

    # nfet unit rows: folding sinks
    for first, second in (("fold_mass", "fold_ref"), ("fold_ref", "fold_mass")):
        strips, gates = unit_pairs([first, second] * 6 + [first], "ibias", "vss")
        strips = ["vss"] + strips + ["vss", "vss"]
        gates = ["vss"] + gates + ["vss"]
        block.row("n", [(0, island(strips=strips, gates=gates, **unit_n))], "vss")

    # nfet unit row: references and output sink
    strips, gates = unit_pairs(["ibias"] + ["out"] * 9, "ibias", "vss")
    block.row("n", [
        (0, island(strips=["vss", "vss", "bias_p"], gates=["vss", "ibias"], **unit_n)),
        (1.2, island(strips=["cascode_p"] + strips + ["vss", "vss"], gates=["ibias"] + gates + ["vss"], **unit_n)),
    ], "vss")

    # nfet singles and the nulling resistor
    block.row("n", [
        (0, island("n", 4, 0.5, ["fold_mass", "mirror"], ["cascode_n"])),
        (1.2, island("n", 4, 0.5, ["fold_ref", "stage1"], ["cascode_n"])),
        (1.2, island("n", 0.42, 12, ["cascode_n", "vss"], ["cascode_n"])),
        (1.2, island("n", 1, 0.15, ["comp_switch", "out"], ["rst"])),
        (1.2, island("n", 2, 0.15, ["out", "mass"], ["rst"])),
        (1.2, island("n", 0.42, 0.15, ["rst_bar", "vss"], ["rst"])),
        (2.5, lambda canvas, x: resistor(canvas, x, 0.35, 34, ["comp_cap", "comp_switch"])),
    ], "vss")

    # pfet unit row: bias_p diode, cascode_n source, tail
    strips, gates = unit_pairs(["cascode_n"] + ["tail"] * 14, "bias_p", "vdd")
    block.row("p", [
        (0, island(strips=["vdd", "vdd", "bias_p"], gates=["vdd", "bias_p"], **unit_p)),
        (1.2, island(strips=strips + ["vdd", "vdd"], gates=gates + ["vdd"], **unit_p)),
    ], "vdd")

    # pfet singles: top mirror, cascodes, driver, weak diode, reset switch and inverter
    block.row("p", [
        (0, island("p", 7, 1, ["top_mirror", "vdd", "top_out"], ["mirror", "mirror"])),
        (1.2, island("p", 7, 0.5, ["top_mirror", "mirror"], ["cascode_p"])),
        (1.2, island("p", 7, 0.5, ["top_out", "stage1"], ["cascode_p"])),
        (1.2, island("p", 7.5, 0.5, ["vdd", "out", "vdd", "out", "vdd"], ["stage1"] * 4)),
        (1.2, island("p", 0.42, 8, ["vdd", "cascode_p"], ["cascode_p"])),
        (1.2, island("p", 4, 0.15, ["out", "mass"], ["rst_bar"])),
        (1.2, island("p", 0.84, 0.15, ["vdd", "rst_bar"], ["rst"])),
    ], "vdd")

    # input pair, common centroid over two rows
    for pattern in ("AABBBBAA", "BBAAAABB"):
        drain = {"A": "fold_mass", "B": "fold_ref"}
        gate = {"A": "mass", "B": "vmq"}
        strips, gates = ["tail", "tail"], ["vdd"]
        for index in range(0, 8, 2):
            side = pattern[index]
            strips += [drain[side], "tail"]
            gates += [gate[side], gate[side]]
        strips += ["tail"]
        gates += ["vdd"]
        block.row("p", [(0, island("p", 17.5, 0.5, strips, gates, lvt=True))], "tail")

    # MIM capacitors: Miller, reset compensation array, feedback
    block.capacitors([
        (23.5, 1, 1, "stage1", "out"),
        (24.65, 4, 2, "stage1", "comp_cap"),
        (15.66, 1, 1, "out", "mass"),
    ])
    block.trunks()
    return block


def write(block, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("c2v_core")
    for name, (layer, datatype) in LAYERS.items():
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(block.top.shapes[name].merged())
    label = layout.layer(*LABEL)
    pin = layout.layer(*PIN)
    for net in PORTS:
        x = block.trunk_x[net]
        y = (min(block.tracks[net]) + max(block.tracks[net])) / 2
        cell.shapes(label).insert(db.Text(net, db.Trans(nm(x), nm(y))))
        cell.shapes(pin).insert(db.Box(nm(x - 0.165), nm(y - 0.5), nm(x + 0.165), nm(y + 0.5)))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    return layout


def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/c2v_core.gds"
    write(build(), gds)
    if len(sys.argv) > 2:
        picture(gds, sys.argv[2])
