"""Layout of the StrongARM comparator (ip/comparator.spice) on SKY130 layers."""

import sys

from primitives import TRUNK_PITCH, Drawing, Row, draw_rows, mirrored, snap, strap_tracks, trunk, with_dummies

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds"

# Finger width and length in um; every finger is one instance of the schematic
PAIR = dict(w=1.5, l=0.5)           # xinp1-2, xrefn1-2, xinn1-2, xrefp1-2
KICK = dict(w=3, l=0.15)            # xkinp, xkrefp, xkrefn, xkinn
TAIL = dict(w=4, l=0.15)            # xtail
LATCH = dict(w=1.5, l=0.3)          # xnl, xnr, xpl, xpr
RESET = dict(w=0.84, l=0.15)        # xrl, xrr, xrdl, xrdr, xrt
GATE = dict(w=0.84, l=0.15)         # NAND nfets and pfets, inverter pfets
INVERTER_N = dict(w=0.42, l=0.15)   # inverter nfets

PORTS = "vdd vss inp inn refp refn strobe q".split()

# Nets of the left half and their partners on the right. A net that also has devices in the other
# half takes another name there (outl2 is outl in the right half), so that every strap stays in its
# own half and mirrors its partner's exactly; a met4 bridge joins the two names.
MIRRORED = [("outl", "outr"), ("left", "right"), ("inp", "inn"), ("refp", "refn"), ("q", "qb"), ("setn", "resetn"),
            ("bl1", "br1"), ("setmid", "resetmid"), ("outr2", "outl2"), ("right2", "left2"), ("inn2", "inp2"),
            ("refn2", "refp2"), ("qb2", "q2")]
MIRROR = {a: b for pair in MIRRORED for a, b in (pair, pair[::-1])}
LEFT = {a for a, _ in MIRRORED}
BRIDGED = {name: name[:-1] for name in MIRROR if name.endswith("2")}

LATCH_NODES = {"left", "right", "outl", "outr", "left2", "right2", "outl2", "outr2"}

BRIDGE = 500
BRIDGE_PITCH = 1000


def chain(text, group):
    """Fingers from 'drain (gate) node (gate) source'."""
    words = text.split()
    nodes = words[::2]
    gates = [word.strip("()") for word in words[1::2]]
    return [(gate, a, b, group["w"], group["l"], False) for gate, a, b in zip(gates, nodes, nodes[1:])]


def halves(left, centre=()):
    """A row whose right half mirrors its left half, with any centre fingers between them."""
    return list(left) + list(centre) + mirrored(left, MIRROR)


def build_rows():
    rows = []

    # output NAND latch and buffers. The NAND's inner node is contacted, as minimum-length gates with
    # their pads on one side need the wider gap.
    left = chain("q (setn) setmid (qb2) vss", GATE) + chain("bl1 (outl) vss (bl1) setn", INVERTER_N)
    rows.append(Row("logic_n", "n", halves(left), True))
    rows.append(Row("logic_p", "p", halves(chain("setn (bl1) vdd (qb2) q (setn) vdd (outl) bl1", GATE)), True))

    # resets of the latch and of the input pairs' drains
    rows.append(Row("reset", "p", halves(chain("left (strobe) vdd (strobe) outl", RESET)), True))

    # cross-coupled latch
    rows.append(Row("latch_p", "p", with_dummies(halves(chain("outl (outr2) vdd", LATCH)), 1, "vdd"), True))
    rows.append(Row("latch_n", "n", with_dummies(halves(chain("left (outr2) outl", LATCH)), 1, "vss"), True))

    # Both input pairs on one diffusion, the drains alternating left, right, left, right, and the right
    # half the mirror of the left.
    left = chain("tail (inp) left (refn2) tail (refp) right2 (inn2) tail", PAIR)
    rows.append(Row("pair", "n", with_dummies(halves(left), 1), True))

    # Kickback dummies either side of the tail, and the drivers of the kickback net and the tail's reset in
    # the last rows, so that the nets which swing at the strobe stay clear of the latch.
    centre = chain("vss (strobe) tail", TAIL) + chain("kd1 (strobe) vss (kd1) kick", INVERTER_N)
    rows.append(Row("kick", "n", with_dummies(halves(chain("kick (inp) kick (refp) kick", KICK), centre), 1), True))
    rows.append(Row("driver", "p", chain("tail (strobe) vdd", RESET) + chain("kd1 (strobe) vdd (kd1) kick", GATE)))
    return rows


def place_trunks(rows):
    """x of the met3 trunks of every net that two rows (or both sides of one) share, and of every bridged name.

    Partners go at mirrored places and every other net gets a trunk on each side, the latch's nodes
    nearest the centre to keep their straps short. No two trunks share a place on the grid."""
    lines, places = {}, {}
    for index, row in enumerate(rows):
        for x, net, side in row.lines():
            lines.setdefault(net, []).append(x)
            places.setdefault(net, set()).add((index, side))
    wanted = {net for net in places if len(places[net]) > 1} | set(BRIDGED) | set(BRIDGED.values())
    trunks, taken = {}, set()

    for net in sorted(wanted, key=lambda net: (net not in LATCH_NODES, -len(lines[net]), net)):
        if net in trunks:
            continue
        names = (net, MIRROR.get(net, net))
        xs = [abs(x) for name in names for x in lines[name]]
        step = 1 if net in LATCH_NODES else max(1, round(sum(xs) / len(xs) / TRUNK_PITCH))
        while step in taken or -step in taken:
            step += 1
        taken.update({step, -step})
        left, right = -step * TRUNK_PITCH, step * TRUNK_PITCH
        if names[0] == names[1]:
            trunks[net] = [left, right]
        else:
            first = net if net in LEFT else names[1]
            trunks[first], trunks[MIRROR[first]] = [left], [right]
    return trunks


def bridges(drawing, trunks, strap_ys):
    """met4 bridges from each bridged name's trunk to its net's, the two of a mirrored pair either side of the
    alias's straps, none nearer another that it overlaps than a bridge pitch."""
    placed = []
    for alias in sorted(BRIDGED, key=lambda name: (name not in LEFT, name)):
        net = BRIDGED[alias]
        x0, x1 = sorted((trunks[alias][0], trunks[net][0]))
        centre = sum(strap_ys[alias]) / len(strap_ys[alias])
        sign = 1 if alias in LEFT else -1
        y = snap(centre + sign * BRIDGE_PITCH / 2)
        while any(abs(y - other) < BRIDGE_PITCH and x0 <= hi and lo <= x1 for other, lo, hi in placed):
            y += sign * BRIDGE_PITCH
        placed.append((y, x0, x1))
        drawing.box("met4", x0 - BRIDGE // 2, y - BRIDGE // 2, x1 + BRIDGE // 2, y + BRIDGE // 2)
        for name in (alias, net):
            drawing.square("via3", trunks[name][0], y, 200)
            strap_ys[name].append(y)


def main():
    rows = build_rows()
    for row in rows:
        row.shift(snap(-row.width / 2))
    trunks = place_trunks(rows)
    layouts = [strap_tracks(row, trunks, MIRROR, PORTS) for row in rows]

    drawing = Drawing("comparator")
    _, strap_ys, labels = draw_rows(drawing, rows, layouts, trunks)
    bridges(drawing, trunks, strap_ys)
    for net, xs in trunks.items():
        for x in xs:
            trunk(drawing, x, strap_ys[net])
    for net in PORTS:
        drawing.label(net, *labels[net])
    drawing.save(OUT)
    box = drawing.cell.dbbox()
    print(f"comparator: {box.width():.1f} x {box.height():.1f} um")


main()
