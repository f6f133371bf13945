"""Layout of the reference ladder (ip/ladder.spice) on SKY130 layers."""

import sys

import klayout.db as db

from primitives import IMPLANT, MCON_PITCH, PLATE_ENCLOSURE, SHARED_GAP, TAP, Drawing, mim_unit, top_pad

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ladder.gds"

# res_high_po_0p69 segments as the kit's generator draws them, in nm: the body under the poly resistor
# marker and a contact slot in a head at each end
SEGMENTS = 16
WIDTH = 690
BODY = 8000
HEAD = 2080
SLOT = (190, 2000)
PITCH = 1170
HEAD_METAL = 590
METAL = (BODY // 2 - 55, BODY // 2 + 2050)   # met1 of a head, from the body outwards
RPM_MARGIN = (290, 200)
NPC = 95

RING_GAP = 1000         # rpm to the substrate ring
TRACK_PITCH = 1000
TRACK_FIRST = 2500      # ring to the first track
CAP = 31000             # decoupling capacitors, 31 x 31 um
PAD_GAP = 2500          # bottom plate to the pads of the top plates

POLY_RESISTOR = (66, 13)
RPM = (86, 20)

TAPS = ["r1", "r2", "r3", "r4", "r5", "r6"]


def segment_x(index):
    """Centre of segment index, 0 and SEGMENTS + 1 being the dummies."""
    return (index * 2 - SEGMENTS - 1) * PITCH // 2


def head(drawing, x, sign):
    """Contact slot, li, mcons and met1 of the head beyond the body on the side of sign."""
    def box(layer, near, far, width):
        drawing.box(layer, x - width // 2, sign * near, x + width // 2, sign * far)

    box("licon", BODY // 2, BODY // 2 + SLOT[1], SLOT[0])
    box("li", BODY // 2 - 80, BODY // 2 + HEAD, WIDTH)
    box("met1", *METAL, HEAD_METAL)
    for column in (x - 180, x + 180):
        for index in range(6):
            centre = sign * (BODY // 2 + 95 + index * MCON_PITCH)
            drawing.square("mcon", column, centre, 170)


def via_stack(drawing, x, y, layers):
    """Vias and landing pads at x, y from met1 up through the given via layers."""
    sizes = {"via": 150, "via2": 200}
    for layer in layers:
        drawing.square(layer, x, y, sizes[layer])
    for layer in ("met1", "met2", "met3")[:len(layers) + 1]:
        drawing.square(layer, x, y, 400 if layer != "met3" else 500)


def main():
    drawing = Drawing("ladder")
    half = BODY // 2 + HEAD
    count = SEGMENTS + 2

    # segments and dummies
    marker = drawing.cell.shapes(drawing.layout.layer(*POLY_RESISTOR))
    for index in range(count):
        x = segment_x(index)
        drawing.box("poly", x - WIDTH // 2, -half, x + WIDTH // 2, half)
        drawing.box("npc", x - WIDTH // 2 - NPC, -half - NPC, x + WIDTH // 2 + NPC, half + NPC)
        marker.insert(db.Box(x - WIDTH // 2, -BODY // 2, x + WIDTH // 2, BODY // 2))
        for sign in (1, -1):
            head(drawing, x, sign)
    left, right = segment_x(0) - WIDTH // 2, segment_x(count - 1) + WIDTH // 2
    rpm = db.Box(left - RPM_MARGIN[0], -half - RPM_MARGIN[1], right + RPM_MARGIN[0], half + RPM_MARGIN[1])
    drawing.cell.shapes(drawing.layout.layer(*RPM)).insert(rpm)

    # series connections, the odd nodes at the top and the even ones at the bottom
    top_y, bottom_y = BODY // 2 + SLOT[1] // 2, -BODY // 2 - SLOT[1] // 2
    nodes = {}
    for node in range(1, SEGMENTS):
        x0, x1 = segment_x(node), segment_x(node + 1)
        sign = 1 if node % 2 else -1
        drawing.box("met1", x0, sign * METAL[0], x1, sign * METAL[1])
        nodes[node] = ((x0 + x1) // 2, sign * top_y)

    # substrate ring on vss, with the dummies' heads tied to it
    ring = rpm.enlarged(RING_GAP + TAP, RING_GAP + TAP)
    inner = rpm.enlarged(RING_GAP, RING_GAP)
    band = db.Region(ring) - db.Region(inner)
    drawing.region("tap", band)
    drawing.region("psdm", band.sized(IMPLANT) + db.Region(rpm))
    drawing.region("li", band)
    drawing.region("met1", band)
    for x0, y0, x1, y1 in ((ring.left, ring.bottom, ring.right, inner.bottom), (ring.left, inner.top, ring.right, ring.top)):
        for _, cx in drawing.contacts(0, x0 + 300, x1 - 300, MCON_PITCH):
            for layer in ("licon", "mcon"):
                drawing.square(layer, cx, (y0 + y1) // 2, 170)
    for x0, x1 in ((ring.left, inner.left), (inner.right, ring.right)):
        for _, cy in drawing.contacts(0, ring.bottom + 300, ring.top - 300, MCON_PITCH):
            for layer in ("licon", "mcon"):
                drawing.square(layer, (x0 + x1) // 2, cy, 170)
    for index, edge in ((0, ring.left), (count - 1, ring.right)):
        x = segment_x(index)
        for sign in (1, -1):
            drawing.box("met1", min(x, edge), sign * METAL[0], max(x, edge), sign * METAL[1])

    # references at the bottom ends, on met2 below the ring
    for name, index in (("vrefn", 1), ("vrefp", SEGMENTS)):
        x = segment_x(index)
        drawing.square("via", x, bottom_y, 150)
        drawing.box("met2", x - 200, ring.bottom - 1500, x + 200, bottom_y + 200)
        drawing.label(name, x, ring.bottom - 1300)

    # Decoupling capacitors in a row above, r1 to r6 from left to right, on one vss bottom plate. Each tap
    # climbs on met2 to its own met3 track, the outer taps on the lower tracks, so that no track crosses
    # another tap's climb, and both halves mirror each other.
    gap = SHARED_GAP
    plate_bottom = ring.top + TRACK_FIRST + len(TAPS) // 2 * TRACK_PITCH + PAD_GAP + 1000
    capm_bottom = plate_bottom + PLATE_ENCLOSURE
    plates = db.Region()
    pad_y = plate_bottom - PAD_GAP
    for index, name in enumerate(TAPS):
        centre = (index * 2 - len(TAPS) + 1) * (CAP + gap) // 2
        capm = mim_unit(drawing, centre - CAP // 2, centre + CAP // 2, capm_bottom + CAP, CAP)
        plates.insert(capm.enlarged(PLATE_ENCLOSURE, PLATE_ENCLOSURE))
        if index:
            plates.insert(db.Box(centre - CAP // 2 - gap, capm.bottom - PLATE_ENCLOSURE, centre - CAP // 2, capm.top + PLATE_ENCLOSURE))
        top_pad(drawing, centre, pad_y)
        drawing.box("met4", centre - 500, pad_y - 500, centre + 500, capm.center().y)

        x, y = nodes[3 + 2 * index]
        level = min(index, len(TAPS) - 1 - index)
        track = ring.top + TRACK_FIRST + level * TRACK_PITCH
        drawing.square("via", x, y, 150)
        drawing.box("met2", x - 200, y - 200, x + 200, track + 200)
        drawing.square("via2", x, track, 200)
        drawing.box("met3", min(x, centre) - 250, track - 250, max(x, centre) + 250, track + 250)
        drawing.box("met3", centre - 250, track - 250, centre + 250, pad_y)
        drawing.label(name, x, (y + ring.top) // 2 + 1500)
    drawing.region("met3", plates.merged())

    # bottom plate down to the ring at the centre, between the middle taps' tracks
    drawing.box("met3", -300, ring.top - TAP // 2, 300, plate_bottom + 100)
    via_stack(drawing, 0, ring.top - TAP // 2, ["via", "via2"])
    drawing.label("vss", 0, ring.top - TAP // 2)

    drawing.save(OUT)
    box = drawing.cell.dbbox()
    print(f"ladder: {box.width():.1f} x {box.height():.1f} um")


main()
