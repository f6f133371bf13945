"""Layout of the amplifier core (ip/core.spice: ota, trim string, CMFB, gate shift and load) on SKY130 layers."""

import sys

import klayout.db as db

from primitives import (
    ISLAND_GAP, MIM_SPACE, MIM_TAB, PLATE_ENCLOSURE, PLATE_GAP, SHARED_GAP, TRUNK_PITCH, Drawing, Row,
    alternating, common_source, draw_rows, mim_unit, mirrored, nm, series, snap, strap_tracks, top_pad, trunk,
    with_dummies,
)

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
MIMS = [("rtp", "rbp", 10, 10), ("stp", "sbp", 7.07, 7.07), ("outp", "cmc", 5, 5), ("outp", "outn", 18.7, 18.7),
        ("outn", "cmc", 5, 5), ("stn", "sbn", 7.07, 7.07), ("rtn", "rbn", 10, 10)]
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

    layouts = [strap_tracks(row, trunks, MIRROR, PORTS) for row in rows]

    drawing = Drawing("core")
    cursor, strap_ys, labels = draw_rows(drawing, rows, layouts, trunks)

    # MIM capacitors: capm under the met4 top plate, a narrow neck of the met3 bottom plate up to its
    # trunk, and a met3 pad with a via3 stack for the top plate's trunk
    pad = cursor - MIM_SPACE
    tab = pad - 500 - 1500
    capm_top = tab - MIM_TAB
    plates, places, landings = db.Region(), mim_places(), {}
    for index, (top_net, bottom_net, x0, x1, l, plate, centre) in enumerate(places):
        capm = mim_unit(drawing, x0, x1, capm_top, l)
        plates.insert(capm.enlarged(PLATE_ENCLOSURE, PLATE_ENCLOSURE))
        plates.insert(db.Box(plate - 250, capm.top, plate + 250, tab))
        top_pad(drawing, centre, pad)
        drawing.box("met4", centre - 500, capm.center().y, centre + 500, pad + 500)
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
            trunk(drawing, x, ys)

    # port labels
    for net in PORTS:
        x, y = labels[net]
        drawing.label(net, x, y)
    drawing.save(OUT)
    bbox = drawing.cell.dbbox()
    print(f"core: {bbox.width():.1f} x {bbox.height():.1f} um")


main()