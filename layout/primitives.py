"""Drawing primitives shared by the block scripts: finger rows with dummies, guard rings and straps,
MIM units and met3 trunks on SKY130 layers."""

import klayout.db as db


# Layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "met2_label": (69, 5),
}

# Rules and pitches in nm
CONTACT = 170
LICON_PITCH = 340
MCON_PITCH = 360
DIFF_END = 60
LI_END = 85
LINE = 260              # met1 line over contacts, wide enough for a via1
HEAD = 330              # poly pad around a gate contact
HEAD_GAP = 250          # diffusion edge to gate pad
POLY_END = 130
STRAP = 400
STRAP_PITCH = 700
STRAP_FIRST = 1000      # diffusion edge to the first strap's centre, over the guard ring
ROW_MARGIN = 300
ISLAND_GAP = 300
LVT_GAP = 1000          # lvtn.3a and lvtn.3b between low-Vt and regular fets
TAP_GAP = 500
TAP = 290
RING_GAP = 800          # diffusion edge to the guard ring, beyond the gate pads
IMPLANT = 125
LVTN = 180
TRUNK = 500
TRUNK_PITCH = 1000
MIM_SPACE = 3000        # last row to the pads of the MIM top plates
MIM_TAB = 2000          # bottom plate above its capm, where the trunk lands, clear of capm.11
PLATE_GAP = 5000
SHARED_GAP = 3000       # between two capm on one bottom plate
PLATE_ENCLOSURE = 140   # met3 bottom plate beyond its capm
VIA3_PITCH = 450


def nm(um):
    return int(round(um * 200)) * 5


def snap(value):
    return int(round(value / 5)) * 5


# Fingers: (gate, left net, right net, w, l, lvt). A net of None is an uncontacted series node.

def common_source(pattern, devices, source, group, lvt=False):
    """Units of two fingers around a shared drain, all on one source net."""
    fingers = []
    for letter in pattern:
        gate, drain = devices[letter]
        fingers += series([source, drain, source], gate, group, lvt)
    return fingers


def with_dummies(fingers, count, rail=None):
    """Shorted dummies at both ends, tied to the net that they touch or, on their own diffusion, to a rail."""
    first, last = fingers[0], fingers[-1]
    left = [((rail or first[1],) * 3 + first[3:])] * count
    right = [((rail or last[2],) * 3 + last[3:])] * count
    return left + fingers + right


def series(nodes, gate, group, lvt=False):
    """A chain of single fingers through the given nodes."""
    return [(gate, a, b, group["w"], group["l"], lvt) for a, b in zip(nodes, nodes[1:])]


def mirrored(half, renames):
    """The other half of a symmetric row: fingers reversed, nets renamed."""
    other = []
    for gate, left, right, *rest in reversed(half):
        other.append((renames.get(gate, gate), renames.get(right, right), renames.get(left, left), *rest))
    return other


class Row:
    """A row of fingers with its diffusion islands, contacts and met1 lines, in local x."""

    def __init__(self, name, kind, fingers, symmetric=False, flipped=False):
        self.name, self.kind, self.fingers = name, kind, fingers
        self.symmetric, self.flipped = symmetric, flipped
        self.body = "vss" if kind == "n" else "vdd"
        self.place()

    def side(self, net):
        """Gates are contacted above the row and diffusions below it, unless a net is both."""
        return "top" if net in self.gate_nets and net not in self.sd_nets else "bottom"

    def place(self):
        """Local x of every diffusion region and gate, with y = 0 at the diffusion's bottom."""
        self.islands, self.sds, self.gates = [], [], []
        self.gate_nets = {f[0] for f in self.fingers}
        self.sd_nets = {net for f in self.fingers for net in f[1:3] if net}
        x, previous, start = 0, None, 0

        def sd_width(net, lengths):
            if net is None:
                return max(250, 400 - min(lengths))
            return max(290, 800 - min(lengths))

        def add_sd(net, lengths, w):
            nonlocal x
            width = sd_width(net, lengths)
            self.sds.append((x + width // 2, width, net, w))
            x += width

        for gate, left, right, w, l, lvt in self.fingers:
            w, l = nm(w), nm(l)
            joined = previous and previous[2] == left and previous[3] == w and previous[5] == lvt
            if previous and not joined:
                add_sd(previous[2], [previous[4]], previous[3])
                self.islands.append((start, x, previous[3], previous[5]))
                x += LVT_GAP if previous[5] != lvt else ISLAND_GAP
            if joined:
                add_sd(left, [previous[4], l], w)
            else:
                start = x
                add_sd(left, [l], w)
            self.gates.append((x, l, gate, w, lvt))
            x += l
            previous = (gate, left, right, w, l, lvt)
        add_sd(previous[2], [previous[4]], previous[3])
        self.islands.append((start, x, previous[3], previous[5]))
        self.width = x
        self.top = max(island[2] for island in self.islands)
        self.taps = [-TAP_GAP - TAP, x + TAP_GAP]

    def shift(self, dx):
        self.islands = [(a + dx, b + dx, w, lvt) for a, b, w, lvt in self.islands]
        self.sds = [(xc + dx, width, net, w) for xc, width, net, w in self.sds]
        self.gates = [(x + dx, l, net, w, lvt) for x, l, net, w, lvt in self.gates]
        self.taps = [x + dx for x in self.taps]

    def lines(self):
        """Vertical met1 lines: (x, net, side)."""
        found = [(xc, net, self.side(net)) for xc, _, net, _ in self.sds if net]
        found += [(x + l // 2, net, self.side(net)) for x, l, net, _, _ in self.gates]
        found += [(x + TAP // 2, self.body, self.side(self.body)) for x in self.taps]
        return found


def alternating(end, other, count):
    """count + 1 nodes that alternate and finish on end."""
    return [end if (count - index) % 2 == 0 else other for index in range(count + 1)]


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def region(self, layer, region):
        self.cell.shapes(self.layers[layer]).insert(region)

    def contacts(self, x, y0, y1, pitch, size=CONTACT):
        """Centres of a column of contacts, evenly inside y0 to y1."""
        count = max(1, (y1 - y0 - size) // pitch + 1)
        start = snap(y0 + (y1 - y0 - (count - 1) * pitch) / 2)
        return [(x, start + index * pitch) for index in range(count)]

    def contact_column(self, x, y0, y1):
        """licon, li and mcon over a diffusion column; returns the extent of the mcons."""
        licons = self.contacts(x, y0 + DIFF_END, y1 - DIFF_END, LICON_PITCH)
        for cx, cy in licons:
            self.square("licon", cx, cy, CONTACT)
        low, high = licons[0][1] - CONTACT // 2 - LI_END, licons[-1][1] + CONTACT // 2 + LI_END
        self.box("li", x - CONTACT // 2, low, x + CONTACT // 2, high)
        mcons = self.contacts(x, low, high, MCON_PITCH)
        for cx, cy in mcons:
            self.square("mcon", cx, cy, CONTACT)
        return mcons[0][1] - CONTACT // 2, mcons[-1][1] + CONTACT // 2

    def label(self, net, x, y):
        self.cell.shapes(self.layers["met2_label"]).insert(db.Text(net, x, y))

    def save(self, path):
        self.layout.write(path)


def draw_row(drawing, row, y, straps, trunks):
    """Devices, contacts, lines and straps of one row with its diffusion's bottom at y."""
    implant, tap_implant = ("nsdm", "psdm") if row.kind == "n" else ("psdm", "nsdm")
    left, right = row.islands[0][0], row.islands[-1][1]
    drawing.box(implant, left - IMPLANT, y - IMPLANT, right + IMPLANT, y + row.top + IMPLANT)
    lvt = db.Region()
    for x0, x1, w, low_vt in row.islands:
        drawing.box("diff", x0, y, x1, y + w)
        if low_vt:
            lvt.insert(db.Box(x0 - LVTN, y - LVTN, x1 + LVTN, y + w + LVTN))
    if not lvt.is_empty():
        drawing.region("lvtn", lvt.merged())

    ends = {}  # x of a line: extent of its contacts

    for xc, _, net, w in row.sds:
        if net:
            ends[xc] = drawing.contact_column(xc, y, y + w)

    for x, l, net, w, _ in row.gates:
        xc = x + l // 2
        if row.side(net) == "top":
            pad = y + w + HEAD_GAP + HEAD // 2
            drawing.box("poly", x, y - POLY_END, x + l, pad)
        else:
            pad = y - HEAD_GAP - HEAD // 2
            drawing.box("poly", x, pad, x + l, y + w + POLY_END)
        drawing.square("poly", xc, pad, HEAD)
        drawing.square("licon", xc, pad, CONTACT)
        drawing.square("npc", xc, pad, CONTACT + 200)
        drawing.square("li", xc, pad, HEAD)
        drawing.square("mcon", xc, pad, CONTACT)
        ends[xc] = (pad - CONTACT // 2, pad + CONTACT // 2)

    # guard ring of substrate or well taps, its li closed around the row
    x0, x1 = row.taps[0], row.taps[1] + TAP
    low, high = y - RING_GAP - TAP, y + row.top + RING_GAP + TAP
    ring = db.Region(db.Box(x0, low, x1, high)) - db.Region(db.Box(x0 + TAP, low + TAP, x1 - TAP, high - TAP))
    drawing.region("tap", ring)
    drawing.region(tap_implant, ring.sized(IMPLANT))
    inset, width = (TAP - CONTACT) // 2, CONTACT
    outer = db.Box(x0 + inset, low + inset, x1 - inset, high - inset)
    drawing.region("li", db.Region(outer) - db.Region(outer.enlarged(-width, -width)))
    for _, cx in drawing.contacts(0, x0 + TAP + 200, x1 - TAP - 200, LICON_PITCH):
        for cy in (low + TAP // 2, high - TAP // 2):
            drawing.square("licon", cx, cy, CONTACT)
    for x in (x0 + TAP // 2, x1 - TAP // 2):
        for _, cy in drawing.contacts(x, low + TAP + 200, high - TAP - 200, LICON_PITCH):
            drawing.square("licon", x, cy, CONTACT)
        mcons = drawing.contacts(x, y, y + row.top, MCON_PITCH)
        for _, cy in mcons:
            drawing.square("mcon", x, cy, CONTACT)
        ends[x] = (mcons[0][1] - CONTACT // 2, mcons[-1][1] + CONTACT // 2)

    for x, net, side in row.lines():
        low, high = ends[x]
        low, high = low - 60, high + 60
        if high - low < 400:
            low = high - 400 if side == "bottom" else low
            high = low + 400
        strap = straps.get((net, side))
        if strap:
            centre = strap[2]
            drawing.square("via", x, centre, 150)
            if side == "top":
                high = max(high, centre + 160)
            else:
                low = min(low, centre - 160)
        drawing.box("met1", x - LINE // 2, low, x + LINE // 2, high)

    for (net, side), (lo, hi, centre) in straps.items():
        drawing.box("met2", lo, centre - STRAP // 2, hi, centre + STRAP // 2)
        for x in trunks.get(net, []):
            drawing.square("via2", x, centre, 200)


def strap_tracks(row, trunks, mirror, ports):
    """Straps of a row, one a net and side, on tracks where they keep clear of each other.

    In a symmetric row the tracks mirror too: a net without a partner gets a strap symmetric about
    the centre, and two partners share a track or, where they overlap, take two full-width ones, in
    the opposite order in a flipped row."""
    found = {}
    for x, net, side in row.lines():
        found.setdefault((net, side), []).append(x)
    spans = {}
    for (net, side), xs in found.items():
        if len(xs) < 2 and net not in trunks and net not in ports:
            continue
        xs = xs + trunks.get(net, [])
        spans[net, side] = [min(xs) - 200, max(xs) + 200]

    groups = []
    for (net, side), span in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        partner = (mirror.get(net), side)
        if not row.symmetric:
            groups.append([[(net, side)]])
        elif partner not in spans:
            reach = max(-span[0], span[1])
            span[:] = [-reach, reach]
            groups.append([[(net, side)]])
        elif net < partner[0]:
            other = spans[partner]
            if min(span[1], other[1]) + 400 > max(span[0], other[0]):
                reach = max(-span[0], span[1], -other[0], other[1])
                span[:] = other[:] = [-reach, reach]
                groups.append([[partner], [(net, side)]] if row.flipped else [[(net, side)], [partner]])
            else:
                groups.append([[(net, side), partner]])
    groups.sort(key=lambda group: min(spans[key][0] for keys in group for key in keys))

    tracks = {"top": [], "bottom": []}
    numbers = {}

    def fits(side, number, keys):
        taken = tracks[side][number] if number < len(tracks[side]) else []
        return all(spans[key][1] + 400 <= lo or hi + 400 <= spans[key][0] for key in keys for lo, hi in taken)

    for group in groups:
        side = group[0][0][1]
        number = 0
        while not all(fits(side, number + step, keys) for step, keys in enumerate(group)):
            number += 1
        for step, keys in enumerate(group):
            while len(tracks[side]) <= number + step:
                tracks[side].append([])
            for key in keys:
                tracks[side][number + step].append(spans[key])
                numbers[key] = number + step
    layout = {key: (spans[key][0], spans[key][1], numbers[key]) for key in spans}
    return layout, len(tracks["top"]), len(tracks["bottom"])


def reach(tracks):
    """How far a row's straps, or its guard ring, extend from the diffusion."""
    if tracks:
        return STRAP_FIRST + (tracks - 1) * STRAP_PITCH + STRAP // 2
    return RING_GAP + TAP + IMPLANT


def draw_rows(drawing, rows, layouts, trunks, cursor=0):
    """Rows stacked downwards from cursor, each with its straps, and the n-well of the pfet rows.

    Returns the cursor below the last row, the y of every net's straps and a place for each net's label."""
    boxes, labels, strap_ys = [], {}, {}
    for row, (spans, top_tracks, bottom_tracks) in zip(rows, layouts):
        top = row.top + reach(top_tracks) + ROW_MARGIN
        bottom = -reach(bottom_tracks) - ROW_MARGIN
        y = cursor - top
        straps = {}
        for (net, side), (lo, hi, number) in spans.items():
            if side == "top":
                centre = y + row.top + STRAP_FIRST + number * STRAP_PITCH
            else:
                centre = y - STRAP_FIRST - number * STRAP_PITCH
            straps[net, side] = (lo, hi, centre)
            strap_ys.setdefault(net, []).append(centre)
            labels.setdefault(net, ((lo + hi) // 2, centre))
        draw_row(drawing, row, y, straps, trunks)
        boxes.append((row, db.Box(row.taps[0] - 400, y + bottom, row.taps[1] + TAP + 400, y + top)))
        cursor = y + bottom

    nwell = db.Region([box for row, box in boxes if row.kind == "p"]).merged()
    drawing.region("nwell", nwell)
    return cursor, strap_ys, labels


def mim_unit(drawing, x0, x1, top, length):
    """capm under its met4 top plate with a field of via3s, hanging from top; returns the capm box.

    The met3 bottom plate is the caller's, PLATE_ENCLOSURE beyond the capm, so that neighbours on one
    bottom net can share it."""
    capm = db.Box(x0, top - length, x1, top)
    drawing.box("capm", x0, capm.bottom, x1, capm.top)
    drawing.box("met4", x0, capm.bottom, x1, capm.top)
    inset = PLATE_ENCLOSURE
    for _, cx in drawing.contacts(0, x0 + inset, x1 - inset, VIA3_PITCH, 200):
        for _, cy in drawing.contacts(cx, capm.bottom + inset, capm.top - inset, VIA3_PITCH, 200):
            drawing.square("via3", cx, cy, 200)
    return capm


def top_pad(drawing, x, y):
    """A 1 um met3 pad under met4 with four via3s, where a top plate's met4 meets a met3 trunk."""
    drawing.box("met3", x - 500, y - 500, x + 500, y + 500)
    for dx in (-200, 200):
        for dy in (-200, 200):
            drawing.square("via3", x + dx, y + dy, 200)


def trunk(drawing, x, ys):
    """A vertical met3 trunk through every y that it must reach."""
    drawing.box("met3", x - TRUNK // 2, min(ys) - 250, x + TRUNK // 2, max(ys) + 250)
