"""Can a block router land a via on each pin? A model of OpenROAD's pin access.

OpenROAD's detailed router (FlexPA) looks for access points on every maximal
rectangle of a Metal1 pin: at the rectangle's centre, and at the crossings
of the platform's Metal2 tracks (x pitch 0.42 um) with the rectangle (with
the centre line for a horizontal strip lower than two wire widths). A point
serves if a Via1 there breaks no rule against the cell's other shapes AND
a Metal2 stub of three wire widths leaves the via in one of the four
directions without breaking Metal2 spacing (FlexPA checkViaPlanarAccess /
genEndPoint). The LEF puts all of a cell's own Metal2 in the OBS, so the
pin's own Metal2 blocks the stub as well. No access point at all aborts
the block's routing (DRT-0073).

The detailed router's model is wider than FlexPA's: a stub that leaves
sideways (Metal2 against its preferred vertical direction) or a short one
between two horizontal Metal2 bars of the cell passed FlexPA, and the
router then left shorts and spacing violations there that it never
resolved (all-cells block, 2026-12-16: pins A and Z of new-static TH22).
So a point serves here only if a straight vertical Metal2 run from the via
reaches a Via2 on the next Metal3 track (route.ESCAPE), wherever the row
puts those tracks, without passing over another pin's landing strip
(where that pin's via lands). The pin's own Metal2 is part of its LEF pin
(PORT on Metal2), so it is no obstacle to the pin.

The track phase depends on where the cell is placed, so a pin passes if one
rectangle's centre serves, or if, for every phase of the Metal2 tracks, some
on-track point serves. Numbers in nm.
"""
import klayout.db as db

from nalto.layout.frame import r
from nalto.layout.route import ESCAPE, ESCAPE_MID

TRACK_PITCH = 420        # Metal2 x pitch, $FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl
PHASE_STEP = 20          # cell origins sit on the 0.48 um site, the tracks anywhere
# (Metal1 pad half w/h, Metal2 pad half w/h) of the tech LEF's Via1_XX/XY/YX/YY
VIA_PADS = (((145, 105), (145, 100)), ((145, 105), (100, 145)),
            ((105, 145), (145, 100)), ((105, 145), (100, 145)))
VIA2_HALF_W = 145        # Metal2 pad of Via2_XX (sg13g2_tech.lef), as wide as Via1's
RAIL_SPACE = 220         # M1.e: the rails are wide and long


def _region(boxes):
    reg = db.Region()
    for b in boxes:
        reg.insert(db.Box(*b))
    return reg.merged()


def _clear(reg, box, space):
    """No shape of `reg` within `space` of `box`."""
    x0, y0, x1, y1 = box
    return not reg.interacting(db.Region(db.Box(x0 - space + 1, y0 - space + 1,
                                                x1 + space - 1, y1 + space - 1))).count() \
        if not reg.is_empty() else True


def _point_serves(x, y, ctx):
    """A via at (x, y) with one of the kit's pads and a vertical Metal2 run
    out (up, down or both ways) to a Via2 pad on the next Metal3 track."""
    width, height, oth_m1, rails, cuts, m2, m2_run = ctx
    half_cut = r("V1.a") // 2
    cut = (x - half_cut, y - half_cut, x + half_cut, y + half_cut)
    if not _clear(cuts, cut, r("V1.b")):
        return False
    for (w1, h1), (w2, h2) in VIA_PADS:
        p1 = (x - w1, y - h1, x + w1, y + h1)
        p2 = (x - w2, y - h2, x + w2, y + h2)
        if p1[0] < 0 or p2[0] < 0 or p1[2] > width or p2[2] > width:
            continue      # FlexPA keeps both pads inside the cell boundary
        if not (_clear(oth_m1, p1, r("M1.b")) and _clear(rails, p1, RAIL_SPACE)):
            continue
        if not _clear(m2, p2, r("M2.b")):
            continue
        runs = ((x - VIA2_HALF_W, y, x + VIA2_HALF_W, y + ESCAPE),
                (x - VIA2_HALF_W, y - ESCAPE, x + VIA2_HALF_W, y),
                (x - VIA2_HALF_W, y - ESCAPE_MID, x + VIA2_HALF_W, y + ESCAPE_MID))
        if any(_clear(m2_run, s, r("M2.b")) for s in runs):
            return True
    return False


def _max_rects(reg):
    """Maximal rectangles of a Manhattan region (as FlexPA takes them):
    every box of the region grown along x, then along y, as far as it stays
    inside; and the same the other way round."""
    out = set()
    boxes = [p.bbox() for p in reg.decompose_trapezoids_to_region().each()]
    for b in boxes:
        for order in ("xy", "yx"):
            box = [b.left, b.bottom, b.right, b.top]
            for axis in order:
                lo, hi = (0, 2) if axis == "x" else (1, 3)
                box[lo] -= _reach(reg, box, lo, -1)
                box[hi] += _reach(reg, box, hi, +1)
            out.add(tuple(box))
    return sorted(out)


def _reach(reg, box, side, sign, limit=40000):
    """How far (5 nm steps) one side of `box` moves out and stays in `reg`."""
    lo, hi = 0, limit // 5
    while lo < hi:
        mid = (lo + hi + 1) // 2
        b = list(box)
        b[side] += sign * mid * 5
        if _inside(reg, b):
            lo = mid
        else:
            hi = mid - 1
    return lo * 5


def _inside(reg, box):
    return (db.Region(db.Box(*box)) - reg).is_empty()


def pin_access_problems(store, pin_boxes, pin_island, width, height) -> dict:
    """{pin: why} for each pin a block router could not reach.
    `pin_island(net, box)` gives the pin's Metal1 boxes (the LEF pin shape)."""
    m1 = store.boxes.get("Metal1", ())
    m2_all = store.boxes.get("Metal2", ())
    cuts = _region(b for b, _ in store.boxes.get("Via1", ()))
    rh = max(b[3] for b, n in m1 if n == "VSS" and b[1] < 0) if m1 else 0
    rails = _region([(0, -rh, width, rh), (0, height - rh, width, height + rh)])
    problems = {}
    for pin, box in pin_boxes.items():
        island = pin_island(pin, box)
        pin_reg = _region(island)
        oth_m1 = _region(b for b, n in m1 if n != pin or b not in island) - pin_reg
        m2 = _region(b for b, n in m2_all if n != pin)
        # the run must not pass another pin's landing strip either: that
        # pin's via lands there (two inputs stacked on one column left the
        # detailed router with a short between their nets in the all-cells
        # block, new-static TH13 and static TH33)
        m2_run = m2 + _region(b for p, b in pin_boxes.items() if p != pin)
        ctx = (width, height, oth_m1, rails, cuts, m2, m2_run)
        rects = [rc for rc in _max_rects(pin_reg)
                 if min(rc[2] - rc[0], rc[3] - rc[1]) >= r("M1.a")]
        if any(_point_serves((x0 + x1) // 2, (y0 + y1) // 2, ctx) for x0, y0, x1, y1 in rects):
            continue
        lost = []
        for phase in range(0, TRACK_PITCH, PHASE_STEP):
            if not any(_phase_serves(rc, phase, ctx) for rc in rects):
                lost.append(phase)
        if lost:
            problems[pin] = (f"no via with a Metal2 way out at the centre of any pin rectangle, "
                             f"nor on the Metal2 tracks at {len(lost)} of "
                             f"{TRACK_PITCH // PHASE_STEP} track phases")
    return problems


def _phase_serves(rect, phase, ctx):
    x0, y0, x1, y1 = rect
    hw = r("M1.a") // 2
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal and (y1 - y0) < 2 * r("M1.a"):
        ys = [(y0 + y1) // 2]
    else:      # Metal1 tracks move with the row too; try the centre and the ends
        ys = sorted({(y0 + y1) // 2, y0 + hw, y1 - hw})
    x = x0 + (phase - x0) % TRACK_PITCH
    while x <= x1:
        if any(_point_serves(x, y, ctx) for y in ys):
            return True
        x += TRACK_PITCH
    return False
