# ==============================================================================
# csink.py  layout of the column current sink
# ==============================================================================
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (CNT_ACT, CNT_POLY, CNT_SIZE, CNT_SPACE, MX_SPACE, MX_WIDTH, NW_NACT, NW_TIE, SAL_POLY,
                 SAL_SPACE, TM1_WIDTH, VIA_SIZE, Channel, label, layout, middle, pcell, place, rect, region,
                 shapes_of, via)

# ------------------------------------------------------------------------------
# Device sizes, um (ip/csink.sp)
# ------------------------------------------------------------------------------
UNIT_W,  UNIT_L  = 1,    8         # xdio and xsink unit
IN_W,    IN_L    = 0.5,  8         # xdin and xmul finger
PU_W,    PU_L    = 2,    1         # xpdio and xpmir unit
POFF_W,  POFF_L  = 1,    0.45
RDYP_W,  RDYP_L  = 0.3,  4
MOFF_W,  MOFF_L  = 2,    0.45
VOFF_W,  VOFF_L  = 1,    0.45
RDYN_W,  RDYN_L  = 0.5,  0.45
FILT_W,  FILT_L  = 0.45, 20
FAST_W,  FAST_L  = 0.5,  1
HOLD_W,  HOLD_L  = 0.5,  1
DUM_W,   DUM_L   = 0.5,  0.5
CAS_W,   CAS_L,  CAS_NG = 32, 1, 4
RCAS_W,  RCAS_L  = 0.5,  48
CF_W,    CF_L    = 15.6, 42.65     # 1 pF in the strip's width
COMP_SIDE        = 4.6

RES_SEGMENTS = 3
RES_PITCH    = RCAS_W + 2 * SAL_POLY + SAL_SPACE

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# Two pixel pitches wide. Every finger is its own PCell turned on its side,
# so that the 8 um gates stack up the strip. Its terminals run out in Metal1
# to Metal2 lines of their nets beside the stack, or to the stack's tie.
WIDTH      = 17.8
RUN_GAP    = 0.5                 # active to active between fingers of a stack
LINE_PITCH = MX_WIDTH + MX_SPACE
LINE_NEAR  = 0.85                # active edge to its first line
TIE_NEAR   = 1.3                 # active edge to a tie strip past one line
TIE_W      = 0.4
V1_HALF_X  = VIA_SIZE / 2 + 0.05 # Metal1 pad of a line's via1, endcaps along the run
V1_HALF_Y  = VIA_SIZE / 2 + 0.01
GATE_CNT   = 0.25                # active edge to a gate contact, as the kit's mos()
RES_FOOT   = 0.61                # rppd PCell below its body

CAS_X, CAS_Y = 1.5, 1.0          # sink cascode, its fingers 8 um along x
RAIL_Y       = 7.45              # vss tie rail above the cascode
STACK_Y      = 8.7
C_STACKS     = (1.9, 6.5, 11.1)  # xdio/xsink stacks, active left edges
IN_X         = 15.2              # xdin/xmul stack

CF_X, CF_Y   = (WIDTH - CF_W) / 2, 12.0
COMP_X       = 10.0

# Upper rows: PMOS mirror, filter device, cascode resistor, switches
CHANNEL_Y = 82.9
P_X       = 1.9
FILT_X    = 7.45
RES_X     = 10.0
SW_X      = 12.0

# Lines on Metal4 from the array edge. vcn lies over the first stack's ncas
# line, vbn over its own, and the switched lines over the input stack, away
# from vbn.
GLOBAL = {"vcn": 0.55, "vbn": 3.75, "col": 6.0, "ibias": 14.35, "pd_hv_n": 14.95, "pd_hv": 15.55,
          "fast_hv": 16.15, "fast_hv_n": 16.75}

# vbd and vbn from the stacks below, the rest from the rows above
TRACKS = ["vbd", "vbn", "mid", "vcn", "npl", "pd_hv_n", "rdy", "pd_hv", "fast_hv", "fast_hv_n"]

# Switch lines. mid, vbd and vcn go on down as the filter's and the
# resistor's lines, and vbn runs between two vss shields.
SW_LINES = {"mid": FILT_X + FILT_W + 0.3, "npl": 9.4, "vbd": RES_X + RCAS_W / 2, "vbn": 11.45, "vss": 12.05,
            "vcn": RES_X + 2 * RES_PITCH + RCAS_W / 2, "rdy": 13.74, "pd_hv_n": 14.34, "pd_hv": 14.94,
            "fast_hv": 15.54, "nmul": IN_X + IN_W + LINE_NEAR, "fast_hv_n": 17.15}
SHIELDS = (10.85, 12.05)


# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------
class Lines:
    """Metal2 verticals, each from its lowest to its highest via. Lines of
    different nets closer than a line pitch must not overlap in y."""

    def __init__(self, cell):
        self.cell = cell
        self.ends = {}

    def add(self, net, x, y):
        low, high = self.ends.get((net, x), (y, y))
        self.ends[(net, x)] = (min(low, y), max(high, y))

    def draw(self):
        half = MX_WIDTH / 2
        items = sorted(self.ends.items())
        for index, ((net, x), (low, high)) in enumerate(items):
            for (other, ox), (olow, ohigh) in items[index + 1:]:
                near = abs(x - ox) < LINE_PITCH - 1e-6
                if other != net and near and low - half < ohigh + half + MX_SPACE and olow - half < high + half + MX_SPACE:
                    raise SystemExit(f"csink: Metal2 lines {net} at {x:g} and {other} at {ox:g} meet")
            rect(self.cell, "m2", x - half, low - half, x + half, high + half)


def strip(cell, x0, y0, x1, y1, substrate, cuts=None):
    """A tie strip along its longer side, contacts in one row. cuts limits
    the contacts and Activ to a part of the Metal1."""
    rect(cell, "m1", x0, y0, x1, y1)
    ax0, ay0, ax1, ay1 = cuts or (x0, y0, x1, y1)
    rect(cell, "activ", ax0, ay0, ax1, ay1)
    if substrate:
        rect(cell, "psd", ax0 - 0.1, ay0 - 0.1, ax1 + 0.1, ay1 + 0.1)
    pitch = CNT_SIZE + CNT_SPACE
    along = ax1 - ax0 >= ay1 - ay0
    length = (ax1 - ax0) if along else (ay1 - ay0)
    count = int((length - 2 * CNT_ACT + CNT_SPACE) / pitch)
    start = ((ax0 + ax1) if along else (ay0 + ay1)) / 2 - (count * pitch - CNT_SPACE) / 2
    for index in range(count):
        position = start + index * pitch
        if along:
            cy = (ay0 + ay1) / 2
            rect(cell, "cont", position, cy - CNT_SIZE / 2, position + CNT_SIZE, cy + CNT_SIZE / 2)
        else:
            cx = (ax0 + ax1) / 2
            rect(cell, "cont", cx - CNT_SIZE / 2, position, cx + CNT_SIZE / 2, position + CNT_SIZE)


def gate_pad(cell, gate, active, left):
    """A contacted poly tab at the middle of a turned gate, left or right of
    the active, its Metal1 enclosing the contact at the ends only."""
    y, half = middle(gate), CNT_SIZE / 2
    edge, sign = (active.left, -1) if left else (active.right, 1)
    near, far = edge + sign * GATE_CNT, edge + sign * (GATE_CNT + CNT_SIZE)
    rect(cell, "poly", edge, y - half - CNT_POLY, far + sign * CNT_POLY, y + half + CNT_POLY)
    rect(cell, "cont", near, y - half, far, y + half)
    return rect(cell, "m1", near - sign * 0.05, y - half, far + sign * 0.05, y + half)


def run(cell, box, x, lines=None, net=None):
    """Metal1 from a terminal along its band to x, with a via1 onto the line
    of its net there, or only to x where lines is None (a tie's edge)."""
    if x < box.left:
        rect(cell, "m1", x - (V1_HALF_X if lines else 0), box.bottom, box.left, box.top)
    elif x > box.right:
        rect(cell, "m1", box.right, box.bottom, x + (V1_HALF_X if lines else 0), box.top)
    if lines is None:
        return
    y = middle(box)
    rect(cell, "m1", x - V1_HALF_X, y - V1_HALF_Y, x + V1_HALF_X, y + V1_HALF_Y)
    rect(cell, "via1", x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
    lines.add(net, x, y)


class Stack:
    """Fingers at one x, one above the other, each its own turned PCell.
    Terminals of the tie's net run to the tie strip, the others to their
    line in places."""

    def __init__(self, cell, lines, x, y, places, tie_net, tie_x):
        self.cell, self.lines, self.x, self.top = cell, lines, x, y
        self.places, self.tie_net, self.tie_x = places, tie_net, tie_x

    def finger(self, kind, w, l, nets):
        """One finger at the top of the stack. nets is (gate, lower, upper)."""
        device = place(self.cell, kind, w, l, 1, self.x, self.top, turned=True)
        active = device["active"]
        lower, upper = device["stripes"]
        gate_net = nets[0]
        toward = self.tie_x if gate_net == self.tie_net else self.places[gate_net]
        pad = gate_pad(self.cell, device["gates"][0], active, toward < active.right + LINE_PITCH)
        for net, box in zip(nets, (pad, lower, upper)):
            if net == self.tie_net:
                run(self.cell, box, self.tie_x)
            else:
                run(self.cell, box, self.places[net], self.lines, net)
        self.top = active.top + RUN_GAP
        return device

    def pattern(self, kind, w, l, order, roles, dummy):
        for key in order:
            self.finger(kind, w, l, roles[key] if key in roles else dummy)


def tie(cell, x, top):
    """A stack's vss tie, down into the rail. Its contacts keep clear of the rail's."""
    rect(cell, "activ", x, RAIL_Y + 0.3, x + TIE_W, RAIL_Y + 1.0)
    rect(cell, "psd", x - 0.1, RAIL_Y + 0.3, x + TIE_W + 0.1, RAIL_Y + 1.0)
    strip(cell, x, RAIL_Y, x + TIE_W, top, True, cuts=(x, RAIL_Y + 0.9, x + TIE_W, top))


def land(cell, lines, channel, net, x):
    """A line's end on its net's track."""
    lines.add(net, x, channel.y[net])
    via(cell, x, channel.y[net], 2, 3)
    channel.span[net].append(x)


# ------------------------------------------------------------------------------
# Sink
# ------------------------------------------------------------------------------
def draw_csink():
    cell = layout.create_cell("csink")
    lines = Lines(cell)
    channel = Channel(cell, CHANNEL_Y, TRACKS)
    half = MX_WIDTH / 2

    # --------------------------------------------------------------------------
    # Cascode, four 8 um fingers on their side
    # --------------------------------------------------------------------------
    cas = place(cell, "nmosHV", CAS_W, CAS_L, CAS_NG, CAS_X, CAS_Y, turned=True)
    stripes, gates = cas["stripes"], cas["gates"]
    pads = [gate_pad(cell, gate, cas["active"], True) for gate in gates]
    rect(cell, "m1", pads[0].left, pads[0].bottom, pads[-1].right, pads[-1].top)
    run(cell, pads[1], GLOBAL["vcn"])
    via(cell, GLOBAL["vcn"], middle(pads[1]), 1, 4)
    for stripe in stripes[1::2]:
        via(cell, GLOBAL["col"], middle(stripe), 1, 4)
    col_top = middle(stripes[-2])

    # ncas: the sink stacks' drain lines meet on a Metal3 bar, and the one
    # over the cascode lands on its source stripes
    ncas_x = [x - LINE_NEAR - LINE_PITCH for x in C_STACKS]
    for x in ncas_x:
        if cas["active"].left < x < cas["active"].right:
            for stripe in stripes[0::2]:
                run(cell, stripe, x, lines, "ncas")
    bar_y = middle(stripes[2])
    for x in ncas_x:
        lines.add("ncas", x, bar_y)
        via(cell, x, bar_y, 2, 3)
    rect(cell, "m3", ncas_x[0] - half, bar_y - half, ncas_x[-1] + half, bar_y + half)

    # vss rail over the cascode, joined by every stack's tie
    strip(cell, 0, RAIL_Y, WIDTH, RAIL_Y + 0.6, True, cuts=(0.4, RAIL_Y + 0.12, WIDTH - 0.4, RAIL_Y + 0.48))
    label(cell, "m1", "vss", 0.3, RAIL_Y + 0.3)

    # --------------------------------------------------------------------------
    # Reference diode and sink, 1u/8u units in three stacks
    # --------------------------------------------------------------------------
    # xdio (a) and xsink (b) take ten and eight units, in a pattern whose
    # centroids meet at the middle stack, so that the sink copies the
    # reference through gradients both ways. The vbn line keeps to the tie
    # side, away from vbd and ncas, so that their noise does not pass the
    # filter.
    unit_roles = {"a": ("vbd", "vss", "vbd"), "b": ("vbn", "vss", "ncas")}
    patterns = ["dabaabad", "dbabbabd", "dabaabad"]
    tie_top = 0.0
    for x, order in zip(C_STACKS, patterns):
        places = {"ncas": x - LINE_NEAR - LINE_PITCH, "vbd": x - LINE_NEAR, "vbn": x + UNIT_W + LINE_NEAR}
        tie_x = x + UNIT_W + TIE_NEAR
        stack = Stack(cell, lines, x, STACK_Y, places, "vss", tie_x)
        stack.pattern("nmosHV", UNIT_W, UNIT_L, order, unit_roles, ("vss", "vss", "vss"))
        tie_top = stack.top - RUN_GAP
        tie(cell, tie_x, tie_top)
        for net in ("vbd", "vbn"):
            land(cell, lines, channel, net, places[net])

    # --------------------------------------------------------------------------
    # Input diode and its copy
    # --------------------------------------------------------------------------
    # xdin (a) and xmul (b) in half-width fingers, abba, so that the 1 uA copy
    # holds through a gradient along the stack.
    places = {"ibias": IN_X - LINE_NEAR, "nmul": IN_X + IN_W + LINE_NEAR}
    tie_x = IN_X + IN_W + TIE_NEAR
    stack = Stack(cell, lines, IN_X, STACK_Y, places, "vss", tie_x)
    stack.pattern("nmosHV", IN_W, IN_L, "dabbad", {"a": ("ibias", "vss", "ibias"), "b": ("ibias", "vss", "nmul")},
                  ("vss", "vss", "vss"))
    tie(cell, tie_x, stack.top - RUN_GAP)
    top_ibias = lines.ends[("ibias", places["ibias"])][1]
    via(cell, places["ibias"], top_ibias, 2, 4)

    # --------------------------------------------------------------------------
    # Hold capacitor over the stacks, 32 fF above it
    # --------------------------------------------------------------------------
    cf = pcell("cmim", w=f"{CF_W:g}u", l=f"{CF_L:g}u")
    cell.insert(db.DCellInstArray(cf.cell_index(), db.DTrans(CF_X, CF_Y)))
    comp_y = CF_Y + CF_L + 3.25
    comp = pcell("cmim", w=f"{COMP_SIDE:g}u", l=f"{COMP_SIDE:g}u")
    cell.insert(db.DCellInstArray(comp.cell_index(), db.DTrans(COMP_X, comp_y)))

    # top plates joined by a TopMetal1 tab, and one more down to vbn
    tab_y0, tab_y1 = CF_Y + CF_L - 1.0, comp_y + 1.0
    x = COMP_X + COMP_SIDE / 2
    rect(cell, "tm1", x - TM1_WIDTH / 2, tab_y0, x + TM1_WIDTH / 2, tab_y1)
    x = GLOBAL["vbn"]
    rect(cell, "tm1", x - TM1_WIDTH / 2, tab_y0, x + TM1_WIDTH / 2, CF_Y + CF_L + 2.7)
    via(cell, x, CF_Y + CF_L + 1.85, 4, 6)
    reach = {"vbn": CF_Y + CF_L + 1.85}

    # bottom plates: xcf to the third stack's tie, xcomp to pd_hv
    x = C_STACKS[2] + UNIT_W + TIE_NEAR + TIE_W / 2
    rect(cell, "m5", x - 0.4, CF_Y - 2.0, x + 0.4, CF_Y - 0.5)
    via(cell, x, CF_Y - 1.5, 1, 5)
    x = GLOBAL["pd_hv"]
    rect(cell, "m5", COMP_X + COMP_SIDE + 0.5, comp_y + 1.7, x + 0.4, comp_y + 2.9)
    via(cell, x, comp_y + 2.3, 4, 5)

    # --------------------------------------------------------------------------
    # PMOS mirror
    # --------------------------------------------------------------------------
    # xpdio (p) in the middle of its ten-unit mirror xpmir (m), so that the
    # 10 uA into the reference diode holds through gradients along the stack.
    upper_y = channel.top + 1.0
    places = {"pd_hv_n": P_X - LINE_NEAR - LINE_PITCH, "npl": P_X - LINE_NEAR,
              "vcn": P_X + PU_W + LINE_NEAR, "rdy": P_X + PU_W + LINE_NEAR + LINE_PITCH}
    tie_x = places["rdy"] + LINE_NEAR - 0.4
    stack = Stack(cell, lines, P_X, upper_y, places, "vdda", tie_x)
    stack.pattern("pmosHV", PU_W, PU_L, "dmmmmmpmmmmmd", {"m": ("npl", "vdda", "vcn"), "p": ("npl", "vdda", "npl")},
                  ("vdda", "vdda", "vdda"))
    stack.finger("pmosHV", POFF_W, POFF_L, ("pd_hv_n", "vdda", "npl"))
    stack.finger("pmosHV", RDYP_W, RDYP_L, ("npl", "vdda", "rdy"))
    p_top = stack.top - RUN_GAP
    rect(cell, "psd", P_X - 0.4, upper_y - 0.18, P_X + PU_W + 0.4, p_top + 0.18)
    for net, x in places.items():
        land(cell, lines, channel, net, x)
    well = rect(cell, "nwell", P_X - NW_TIE, upper_y - NW_TIE, tie_x + TIE_W + NW_TIE, p_top + NW_TIE)
    vdda_y = well.top + 0.6
    strip(cell, tie_x, upper_y, tie_x + TIE_W, vdda_y, False, cuts=(tie_x, upper_y, tie_x + TIE_W, p_top))
    rect(cell, "m1", 0, vdda_y, WIDTH, vdda_y + 0.6)
    label(cell, "m1", "vdda", 0.3, vdda_y + 0.3)

    # --------------------------------------------------------------------------
    # Filter device, gate to the mirror's vdda tie
    # --------------------------------------------------------------------------
    # Its vbd line stays left, clear of the second stack's vbn line.
    filt_x = max(FILT_X, well.right + NW_NACT)
    places = {"vbd": filt_x - 0.6, "mid": SW_LINES["mid"]}
    sub_x = places["mid"] + LINE_NEAR - 0.4
    stack = Stack(cell, lines, filt_x, upper_y, places, "vdda", tie_x + TIE_W)
    stack.finger("nmosHV", FILT_W, FILT_L, ("vdda", "vbd", "mid"))
    filt_top = stack.top - RUN_GAP
    for net, x in places.items():
        land(cell, lines, channel, net, x)

    # --------------------------------------------------------------------------
    # Switches, above the resistor
    # --------------------------------------------------------------------------
    # The filter's tie ends in a vss bar under the switches, which feeds the
    # shields beside vbn. The switches' sources take vss from a shield.
    bar_y = filt_top + 0.5
    strip(cell, sub_x, tie_top + 0.3, sub_x + 0.3, bar_y, True, cuts=(sub_x, upper_y, sub_x + 0.3, filt_top))
    rect(cell, "m1", sub_x, bar_y - V1_HALF_Y, SHIELDS[-1] + V1_HALF_X, bar_y + V1_HALF_Y)
    for x in SHIELDS:
        run(cell, db.DBox(x, bar_y - V1_HALF_Y, x, bar_y + V1_HALF_Y), x, lines, "vss")
        lines.add("vss", x, channel.y["vbn"])
    second = C_STACKS[1] + UNIT_W + TIE_NEAR
    rect(cell, "m1", second, tie_top - 0.1, second + TIE_W, tie_top + 0.7)
    rect(cell, "m1", second, tie_top + 0.3, sub_x + 0.3, tie_top + 0.7)

    stack = Stack(cell, lines, SW_X, filt_top + 1.0, SW_LINES, None, None)
    stack.finger("nmosHV", MOFF_W, MOFF_L, ("pd_hv_n", "nmul", "npl"))
    stack.finger("nmosHV", VOFF_W, VOFF_L, ("pd_hv", "vss", "vcn"))
    stack.finger("nmosHV", RDYN_W, RDYN_L, ("pd_hv", "vss", "rdy"))
    stack.finger("nmosHV", FAST_W, FAST_L, ("fast_hv", "mid", "vbd"))
    stack.finger("nmosHV", HOLD_W, HOLD_L, ("rdy", "mid", "vbn"))
    stack.finger("nmosHV", DUM_W, DUM_L, ("fast_hv_n", "vbn", "vbn"))
    for net, x in SW_LINES.items():
        if net in channel.y and x not in channel.span[net]:
            land(cell, lines, channel, net, x)

    # --------------------------------------------------------------------------
    # Cascode resistor, three segments joined in series
    # --------------------------------------------------------------------------
    segment = pcell("rppd", w=f"{RCAS_W:g}u", l=f"{RCAS_L / RES_SEGMENTS:g}u")
    heads = []
    for index in range(RES_SEGMENTS):
        x = RES_X + index * RES_PITCH
        move = db.DTrans(x, upper_y + RES_FOOT)
        cell.insert(db.DCellInstArray(segment.cell_index(), move))
        heads.append([move * box for box in shapes_of(segment, "m1")])
    for index in range(RES_SEGMENTS - 1):
        first, second = heads[index][1 - index % 2], heads[index + 1][1 - index % 2]
        rect(cell, "m1", first.left, first.bottom, second.right, first.top)
    run(cell, heads[-1][1], SW_LINES["vcn"], lines, "vcn")
    exit_x = RES_X + RCAS_W / 2
    run(cell, heads[0][0], exit_x, lines, "vbd")

    # --------------------------------------------------------------------------
    # Lines to the array edge, oxide and boundary
    # --------------------------------------------------------------------------
    reach.update({"col": col_top, "ibias": top_ibias})
    for net, x in GLOBAL.items():
        if net in channel.y:
            via(cell, x, channel.y[net], 3, 4)
            channel.span[net].append(x)
            reach[net] = max(reach.get(net, 0), channel.y[net])
        rect(cell, "m4", x - half, 0, x + half, reach[net] + half)
        label(cell, "m4", net, x, 0.5)

    top = vdda_y + 0.6
    # thick oxide over the devices, the resistor left out
    res_top = upper_y + RCAS_L / RES_SEGMENTS + 2 * RES_FOOT
    res_box = (RES_X - 0.4, upper_y - 0.3, RES_X + (RES_SEGMENTS - 1) * RES_PITCH + RCAS_W + 0.45, res_top + 0.3)
    region(cell, "tgo", (0.1, 0.3, WIDTH - 0.1, top - 0.3), res_box)
    rect(cell, "boundary", 0, 0, WIDTH, top)

    lines.draw()
    channel.draw()

    # Drawn with the cascode at y = 0, then turned upside down, so that col
    # and the lines from the core leave at the top edge toward the array.
    cell.transform(db.DTrans(0, top) * db.DTrans(db.DTrans.M0))
    return cell, top


if __name__ == "__main__":
    _, height = draw_csink()
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/csink.gds")
    print(f"csink: {WIDTH:g} x {height:g} um")
