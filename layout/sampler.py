"""Layout of the sampler (ip/sampler.spice): capacitor array, switches and DAC drivers on SKY130 layers."""

import sys

import klayout.db as db

from primitives import (
    PLATE_ENCLOSURE, TRUNK_PITCH, Drawing, Row, draw_rows, mim_unit, mirrored, nm, snap, strap_tracks, trunk,
)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sampler.gds"

# Array: one row of eight units between two rows of dummies, with a dummy at each end. Left to right the
# units alternate P N N P N P P N, so both sides share a centroid and the N side is the P side mirrored.
UNIT_W, UNIT_L = 12000, 12170
FLIP_W, FLIP_L = 12080, 12085   # the flip-around unit, as in the schematic
ORDER = ["p0", "n2", "n1", "p3", "n3", "p1", "p2", "n0"]
COLUMNS = len(ORDER) + 2
GAP_X = 4600           # capm to capm across a column gap, which carries a lead through a dummy row
CHANNEL = 3000         # capm to capm between the unit row and a dummy row
PITCH_X = UNIT_W + GAP_X
PITCH_Y = UNIT_L + CHANNEL
TAB_OFFSET = 4800      # a top plate's via4 from the unit's centre, towards its lead's column gap
SHIELD_W = 1200        # met3 of a dummy across the bar, over the neck below it
SHIELD_REACH = 6000    # how far that shield runs beyond the bar
SWITCH_SPREAD = 11000  # each summing node's strap from the unit row's centre
LEAD = 1600            # met5 leads, the layer's minimum width
BAR = 500              # met4 bars, which the leads join through a via4: a narrow bar has less fringe to ground
PIN_PITCH = 4800       # between the summing-node pins, as the routes over the core need it
BAR_GAP = 4000         # dummy capm to the centre of a summing-node bar
VIA4 = 800

# Switches, one finger per schematic device (gate, left, right, w, l, lvt)
TRACK_N, TRACK_P = (2, 0.15), (4, 0.35)
DAC_N, DAC_P = (3, 0.15), (6, 0.35)
FLIP_N, FLIP_P = (6, 0.15), (12, 0.35)
RESET_N, RESET_P = (2, 0.15), (4, 0.35)
TOP_P = (8, 0.35)

PORTS = ("vdd vss vinp vinn vrefp vrefn vcm topp topn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b phi2d "
         "dp2 dp1 dp0 dn2 dn1 dn0").split()

SIDE_SWAP = {"vinp": "vinn", "vrefp": "vrefn", "outp": "outn", "topp": "topn"}
SIDE_SWAP.update({f"bp{index}": f"bn{index}" for index in range(4)})
SIDE_SWAP.update({value: key for key, value in list(SIDE_SWAP.items())})


def bottom_net(unit):
    return ("bp" if unit[0] == "p" else "bn") + unit[1]


def unit_x(column):
    return (column - (COLUMNS - 1) / 2) * PITCH_X


def gap_x(position):
    """Column gap whose trunk carries a unit's bottom plate: the gap on the outer side of the unit."""
    column = position + 1
    return snap(unit_x(column) + (-PITCH_X / 2 if position < len(ORDER) // 2 else PITCH_X / 2))


def switch_fingers(kind):
    """Fingers of the P side's switches in trunk order, left of the centre; the N side is their mirror."""
    track, dac, flip, reset = (TRACK_N, DAC_N, FLIP_N, RESET_N) if kind == "n" else (TRACK_P, DAC_P, FLIP_P, RESET_P)
    phase1, phase2 = ("phi1", "phi2") if kind == "n" else ("phi1b", "phi2b")
    suffix = "" if kind == "n" else "b"
    fingers = []
    for position in range(len(ORDER) // 2):
        unit = ORDER[position]
        plate = bottom_net(unit)
        swap = (lambda net: SIDE_SWAP.get(net, net)) if unit[0] == "n" else (lambda net: net)
        index = unit[1]
        fingers.append((phase1, swap("vinp"), plate, *track, True))
        if index == "3":
            fingers.append((phase2, plate, swap("outp"), *flip, True))
            fingers.append((phase1, swap("outp"), "vcm", *reset, True))
        else:
            fingers.append((f"mid{suffix}{index}", "vcm", plate, *dac, True))
            fingers.append((f"hi{suffix}{index}", plate, swap("vrefp"), *dac, True))
            fingers.append((f"lo{suffix}{index}", swap("vrefn"), plate, *dac, True))
    return fingers


def gate(kind, name, inputs, output, parallel, width):
    """Fingers of one static gate's n or p half: parallel devices share the output, series ones chain."""
    rail = "vss" if kind == "n" else "vdd"
    if parallel:
        nodes = [output if index % 2 == 0 else rail for index in range(len(inputs) + 1)]
    else:
        nodes = [output] + [f"{name}_{index}" for index in range(1, len(inputs))] + [rail]
    return [(net, a, b, width, 0.15, False) for net, a, b in zip(inputs, nodes, nodes[1:])]


def driver_fingers(kind, index):
    """One break-before-make driver: select inverters, requests, interlocked enables and gate drivers."""
    n = kind == "n"
    names = {net: f"{net}{index}" for net in ("hi", "hib", "mid", "midb", "lo", "lob", "dp", "dn")}
    local = {net: f"xdrv{index}_{net}" for net in ("dpb", "dnb", "reqhi", "reqlo", "reqmid", "enhin", "enmidn", "enlon")}
    net = {**names, **local, "phi2d": "phi2d"}
    fingers = []

    # selects inverted
    for source, target in (("dp", "dpb"), ("dn", "dnb")):
        fingers += gate(kind, None, [net[source]], net[target], True, 0.42 if n else 0.84)

    # requests: nor2, parallel n and series p, the second input next to the output
    for inputs, output in ((("dpb", "dn"), "reqhi"), (("dnb", "dp"), "reqlo"), (("dp", "dn"), "reqmid")):
        inputs = inputs if n else inputs[::-1]
        fingers += gate(kind, f"{net[output]}_{kind}", [net[name] for name in inputs], net[output], n,
                        0.42 if n else 1.26)

    # enables: nand4, series n and parallel p
    for inputs, output in ((("phi2d", "reqhi", "midb", "lob"), "enhin"), (("phi2d", "reqmid", "hib", "lob"), "enmidn"),
                           (("phi2d", "reqlo", "hib", "midb"), "enlon")):
        fingers += gate(kind, f"{net[output]}_{kind}", [net[name] for name in inputs], net[output], not n,
                        1.26 if n else 0.84)

    # gate drivers
    for source, target, size in (("enhin", "hi", 1), ("enmidn", "mid", 1), ("enlon", "lo", 1),
                                 ("hi", "hib", 1.5), ("mid", "midb", 1.5), ("lo", "lob", 1.5)):
        fingers += gate(kind, None, [net[source]], net[target], True, size if n else 2 * size)
    return fingers


def build_rows():
    rows = []
    for kind in ("p", "n"):
        half = switch_fingers(kind)
        rows.append(Row(f"switch_{kind}", kind, half + mirrored(half, SIDE_SWAP), True))
    for kind in ("p", "n"):
        fingers = []
        for index in range(3):
            fingers += driver_fingers(kind, index)
        rows.append(Row(f"driver_{kind}", kind, fingers))
    return rows


def top_rows():
    """The two top-plate switches, one a row, so that each summing node's strap faces its own bar."""
    return [Row(f"top_{net}", "p", [("phi1eb", net, "vcm", *TOP_P, True)]) for net in ("topp", "topn")]


def place_trunks(rows, pinned):
    """met3 trunks: the pinned ones, mirrored partners at mirrored places, the rest near their lines."""
    trunks = {net: list(xs) for net, xs in pinned.items()}
    taken = [x for xs in trunks.values() for x in xs]
    found, lines_x = {}, {}
    for index, row in enumerate(rows):
        for x, net, side in row.lines():
            found.setdefault(net, set()).add(index)
            lines_x.setdefault(net, []).append(x)

    def free(x):
        return all(abs(x - other) >= TRUNK_PITCH for other in taken)

    def nearest(target):
        target = round(target / TRUNK_PITCH) * TRUNK_PITCH
        return next(x for step in range(400) for x in (target + step * TRUNK_PITCH, target - step * TRUNK_PITCH)
                    if free(x))

    wanted = sorted((net for net, places in found.items() if len(places) > 1 and net not in trunks),
                    key=lambda net: (-len(found[net]), net))
    for net in wanted:
        partner = SIDE_SWAP.get(net)
        if partner in trunks:
            continue
        centre = sum(lines_x[net]) / len(lines_x[net])
        if partner and partner in found:
            offset = max(TRUNK_PITCH, round(abs(centre) / TRUNK_PITCH) * TRUNK_PITCH)
            while not (free(offset) and free(-offset)):
                offset += TRUNK_PITCH
            left, right = (net, partner) if centre < 0 else (partner, net)
            trunks[left], trunks[right] = [-offset], [offset]
            taken.extend([-offset, offset])
        else:
            x = nearest(centre)
            trunks[net] = [x]
            taken.append(x)
    return trunks


def via_stack(drawing, x, y):
    """From a met2 strap up to met4 at one point."""
    drawing.square("via2", x, y, 200)
    drawing.box("met3", x - 400, y - 250, x + 400, y + 250)
    for dx in (-200, 200):
        drawing.square("via3", x + dx, y, 200)
    drawing.box("met4", x - 500, y - 300, x + 500, y + 300)


def pin(drawing, layer, net, x, y):
    drawing.cell.shapes(drawing.layout.layer(layer, 5)).insert(db.Text(net, x, y))


def draw_array(drawing, top):
    """Units, dummies, bottom-plate necks, and the met5 leads of the top plates.

    Returns the y of the two bars, each bottom plate's landing and the array's x extent."""
    rows_y = [top - row * PITCH_Y for row in range(3)]
    bars = (rows_y[0] + BAR_GAP, rows_y[2] - UNIT_L - BAR_GAP)
    metal3, metal4 = db.Region(), db.Region()
    landings = {}
    half_w = UNIT_W // 2
    for row, capm_top in enumerate(rows_y):
        for column in range(COLUMNS):
            x = snap(unit_x(column))
            position = column - 1
            active = row == 1 and 0 <= position < len(ORDER)
            unit = ORDER[position] if active else None
            width, length = (FLIP_W, FLIP_L) if unit and unit[1] == "3" else (UNIT_W, UNIT_L)
            capm = mim_unit(drawing, x - width // 2, x + width // 2, capm_top, length)
            metal3.insert(capm.enlarged(PLATE_ENCLOSURE, PLATE_ENCLOSURE))
            if not active:
                dummy(drawing, metal3, metal4, capm, row, column, bars)
                continue

            # bottom plate: a stub below the centre drops to a met2 neck, which passes under the dummy below
            # and the shield that it carries across the bar, and lands on a met3 trunk
            stub = capm.bottom - PLATE_ENCLOSURE - 400
            metal3.insert(db.Box(x - 300, stub - 300, x + 300, capm.bottom))
            landing = bars[1] - LEAD // 2 - SHIELD_REACH - 1000
            drawing.square("via2", x, stub, 200)
            drawing.box("met2", x - 250, landing - 250, x + 250, stub + 250)
            drawing.square("via2", x, landing, 200)
            landings[bottom_net(unit)] = (x, landing)

            # top plate: a met4 tab beside its centre, a via4 (Magic refuses one over the capm's via3 field),
            # then a met5 lead across the channel to the column gap, through the dummy row to the bar
            up = unit[0] == "p"
            inward = 1 if position < len(ORDER) // 2 else -1
            edge, sign = (capm.top, 1) if up else (capm.bottom, -1)
            tab_x = x + inward * TAB_OFFSET
            via_y = edge + sign * (PLATE_ENCLOSURE + 150 + VIA4 // 2)
            metal4.insert(db.Box(tab_x - VIA4 // 2 - 190, edge, tab_x + VIA4 // 2 + 190, via_y + sign * (VIA4 // 2 + 190)))
            drawing.square("via4", tab_x, via_y, VIA4)
            jog_y = edge + sign * CHANNEL // 2
            gap = x + inward * PITCH_X // 2
            bar_y = bars[0] if up else bars[1]
            for x0, y0, x1, y1 in ((tab_x, via_y, tab_x, jog_y), (tab_x, jog_y, gap, jog_y), (gap, jog_y, gap, bar_y)):
                drawing.box("met5", min(x0, x1) - LEAD // 2, min(y0, y1) - LEAD // 2, max(x0, x1) + LEAD // 2,
                            max(y0, y1) + LEAD // 2)
            drawing.square("via4", gap, bar_y, VIA4)
            metal4.insert(db.Box(gap - 600, bar_y - 600, gap + 600, bar_y + 600))

    # A rail beyond each bar joins the dummies' shields, so that no met3 lies under a lead in a gap.
    for bar_y, sign in ((bars[0], 1), (bars[1], -1)):
        end = bar_y + sign * (LEAD // 2 + SHIELD_REACH)
        metal3.insert(db.Box(snap(unit_x(0)) - SHIELD_W // 2, end, snap(unit_x(COLUMNS - 1)) + SHIELD_W // 2,
                             end - sign * 500))

    drawing.region("met3", metal3.merged())
    drawing.region("met4", metal4.merged())
    left = snap(unit_x(0)) - half_w
    right = snap(unit_x(COLUMNS - 1)) + half_w
    return bars, landings, (left, right)


def dummy(drawing, metal3, metal4, capm, row, column, bars):
    """A dummy unit with both plates on vss, joined to the others in met3 by the rails and across the channels.

    A dummy above or below the units carries a met3 shield across the bar, over the neck that passes under it."""
    x = capm.center().x
    if row == 1:
        outward = -1 if column == 0 else 1
        for edge, sign in ((capm.top, 1), (capm.bottom, -1)):
            metal3.insert(db.Box(x - 500, edge, x + 500, edge + sign * (CHANNEL + PLATE_ENCLOSURE)))
        tab_y, sign = capm.top, 1
    else:
        sign = 1 if row == 0 else -1
        edge = capm.top if row == 0 else capm.bottom
        bar_y = bars[0] if row == 0 else bars[1]
        metal3.insert(db.Box(x - SHIELD_W // 2, edge, x + SHIELD_W // 2, bar_y + sign * (LEAD // 2 + SHIELD_REACH)))
        tab_y = edge
    via_y = tab_y + sign * 800
    metal4.insert(db.Box(x - 1300, tab_y, x + 1300, tab_y + sign * 1200))
    for dx in ((-1000, -500, 0, 500, 1000) if row == 1 else (-300, 300)):
        drawing.square("via3", x + dx, via_y, 200)
    if row == 1:
        metal3.insert(db.Box(x - 1200, tab_y, x + 1200, via_y + 300))


def main():
    drawing = Drawing("sampler")
    for name, spec in (("via4", (71, 44)), ("met5", (72, 20))):
        drawing.layers[name] = drawing.layout.layer(*spec)
    bars, landings, (left, right) = draw_array(drawing, 0)

    # switch and driver rows under the array
    rows = build_rows()
    for row in rows:
        row.shift(snap(-row.width / 2))
    pinned = {net: [x] for net, (x, _) in landings.items()}
    pinned["vss"] = [snap(unit_x(0)), snap(unit_x(COLUMNS - 1))]
    trunks = place_trunks(rows, pinned)

    # the top-plate switches sit right of the array, with their trunks on their left
    switches = top_rows()
    for row in switches:
        row.shift(right + 6000 - row.taps[0])
    switch_trunks = {"vdd": [right + 2000], "vcm": [right + 3000], "phi1eb": [right + 4000]}
    edge = switches[0].taps[1] + 3500
    x_edge = edge - 500

    # The outputs' straps run out to the edge, where they meet the core's.
    reaching = {net: xs + switch_trunks.get(net, []) for net, xs in trunks.items()}
    for net in ("outp", "outn"):
        reaching[net] = reaching[net] + [x_edge]

    layouts = [strap_tracks(row, reaching, SIDE_SWAP, PORTS) for row in rows]
    cursor, strap_ys, labels = draw_rows(drawing, rows, layouts, reaching, bars[1] - LEAD // 2 - SHIELD_REACH - 2000)
    for net, (x, y) in landings.items():
        strap_ys[net].append(y)

    # both summing-node straps run to the edge, placed evenly about the unit row's centre
    switch_layouts = []
    for row in switches:
        spans, top_tracks, bottom_tracks = strap_tracks(row, switch_trunks, {}, PORTS)
        net = row.name[4:]
        spans[net, "bottom"] = (spans[net, "bottom"][0], edge, spans[net, "bottom"][2])
        switch_layouts.append((spans, top_tracks, bottom_tracks))
    # The topn row is the topp row mirrored about the unit row's centre, so that each summing node's
    # vertical passes its own switch exactly as the other does.
    trial = Drawing("trial")
    _, trial_ys, _ = draw_rows(trial, switches[:1], switch_layouts[:1], switch_trunks, 0)
    centre_y = -PITCH_Y - UNIT_L // 2
    cursor = centre_y + SWITCH_SPREAD - trial_ys["topp"][0]
    _, switch_ys, switch_labels = draw_rows(drawing, switches[:1], switch_layouts[:1], switch_trunks, cursor)
    mirror = Drawing("mirror")
    _, ys, row_labels = draw_rows(mirror, switches[1:], switch_layouts[1:], switch_trunks, cursor)
    flip = db.Trans(db.Trans.M0, 0, 2 * centre_y)
    for index in mirror.layout.layer_indexes():
        target = drawing.layout.layer(mirror.layout.get_info(index))
        for shape in mirror.cell.shapes(index).each():
            drawing.cell.shapes(target).insert(shape, flip)
    for net, values in ys.items():
        switch_ys.setdefault(net, []).extend(2 * centre_y - y for y in values)
    for net, (x, y) in row_labels.items():
        switch_labels.setdefault(net, (x, 2 * centre_y - y))
    # Each of these trunks crosses both bars, so that it couples to the two summing nodes alike.
    beyond = [bars[0] + LEAD // 2 + 1000, bars[1] - LEAD // 2 - 1000]
    for net, xs in switch_trunks.items():
        for x in xs:
            trunk(drawing, x, switch_ys[net] + strap_ys.get(net, []) + beyond)

    # summing-node verticals: each bar turns at the edge, drops to its switch's strap on the way and ends
    # at its pin, the two pins PIN_PITCH apart about the unit row's centre
    for net, bar_y, sign in (("topp", bars[0], 1), ("topn", bars[1], -1)):
        strap_y = switch_ys[net][0]
        pin_y = centre_y + sign * PIN_PITCH // 2
        drawing.box("met4", -PITCH_X * 3 - 600, bar_y - BAR // 2, x_edge + BAR // 2, bar_y + BAR // 2)
        drawing.box("met4", x_edge - BAR // 2, min(bar_y, pin_y) - BAR // 2, x_edge + BAR // 2,
                    max(bar_y, pin_y) + BAR // 2)
        via_stack(drawing, x_edge, strap_y)
        pin(drawing, 71, net, x_edge, pin_y)

    for net in ("outp", "outn"):
        for y in strap_ys[net]:
            drawing.box("met3", x_edge - 300, y - 200, x_edge + 300, y + 200)
        pin(drawing, 70, net, x_edge, strap_ys[net][0])

    # the vss trunks end on the dummies' met3 at both ends of the array
    for x in trunks["vss"]:
        strap_ys["vss"].append(bars[1] - LEAD // 2 - SHIELD_REACH)
    for net, xs in trunks.items():
        for x in xs:
            trunk(drawing, x, strap_ys[net])

    # phi1e has no device in the sampler: its port is a lone met2 pad beside phi1eb's strap
    x, y = switch_labels["phi1eb"]
    labels["phi1e"] = (switches[0].taps[1] + 1500, y - 2500)
    drawing.box("met2", labels["phi1e"][0] - 300, labels["phi1e"][1] - 300, labels["phi1e"][0] + 300,
                labels["phi1e"][1] + 300)
    for net in PORTS:
        if net in ("topp", "topn", "outp", "outn"):
            continue
        x, y = labels.get(net) or switch_labels[net]
        drawing.label(net, x, y)
    drawing.save(OUT)
    bbox = drawing.cell.dbbox()
    print(f"sampler: {bbox.width():.1f} x {bbox.height():.1f} um")


main()
