"""Layout of the amplifier core (ip/core.spice: ota, trim string, CMFB, gate shift and load) on SKY130 layers."""

import sys

import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"

# Device groups: finger width and length in um, fingers per device, dummy fingers at each row end.
# Every finger is one instance of the schematic, so it stays in its model width bin.
SOURCE = dict(w=24, l=2, fingers=36, dummies=2)          # xsrcp1-36, xsrcn1-36, half in each of two rows
PCASCODE = dict(w=27, l=1.5, fingers=9, dummies=2)       # xcpp1-9, xcpn1-9
STRING_GATE = dict(w=8, l=2, fingers=1)                  # xgs
BIAS_FOLLOWER = dict(w=6, l=2, fingers=1)                # xbfs
NCASCODE = dict(w=16, l=2, fingers=6, dummies=2)         # xcnp1-6, xcnn1-6
SINK = dict(w=4, l=2, fingers=6, dummies=2)              # xsnp, xscp, xsnn, xscn, six of each
PAIR = dict(w=13, l=0.5, fingers=3, dummies=1)           # xinp1-3, xinn1-3
TAIL = dict(w=16, l=2, fingers=30, dummies=2)            # xtail1-30
FOLLOWER = dict(w=8, l=0.5, fingers=8, dummies=1)        # xfpa1 and xfpb1 to xfpb7 a side, a finger each
FOLLOWER_SINK = dict(w=10, l=4, fingers=4, dummies=1)    # xsfa, xsfb, xbfd
REPLICA = dict(w=8, l=0.5, fingers=8, dummies=1)         # xfr1 to xfr8
REPLICA_SINK = dict(w=2, l=2, fingers=3)                 # xsr1 to xsr3
GATE_DIODE = dict(w=0.42, l=3.5)                         # xgd
TRIM_UNIT = dict(w=0.42, l=0.45, dummies=2)
TRIM_SEGMENTS = [8, 2, 4, 16, 8, 4, 2, 1]                # from the follower source to the mid-point
TRIM_SWITCH = dict(w=1, l=0.15, dummies=1)
CMFB_NSWITCH = dict(w=0.42, l=0.15)
CMFB_PSWITCH = dict(w=0.84, l=0.35)

# MIM capacitors below the rows, left to right: top plate, bottom plate, w and l in um.
# Neighbours on one bottom net share a plate.
MIMS = [("rtp", "rbp", 5, 5), ("stp", "sbp", 7.07, 7.07), ("outp", "cmc", 5, 5), ("outp", "outn", 18.7, 18.7),
        ("outn", "cmc", 5, 5), ("stn", "sbn", 7.07, 7.07), ("rtn", "rbn", 5, 5)]
# The load in the middle takes its top plate's trunk left and its bottom plate's right of the centre,
# so outp and outn land at mirrored places outside the summing nodes and supplies.
LOAD_OFFSET = 4000
BALANCE_WIDTH = 3600

PORTS = "vdd vss inp inn outp outn vcm cmc tr tg phi1 phi1b phi2 phi2b t4 t3 t2 t1 t0 vbn vbp vbnc vbpc".split()

# nets whose trunks and straps mirror each other, the first of a pair on the left
MIRRORED = [("foldp", "foldn"), ("outp", "outn"), ("nsp", "nsn"), ("sb", "sa"), ("inn", "inp"), ("n2", "n2b"),
            ("n3", "n3b"), ("n4", "n4b"), ("n5", "n5b"), ("n6", "n6b"), ("rtp", "rtn"), ("rbp", "rbn"),
            ("stp", "stn"), ("sbp", "sbn")]
MIRROR = {a: b for pair in MIRRORED for a, b in (pair, pair[::-1])}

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


# Rows, top to bottom. A symmetric row holds one side's devices on the left and their mirror images
# on the right, each side next to its own trunks.

def build_rows():
    rows = []

    # folding sources, two rows in opposite order
    units = SOURCE["fingers"] // 4
    source = {"A": ("vbp", "foldp"), "B": ("vbp", "foldn")}
    for name, order in (("source_a", "ABBA"), ("source_b", "BAAB")):
        fingers = common_source((order * units)[:2 * units], source, "vdd", SOURCE)
        rows.append(Row(name, "p", with_dummies(fingers, SOURCE["dummies"]), True, name == "source_b"))

    # CMFB reference, pfets (xrsrc1-12, xrcp1-3): a row of its own, matched to the folding sources
    # and P cascodes
    fingers = with_dummies(common_source("R" * 6, {"R": ("vbp", "rf")}, "vdd", SOURCE), SOURCE["dummies"])
    cascode = series(["rf", "vcr", "rf", "vcr"], "vbpc", PCASCODE)
    fingers += with_dummies(cascode, PCASCODE["dummies"], "vdd")
    rows.append(Row("reference_p", "p", fingers))

    # bias of the gate shift's reference and of the follower sinks
    fingers = series(alternating("vdd", "tr", STRING_GATE["fingers"]), "vbp", STRING_GATE)
    fingers += series(alternating("vdd", "vbf", BIAS_FOLLOWER["fingers"])[::-1], "vbp", BIAS_FOLLOWER)
    rows.append(Row("bias", "p", fingers))

    # P cascodes, one device a side: their mismatch barely moves the folding nodes
    half = series(alternating("foldp", "outp", PCASCODE["fingers"]), "vbpc", PCASCODE)
    fingers = half + mirrored(half, {"foldp": "foldn", "outp": "outn"})
    rows.append(Row("pcascode", "p", with_dummies(fingers, PCASCODE["dummies"], "vdd"), True))

    half = series(["outp", "nsp", "outp", "nsp", "outp", "nsp", "outp"], "vbnc", NCASCODE)
    fingers = half + mirrored(half, {"outp": "outn", "nsp": "nsn"})
    rows.append(Row("ncascode", "n", with_dummies(fingers, NCASCODE["dummies"], "vss"), True))

    # sinks, fixed (A, B) and controlled (C, D) units interleaved about the centre
    sinks = {"A": ("vbn", "nsp"), "B": ("vbn", "nsn"), "C": ("cmc", "nsp"), "D": ("cmc", "nsn")}
    fingers = common_source("CDABDBACABCD", sinks, "vss", SINK)
    rows.append(Row("sink", "n", with_dummies(fingers, SINK["dummies"]), True))

    # input pair in the order ABBAAB on one diffusion, A being xinp
    nodes = ["foldn", "tail", "foldp", "tail", "foldn", "tail", "foldp"]
    gates = ["inp", "inn", "inn", "inp", "inp", "inn"]
    fingers = [(gate, a, b, PAIR["w"], PAIR["l"], True) for gate, a, b in zip(gates, nodes, nodes[1:])]
    rows.append(Row("pair", "n", with_dummies(fingers, PAIR["dummies"]), True))

    fingers = common_source("T" * (TAIL["fingers"] // 2), {"T": ("vbn", "tail")}, "vss", TAIL)
    rows.append(Row("tail", "n", with_dummies(fingers, TAIL["dummies"])))

    # followers: seven fingers dump into vdd, and the one next to the centre feeds the folding node.
    # The N side's followers go on the left, so that each output's gates sit on its own side.
    nodes = alternating("sb", "vdd", FOLLOWER["fingers"] - 1) + ["foldn"]
    left = with_dummies(series(nodes, "outp", FOLLOWER, lvt=True), FOLLOWER["dummies"])
    rows.append(Row("follower", "n", left + mirrored(left, {"outp": "outn", "foldn": "foldp", "sb": "sa"}), True))

    units = FOLLOWER_SINK["fingers"] // 2
    outer, inner = units // 2, units - units // 2
    pattern = "A" * outer + "C" * outer + "B" * units + "C" * inner + "A" * inner
    fingers = common_source(pattern, {"A": ("vbf", "sa"), "B": ("vbf", "sb"), "C": ("vbf", "vbf")}, "vss", FOLLOWER_SINK)
    rows.append(Row("follower_sink", "n", with_dummies(fingers, FOLLOWER_SINK["dummies"]), True))

    # replica follower and its sinks, and the gate shift's reference diode
    fingers = series(alternating("rmid", "vss", REPLICA_SINK["fingers"]), "vbn", REPLICA_SINK)
    replica = common_source("R" * (REPLICA["fingers"] // 2), {"R": ("vcm", "vdd")}, "rmid", REPLICA, lvt=True)
    fingers += with_dummies(replica, REPLICA["dummies"])
    fingers += [("tr", "rmid", "tr", GATE_DIODE["w"], GATE_DIODE["l"], True)]
    rows.append(Row("replica", "n", fingers))

    # CMFB reference, nfets (xrin, xrtail1-5, xrsn1-2, xrsc1-2, xrcn), finger for finger as in the core
    fingers = with_dummies(series(["rf", "rt"], "vcm", PAIR, lvt=True), PAIR["dummies"])
    fingers += series(alternating("vss", "rt", 5), "vbn", TAIL)
    fingers += series(["vss", "rs", "vss"], "vbn", SINK) + series(["vss", "rs", "vss"], "vcr", SINK)
    fingers += with_dummies(series(["rs", "vcr", "rs"], "vbnc", NCASCODE), 1)
    rows.append(Row("reference_n", "n", fingers))

    # trim string, one chain from sb through mid to sa
    nodes = ["sb"]
    for count, name in zip(TRIM_SEGMENTS, ["n0", "n1", "n2", "n3", "n4", "n5", "n6", "mid"]):
        nodes += [None] * (count - 1) + [None if name in ("n0", "n1") else name]
    half = series(nodes, "tg", TRIM_UNIT, lvt=True)
    renames = {"sb": "sa", "n2": "n2b", "n3": "n3b", "n4": "n4b", "n5": "n5b", "n6": "n6b"}
    rows.append(Row("string", "n", with_dummies(half + mirrored(half, renames), TRIM_UNIT["dummies"]), True))

    # bypass switches of the segments of 16, 8, 4, 2 and 1, in series from n2 to mid
    nodes = ["n2", "n3", "n4", "n5", "n6", "mid"]
    half = [(f"t{4 - index}", a, b, TRIM_SWITCH["w"], TRIM_SWITCH["l"], False)
            for index, (a, b) in enumerate(zip(nodes, nodes[1:]))]
    rows.append(Row("switch", "n", with_dummies(half + mirrored(half, renames), TRIM_SWITCH["dummies"]), True))

    # switches of the CMFB and the gate shift, the nfets and pfets of the transmission gates in matching
    # rows, each with the P side's switches on the left and the N side's mirrored on the right
    renames = {"outp": "outn", "rtp": "rtn", "rbp": "rbn", "stp": "stn", "sbp": "sbn"}
    for kind, group, on1, on2 in (("n", CMFB_NSWITCH, "phi1", "phi2"), ("p", CMFB_PSWITCH, "phi1b", "phi2b")):
        chains = [(("tr", "sbp", "tg"), (on1, on2)), (("cmc", "rbp", "vcr"), (on2, on1)),
                  (("vcm", "stp", "outp", "rtp", "vcm"), (on1, on2, on2, on1))]
        half = []
        for nodes, gates in chains:
            half += [(gate, a, b, group["w"], group["l"], True) for gate, a, b in zip(gates, nodes, nodes[1:])]
        rows.append(Row(f"cmfb_{kind}", kind, half + mirrored(half, renames), True))
    return rows


def mim_places():
    """Each capacitor's nets, capm x range and length, and the x of its bottom plate's trunk and top pad."""
    places, x = [], 0
    for index, (top, bottom, w, l) in enumerate(MIMS):
        if index:
            x += SHARED_GAP if MIMS[index - 1][1] == bottom else PLATE_GAP + 280
        places.append([top, bottom, x, x + nm(w), nm(l), None, None])
        x += nm(w)
    shift = snap(-x / 2)
    for place in places:
        place[2] += shift
        place[3] += shift
    for index, place in enumerate(places):
        before = index and places[index - 1][1] == place[1]
        after = index + 1 < len(places) and places[index + 1][1] == place[1]
        centre = (place[2] + place[3]) // 2
        place[6] = centre
        if centre == 0:
            place[5], place[6] = LOAD_OFFSET, -LOAD_OFFSET
        elif before:
            place[5] = places[index - 1][5]
        elif after:
            place[5] = snap((place[3] + places[index + 1][2]) / 2)
        else:
            place[5] = centre + (2000 if centre > 0 else -2000)
    return places


def pinned_trunks():
    """Trunks that must land on a MIM plate or pad."""
    pins = {}
    for top, bottom, _, _, _, plate, pad in mim_places():
        for net, x in ((top, pad), (bottom, plate)):
            if x not in pins.setdefault(net, []):
                pins[net].append(x)
    return pins


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("core")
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

    def save(self, path):
        self.layout.write(path)


def place_trunks(occurrences, lines_x):
    """x of the met3 trunks: the supplies' pairs and the P and N sides' nets mirrored about the centre,
    the rest near the middle of their lines, none closer than a trunk pitch to another."""
    trunks = pinned_trunks()
    taken = [x for xs in trunks.values() for x in xs]

    def free(x):
        return all(abs(x - other) >= TRUNK_PITCH for other in taken)

    def grid(x):
        return round(x / TRUNK_PITCH) * TRUNK_PITCH

    def mirror(left, right):
        xs = [abs(x) for net in (left, right) for x in lines_x[net]]
        offset = max(TRUNK_PITCH, grid(sum(xs) / len(xs)) if left not in ("inn", "vdd", "vss") else 0)
        while not (free(-offset) and free(offset)):
            offset += TRUNK_PITCH
        trunks[left], trunks[right] = ([-offset, offset], [-offset, offset]) if left == right else ([-offset], [offset])
        taken.extend([-offset, offset])

    # The summing nodes go next to the centre, with both supplies between them and the outputs.
    for net in ("inn", "vdd", "vss"):
        mirror(net, MIRROR.get(net, net))

    # Every output trunk gets vss on its inner side and vdd on its outer side, so that no single
    # net runs along one output only and loads it more than the other.
    for x in trunks["outp"] + trunks["outn"]:
        for net, side in (("vss", -1), ("vdd", 1)):
            place = x + side * (TRUNK_PITCH if x > 0 else -TRUNK_PITCH)
            if free(place):
                trunks[net].append(place)
                taken.append(place)

    for left, right in MIRRORED:
        if left in occurrences and left not in trunks:
            mirror(left, right)

    wanted = [net for net, places in occurrences.items() if len(places) > 1 and net not in trunks]
    for net in sorted(wanted, key=lambda net: -len(occurrences[net])):
        target = grid(sum(lines_x[net]) / len(lines_x[net]))
        steps = (target + sign * step * TRUNK_PITCH for step in range(400) for sign in (1, -1))
        x = next(x for x in steps if free(x))
        trunks[net] = [x]
        taken.append(x)
    return trunks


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


def strap_tracks(row, trunks):
    """Straps of a row, one a net and side, on tracks where they keep clear of each other.

    In a symmetric row the tracks mirror too: a net without a partner gets a strap symmetric about
    the centre, and two partners share a track or, where they overlap, take two full-width ones, in
    the opposite order in a flipped row."""
    found = {}
    for x, net, side in row.lines():
        found.setdefault((net, side), []).append(x)
    spans = {}
    for (net, side), xs in found.items():
        if len(xs) < 2 and net not in trunks and net not in PORTS:
            continue
        xs = xs + trunks.get(net, [])
        spans[net, side] = [min(xs) - 200, max(xs) + 200]

    groups = []
    for (net, side), span in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        partner = (MIRROR.get(net), side)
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


def main():
    rows = build_rows()
    for row in rows:
        row.shift(snap(-row.width / 2))

    occurrences, lines_x = {}, {}
    for index, row in enumerate(rows):
        for x, net, side in row.lines():
            occurrences.setdefault(net, set()).add((index, side))
            lines_x.setdefault(net, []).append(x)
    trunks = place_trunks(occurrences, lines_x)

    layouts = [strap_tracks(row, trunks) for row in rows]

    drawing = Drawing()
    cursor, boxes, labels = 0, [], {}
    strap_ys = {}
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

    # n-wells of the pfet rows
    nwell = db.Region([box for row, box in boxes if row.kind == "p"]).merged()
    drawing.region("nwell", nwell)

    # MIM capacitors: capm under the met4 top plate, a narrow neck of the met3 bottom plate up to its
    # trunk, and a met3 pad with a via3 stack for the top plate's trunk
    pad = cursor - MIM_SPACE
    tab = pad - 500 - 1500
    capm_top = tab - MIM_TAB
    plates, places, landings = db.Region(), mim_places(), {}
    for index, (top_net, bottom_net, x0, x1, l, plate, centre) in enumerate(places):
        capm = db.Box(x0, capm_top - l, x1, capm_top)
        drawing.box("capm", x0, capm.bottom, x1, capm.top)
        drawing.box("met4", x0, capm.bottom, x1, capm.top)
        plates.insert(capm.enlarged(140, 140))
        plates.insert(db.Box(plate - 250, capm.top, plate + 250, tab))
        for _, cx in drawing.contacts(0, x0 + 140, x1 - 140, 450, 200):
            for _, cy in drawing.contacts(cx, capm.bottom + 140, capm.top - 140, 450, 200):
                drawing.square("via3", cx, cy, 200)
        drawing.box("met3", centre - 500, pad - 500, centre + 500, pad + 500)
        drawing.box("met4", centre - 500, capm.center().y, centre + 500, pad + 500)
        for dx in (-200, 200):
            for dy in (-200, 200):
                drawing.square("via3", centre + dx, pad + dy, 200)
        landings[top_net, centre] = pad
        landings[bottom_net, plate] = tab - 100
        if index and places[index - 1][1] == bottom_net:
            plates.insert(db.Box(places[index - 1][3], capm.bottom - 140, x0, capm.top + 140))
    drawing.region("met3", plates.merged())

    # The load's bottom plate gives outn about 5 fF more to the substrate than its top plate gives
    # outp, so an li plate on outp in the gap left of the load makes up the difference.
    load = next(index for index, place in enumerate(places) if place[6] == -LOAD_OFFSET)
    left, right = places[load - 1][3] + 140, places[load][2] - 140
    x = snap((left + right) / 2)
    pad_x = places[load - 1][6]
    low = capm_top - places[load][4] - 140
    drawing.box("li", x - BALANCE_WIDTH // 2, low, x + BALANCE_WIDTH // 2, pad + 250)
    drawing.box("met3", pad_x, pad - 250, x + 250, pad + 250)
    for layer in ("met1", "met2"):
        drawing.square(layer, x, pad, 500)
    for layer, size in (("mcon", 170), ("via", 150), ("via2", 200)):
        drawing.square(layer, x, pad, size)

    # trunks
    for net, xs in trunks.items():
        for x in xs:
            ys = strap_ys[net] + ([landings[net, x]] if (net, x) in landings else [])
            drawing.box("met3", x - TRUNK // 2, min(ys) - 250, x + TRUNK // 2, max(ys) + 250)

    # port labels
    for net in PORTS:
        x, y = labels[net]
        drawing.cell.shapes(drawing.layers["met2_label"]).insert(db.Text(net, x, y))
    drawing.save(OUT)
    bbox = drawing.cell.dbbox()
    print(f"core: {bbox.width():.1f} x {bbox.height():.1f} um")


main()
