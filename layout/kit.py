# ==============================================================================
# kit.py  rule constants and drawing primitives of the kit
# ==============================================================================
import klayout.db as db

# ------------------------------------------------------------------------------
# Kit rules, um
# ------------------------------------------------------------------------------
GRID       = 0.005
CNT_SIZE   = 0.16   # Cnt.a
CNT_SPACE  = 0.18   # Cnt.b
CNT_ACT    = 0.07   # Cnt.c
CNT_POLY   = 0.07   # Cnt.d
CNT_GATE   = 0.14   # Cnt.e
POLY_ACT   = 0.07   # Gat.d
SAL_POLY   = 0.2    # Sal.c
SAL_SPACE  = 0.42   # Sal.b
M1_SPACE   = 0.22   # M1.e
MX_WIDTH   = 0.38   # M2.d to M5.d, 0.144 um2 as a square pad
MX_SPACE   = 0.22   # M2.b to M5.b
VIA_SIZE   = 0.19   # V1.a to V4.a
TV_SIZE    = 0.42   # TV1.a
TV_M5_ENC  = 0.1    # TV1.c
TM1_WIDTH  = 1.64   # TM1.a, TV1.d
TM1_SPACE  = 1.64   # TM1.b
MIM_M5_ENC = 0.6    # MIM.c
M1_GAP     = 0.18   # M1.b
NW_SPACE   = 1.8    # NW.b1
NW_NACT    = 0.62   # NW.d1
NW_TIE     = 0.62   # NW.c1, NW.e1, NW.f1
TGO_ACT    = 0.27   # TGO.a, TGO.b
TGO_SPACE  = 0.86   # TGO.e

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0),  "poly": (5, 0),   "cont": (6, 0),   "psd": (14, 0),  "nwell": (31, 0), "tgo": (44, 0),
    "m1":    (8, 0),  "via1": (19, 0),  "m2":   (10, 0),  "via2": (29, 0), "m3":    (30, 0), "via3": (49, 0),
    "m4":    (50, 0), "via4": (66, 0),  "m5":   (67, 0),  "topvia1": (125, 0), "tm1": (126, 0),
    "boundary": (189, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS   = ["via1", "via2", "via3", "via4", "topvia1"]
TEXT   = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}

layout = db.Layout()
layout.dbu = 0.001


def snap(value):
    return round(value / GRID) * GRID


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer(name)).insert(box)
    return box


def region(cell, name, keep, cut):
    """A layer drawn as the box keep less the box cut."""
    shapes = db.Region(db.DBox(*keep).to_itype(layout.dbu)) - db.Region(db.DBox(*cut).to_itype(layout.dbu))
    cell.shapes(layer(name)).insert(shapes)
    return shapes.bbox().to_dtype(layout.dbu)


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.DText(text, snap(x), snap(y)))


def center(box):
    return (box.left + box.right) / 2


def middle(box):
    return (box.bottom + box.top) / 2


def via(cell, x, y, lower, upper, columns=1):
    """Stacked cuts from metal lower to metal upper (1 Metal1, 6 TopMetal1), with pads."""
    half = MX_WIDTH / 2
    span = (columns - 1) * (VIA_SIZE + MX_SPACE) / 2
    for level in range(lower, upper):
        if level == 5:
            size = TV_SIZE / 2 + TV_M5_ENC + 0.1
            rect(cell, "topvia1", x - TV_SIZE / 2, y - TV_SIZE / 2, x + TV_SIZE / 2, y + TV_SIZE / 2)
            rect(cell, "m5", x - size, y - size, x + size, y + size)
            rect(cell, "tm1", x - TM1_WIDTH / 2, y - TM1_WIDTH / 2, x + TM1_WIDTH / 2, y + TM1_WIDTH / 2)
            continue
        for column in range(columns):
            cx = x - span + column * (VIA_SIZE + MX_SPACE)
            rect(cell, VIAS[level - 1], cx - VIA_SIZE / 2, y - VIA_SIZE / 2, cx + VIA_SIZE / 2, y + VIA_SIZE / 2)
        for metal in (level, level + 1):
            rect(cell, METALS[metal - 1], x - span - half, y - half, x + span + half, y + half)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
SD_COLUMN  = 0.38                                   # the PCells' gate pitch less L
STRAP_GAP  = 0.3                                    # source strap below the active area
GATE_STRAP = POLY_ACT + 0.03                        # poly strap above it
GATE_PAD   = GATE_STRAP + CNT_POLY + CNT_SIZE + 0.1 # top of the gate's Metal1 pad
DRAIN_GAP  = GATE_PAD + M1_SPACE                    # drain strap above the gate pad
DRAIN_TOP  = DRAIN_GAP + MX_WIDTH


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise SystemExit(f"no PCell {name}: run under klayout -zz with KLAYOUT_PATH at the kit's klayout folder")
    return cell


def shapes_of(cell, name):
    """The boxes of a layer, each once. Some PCells draw their stripes twice."""
    boxes = {(box.left, box.bottom, box.right, box.top) for box in (shape.dbbox() for shape in cell.each_shape(layer(name)))}
    return [db.DBox(*box) for box in sorted(boxes)]


def mos(cell, kind, w, l, ng, x, y, flip=False, gate_left=False, spread=False):
    """A MOS PCell with its gates joined by poly to a contacted pad at one side,
    the sources joined by a Metal1 strap below and the drains by one above.
    spread puts the drain's via past the gate pad and the source's at the far
    side, so that the gate line runs between them.
    Returns its s and d straps, g pad, active area and the x of the drain's
    and the source's vias."""
    device = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    turn = db.DCplxTrans(1, 0, flip, x, y)
    cell.insert(db.DCellInstArray(device.cell_index(), turn))
    stripes, gates = shapes_of(device, "m1"), shapes_of(device, "poly")
    active = db.DBox()
    for box in shapes_of(device, "activ"):
        active += box
    top, right = active.top, active.right

    local = []
    for index, stripe in enumerate(stripes):
        if index % 2:
            local.append(("m1", db.DBox(stripe.left, top, stripe.right, top + DRAIN_GAP)))
        else:
            local.append(("m1", db.DBox(stripe.left, -STRAP_GAP, stripe.right, 0)))
    sources, drains = stripes[0::2], stripes[1::2]
    s = db.DBox(sources[0].left - 0.15, -STRAP_GAP - MX_WIDTH, sources[-1].right + 0.15, -STRAP_GAP)
    d = db.DBox(drains[0].left - (0.4 if ng == 1 else 0.2), top + DRAIN_GAP, drains[-1].right, top + DRAIN_TOP)
    contact = db.DBox(right + CNT_GATE + 0.11, top + GATE_STRAP + CNT_POLY,
                      right + CNT_GATE + 0.11 + CNT_SIZE, top + GATE_STRAP + CNT_POLY + CNT_SIZE)
    pad, g = contact.enlarged(CNT_POLY, CNT_POLY), contact.enlarged(0.1, 0.1)
    if gate_left:
        pad, g, contact = (db.DBox(right - box.right, box.bottom, right - box.left, box.top) for box in (pad, g, contact))
    strap = db.DBox(min(gates[0].left, pad.left), pad.bottom, max(gates[-1].right, pad.right), pad.top)

    # a lone drain's via keeps clear of the gate pad's and of the far source's
    reach = max(d.left + MX_WIDTH / 2, 0.75) if ng == 1 else center(d)
    source = s.left + 0.23
    if spread:
        half = MX_WIDTH / 2
        reach = center(g) + (MX_SPACE + MX_WIDTH) * (-1 if gate_left else 1)
        d += db.DBox(reach - half, d.bottom, reach + half, d.top)
        if gate_left:
            source = right + 0.5
            s += db.DBox(s.left, s.bottom, source + half, s.top)

    local += [("m1", s), ("m1", d), ("m1", g), ("poly", pad), ("poly", strap), ("cont", contact)]
    for name, box in local:
        placed = turn * box
        rect(cell, name, placed.left, placed.bottom, placed.right, placed.top)
    return {"s": turn * s, "d": turn * d, "g": turn * g, "active": turn * active,
            "reach": (turn * db.DPoint(reach, 0)).x, "source": (turn * db.DPoint(source, 0)).x}


def place(cell, kind, w, l, ng, x, y, turned=False):
    """A bare MOS PCell with its active area's lower left corner at (x, y),
    turned by 90 degrees if asked, so that its gates run along x. Returns its
    Metal1 stripes and gate stripes, left to right or bottom to top, and its
    active area."""
    device = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    active = db.DBox()
    for box in shapes_of(device, "activ"):
        active += box
    turn = db.DTrans.R90 if turned else db.DTrans.R0
    corner = (turn * active).p1
    move = db.DTrans(x - corner.x, y - corner.y) * turn
    cell.insert(db.DCellInstArray(device.cell_index(), move))
    order = (lambda box: (box.bottom, box.left)) if turned else (lambda box: (box.left, box.bottom))
    return {"stripes": sorted((move * box for box in shapes_of(device, "m1")), key=order),
            "gates": sorted((move * box for box in shapes_of(device, "poly")), key=order),
            "active": move * active}


def tap(cell, x0, y0, x1, y1, substrate):
    """A tie strip: Activ under Metal1 with a row of contacts, in pSD for the substrate."""
    rect(cell, "activ", x0, y0, x1, y1)
    rect(cell, "m1", x0, y0, x1, y1)
    if substrate:
        rect(cell, "psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    pitch = CNT_SIZE + CNT_SPACE
    count = int((x1 - x0 - 2 * CNT_ACT + CNT_SPACE) / pitch)
    start = (x0 + x1) / 2 - (count * pitch - CNT_SPACE) / 2
    cy = (y0 + y1) / 2
    for index in range(count):
        cx = start + index * pitch
        rect(cell, "cont", cx, cy - CNT_SIZE / 2, cx + CNT_SIZE, cy + CNT_SIZE / 2)


# ------------------------------------------------------------------------------
# Channel of tracks
# ------------------------------------------------------------------------------
TRACK_PITCH = 0.7


class Channel:
    """Metal3 tracks, reached by Metal2 from devices and Metal4 from afar. A
    track holds one net, or several named in one string whose spans never meet."""

    def __init__(self, cell, y, tracks):
        self.cell = cell
        self.y = {net: y + index * TRACK_PITCH for index, track in enumerate(tracks) for net in track.split()}
        self.span = {net: [] for net in self.y}
        self.top = y + (len(tracks) - 1) * TRACK_PITCH + MX_WIDTH / 2

    def reach(self, net, x, terminal, *more):
        """A Metal2 vertical at x from Metal1 terminals to the track."""
        for other in more:
            via(self.cell, x, middle(other), 1, 2)
        self.drop(net, x, middle(terminal))

    def drop(self, net, x, y, metal="m2"):
        """A vertical from (x, y) to the track, Metal2 from Metal1 or Metal4 from Metal4."""
        track, half = self.y[net], MX_WIDTH / 2
        if metal == "m2":
            via(self.cell, x, y, 1, 2)
            via(self.cell, x, track, 2, 3)
        else:
            via(self.cell, x, track, 3, 4)
        rect(self.cell, metal, x - half, min(y, track) - half, x + half, max(y, track) + half)
        self.span[net].append(x)

    def draw(self):
        half = MX_WIDTH / 2
        for net, xs in self.span.items():
            if xs:
                rect(self.cell, "m3", min(xs) - half, self.y[net] - half, max(xs) + half, self.y[net] + half)
