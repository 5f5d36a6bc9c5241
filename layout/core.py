# ==============================================================================
# core.py  layout of the core: amplifier, CDS, level shifters
# ==============================================================================
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (CNT_POLY, DRAIN_TOP, MX_SPACE, MX_WIDTH, NW_NACT, NW_SPACE, SAL_POLY, SAL_SPACE, SD_COLUMN, STRAP_GAP,
                 TGO_ACT, TGO_SPACE, TM1_SPACE, TM1_WIDTH, TRACK_PITCH, Channel, center, label, layout, middle, mos,
                 pcell, rect, region, shapes_of, tap, via)

# ------------------------------------------------------------------------------
# Device sizes, um (ip/colamp.sp, ip/cds.sp, ip/lvlshift.sp)
# ------------------------------------------------------------------------------
M1_W,    M1_L,    M1_NG    = 256,   0.5,   16
M2_W,    M2_L,    M2_NG    = 56,    0.5,   7
M3_W,    M3_L,    M3_NG    = 56,    1,     7
M4_W,    M4_L,    M4_NG    = 14,    8,     14
PU_W,    PU_L              = 0.5,   0.45
AZ_W,    AZ_L              = 4,     0.45
CFR_W,   CFR_L             = 2,     0.45
CFON_W,  CFON_L            = 2,     0.45
CFOP_W,  CFOP_L            = 4,     0.45
LP_W,    LP_L              = 2,     0.45
LN_W,    LN_L              = 0.5,   2
CASA_W,  CASA_L,  CASA_NG  = 12,    1,     3
MRA_W,   MRA_L,   MRA_NG   = 3,     8,     3
DCP_W,   DCP_L,   DCP_NG   = 8,     0.5,   2
CASB_W,  CASB_L,  CASB_NG  = 8,     1,     2
MRB_W,   MRB_L,   MRB_NG   = 2,     8,     2
RREF_W,  RREF_L,  RREF_N   = 0.5,   384,   5
RCP_W,   RCP_L,   RCP_N    = 0.5,   288,   5
CU_SIDE                    = 25.8             # Cin and Cf unit
SN_W,    SN_L              = 0.5,   0.45
SP_W,    SP_L              = 1,     0.45
CH_SIDE                    = 18.23            # Cs and Cr half unit

LS_PI_W, LS_PI_L           = 0.6,   0.13
LS_NI_W, LS_NI_L           = 0.3,   0.13
LS_N_W,  LS_N_L,  LS_N_NG  = 3,     0.45,  2
LS_P_W,  LS_P_L            = 0.3,   2
LS_PS_W, LS_PS_L           = 0.6,   0.45
LS_MK_W, LS_MK_L           = 0.3,   2
LS_PA_W, LS_PA_L           = 0.3,   0.7
LS_NV_W, LS_NV_L           = 2,     0.45
LOAD_W,  LOAD_L            = 2,     2

M4_ROW = 5          # M4 is a stack of rows of at most M4_ROW fingers

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
RES_PITCH  = RREF_W + 2 * SAL_POLY + SAL_SPACE      # resistor segments, SalBlocks Sal.b apart


def resistor(cell, w, l, segments, x, y):
    """An rppd of an odd number of straight PCells along x, stacked down from
    (x, y) and joined at alternate ends in Metal1, so that its two free ends
    lie at opposite sides. Returns them."""
    device = pcell("rppd", w=f"{w:g}u", l=f"{l / segments:g}u")
    ends = []
    for index in range(segments):
        turn = db.DCplxTrans(1, 270, False, x, y - index * RES_PITCH)
        cell.insert(db.DCellInstArray(device.cell_index(), turn))
        ends.append(sorted((turn * box for box in shapes_of(device, "m1")), key=lambda box: box.left))
    for index in range(segments - 1):
        upper, lower = ends[index][1 - index % 2], ends[index + 1][1 - index % 2]
        rect(cell, "m1", upper.left, lower.bottom, upper.right, upper.top)
    return ends[0][0], ends[-1][1]


# ------------------------------------------------------------------------------
# Capacitor arrays
# ------------------------------------------------------------------------------
PLATE_INSET = 0.295                                        # PCell's TopMetal1 inside the MIM
CAP_GAP_X   = TM1_WIDTH + 2 * TM1_SPACE - 2 * PLATE_INSET  # MIM to MIM, room for a shield between plates
CAP_GAP_Y   = 6.0                                          # MIM to MIM, room for the exits below a unit
BRIDGE      = 4.0
TAB         = 2.0                                          # TopMetal1 tab, over TM1_WIDTH


def cap_array(cell, x0, y0, side, pattern, nets, plane):
    """cap_cmim units on a grid. pattern holds rows from the bottom, '.' a dummy
    with both plates on vss and a letter an active unit with the (top, bottom)
    nets of nets[letter], or no exits if nets leaves it out. plane puts every
    bottom plate on vss. Returns the exits, (net, x, y) on Metal4, and the top
    right corner."""
    unit = pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    pitch_x, pitch_y = side + CAP_GAP_X, side + CAP_GAP_Y
    exits = []

    def origin(column, row):
        return x0 + column * pitch_x, y0 + row * pitch_y

    def role(column, row):
        inside = 0 <= row < len(pattern) and 0 <= column < len(pattern[row])
        return pattern[row][column] if inside else None

    for row, line in enumerate(pattern):
        for column, kind in enumerate(line):
            ux, uy = origin(column, row)
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(ux, uy)))

            # Bridges reach 1 um into the unit, since the PCell's TopMetal1
            # stops 0.3 inside the MIM.
            for dx, dy in ((1, 0), (0, 1)):
                other = role(column + dx, row + dy)
                if other is None:
                    continue
                if dx:
                    box = (ux + side - 1, uy + side / 2 - BRIDGE / 2, ux + pitch_x + 1, uy + side / 2 + BRIDGE / 2)
                else:
                    box = (ux + side / 2 - BRIDGE / 2, uy + side - 1, ux + side / 2 + BRIDGE / 2, uy + pitch_y + 1)
                if plane or kind == other == ".":
                    rect(cell, "m5", *box)
                if kind == other == ".":
                    rect(cell, "tm1", *box)
                    via(cell, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, 5, 6)

            # exits below an active unit, clear of those of the units above it
            if kind not in nets:
                continue
            top, bottom = nets[kind]
            above = sum(1 for r in range(row + 1, len(pattern)) if pattern[r][column] != ".")
            tx = ux + 2 + 3 * above
            rect(cell, "tm1", tx - TAB / 2, uy - 4.0, tx + TAB / 2, uy + 1)
            via(cell, tx, uy - 3.0, 4, 6)
            exits.append((top, tx, uy - 3.0))
            if not plane:
                bx = ux + 5.5 + 3 * above
                rect(cell, "m5", bx - 1.5, uy - 2.6, bx + 1.5, uy)
                via(cell, bx, uy - 1.8, 4, 5, columns=2)
                exits.append((bottom, bx, uy - 1.8))

    # vss from the first dummy
    ux, uy = origin(0, 0)
    rect(cell, "m5", ux - 3, uy + side / 2 - 1, ux, uy + side / 2 + 1)
    via(cell, ux - 2, uy + side / 2, 4, 5, columns=2)
    exits.append(("vss", ux - 2, uy + side / 2))
    return exits, (x0 + len(pattern[0]) * pitch_x - CAP_GAP_X, y0 + len(pattern) * pitch_y - CAP_GAP_Y)


def sample_array(cell, x0, y0, s_land, r_land):
    """Cs and Cr, cross-coupled in a ring of dummies, with a TopMetal1 cross on
    vss between the four units. Cs leaves under the bottom row and Cr over the
    top row and down the right column, on Metal4 under the plane, so the two
    never cross or run side by side. They land on the switches' source straps
    at s_land and r_land. Returns the vss exit and the top right corner."""
    exits, corner = cap_array(cell, x0, y0, CH_SIDE, ["....", ".SR.", ".RS.", "...."], {}, plane=True)
    pitch_x, pitch_y = CH_SIDE + CAP_GAP_X, CH_SIDE + CAP_GAP_Y
    half = MX_WIDTH / 2

    def origin(column, row):
        return x0 + column * pitch_x, y0 + row * pitch_y

    def tab(column, row, dx, up):
        """A top-plate tab into the gap above or below a unit, down to Metal4."""
        ux, uy = origin(column, row)
        if up:
            rect(cell, "tm1", ux + dx - TAB / 2, uy + CH_SIDE - 1, ux + dx + TAB / 2, uy + CH_SIDE + 4)
            point = (ux + dx, uy + CH_SIDE + 3)
        else:
            rect(cell, "tm1", ux + dx - TAB / 2, uy - 4, ux + dx + TAB / 2, uy + 1)
            point = (ux + dx, uy - 3)
        via(cell, *point, 4, 6)
        return point

    def wire(*points):
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            rect(cell, "m4", min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    # shield cross, joined to the dummies' bridges at its ends
    mid_x, mid_y = origin(2, 0)[0] - CAP_GAP_X / 2, origin(0, 2)[1] - CAP_GAP_Y / 2
    first, last = origin(0, 0), origin(3, 3)
    rect(cell, "tm1", mid_x - TM1_WIDTH / 2, first[1] + CH_SIDE / 2, mid_x + TM1_WIDTH / 2, last[1] + CH_SIDE / 2)
    rect(cell, "tm1", first[0] + CH_SIDE / 2, mid_y - TM1_WIDTH / 2, last[0] + CH_SIDE / 2, mid_y + TM1_WIDTH / 2)

    # Cs joined under the bottom row. The upper unit drops down the gap
    # under the shield cross, never under a Cr unit, with Metal5 on vss over
    # it: a drop under Cr's plate gave 0.155 fF from Cr to Cs, a memory of
    # the last read in the next one.
    bottom = first[1] + CH_SIDE / 2
    low, high = tab(1, 1, 2, up=False), tab(2, 2, 2, up=True)
    wire(low, (low[0], bottom), (s_land[0], bottom), s_land)
    wire(high, (mid_x, high[1]), (mid_x, bottom))
    rect(cell, "m5", mid_x - CAP_GAP_X / 2 - 0.5, bottom, mid_x + CAP_GAP_X / 2 + 0.5, high[1] + 1.5)

    # Cr joined over the top row and down the right column
    top = last[1] + CH_SIDE / 2
    low, high = tab(2, 1, CH_SIDE - 2, up=False), tab(1, 2, 2, up=True)
    wire(high, (high[0], top), (r_land[0], top), r_land)
    wire(low, (r_land[0], low[1]))
    for land in (s_land, r_land):
        via(cell, *land, 2, 4)

    # vss line between the two drops, tied to the plane above it
    shield = (s_land[0] + r_land[0]) / 2
    wire((shield, min(s_land[1], r_land[1])), (shield, bottom))
    via(cell, shield, bottom, 4, 5)
    return exits, corner


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# The sampled lines lie at the bottom with vss between them and vdda above,
# and x lies at the top, kept from col by the static pd_hv_n. A vss shield
# keeps vref from shr_hv_n. azl shares the top track with col, at the far
# right of the upper row where no other top track reaches.
TRACKS = ["cds_r", "vss", "cds_s", "vdda",
          "n1", "nra", "nrb", "vbn", "vcn",
          "shs_hv", "shr_hv", "az_hv_n", "shs_hv_n", "shr_hv_n",
          "shield", "vref", "vcp", "aout", "afb", "cfo", "p1", "ncp",
          "x", "pd_hv_n", "col azl"]
CHANNEL_Y = 1.2
P_ROW_Y   = CHANNEL_Y + (len(TRACKS) - 1) * TRACK_PITCH + 1.4
RES_X     = 0.5
RES_Y     = -4.0
RES_STEP  = 1.0                 # the lower resistor's ends rise clear of the upper one's
RES_CUT   = RES_Y - (RCP_N + RREF_N) * RES_PITCH - 1.5   # bottom of the resistors' oxide cut
STACK_X   = RES_X + max(RCP_L / RCP_N, RREF_L / RREF_N) + RES_STEP + 7.5
LEFT_EDGE = -3.0
GAP       = 2.5                 # between devices of one row
WELL_GAP  = NW_SPACE + 2.7      # between devices of two wells, each well 1 um past its device


def flipped(cell, kind, w, l, ng, x, base=P_ROW_Y, **options):
    """A device of an upper row, drain and gate facing down to the channel."""
    return mos(cell, kind, w, l, ng, x, base + w / ng + DRAIN_TOP, flip=True, **options)


def upright(cell, kind, w, l, ng, x, top=0.0, **options):
    """A device of a lower row, drain and gate facing up to the channel."""
    return mos(cell, kind, w, l, ng, x, top - w / ng - DRAIN_TOP, **options)


# ------------------------------------------------------------------------------
# Level shifter
# ------------------------------------------------------------------------------
# (instance, in, out, out_n, subcircuit) as in ip/core.sp, left to right
SHIFTERS = [
    ("xlpd",   "pd",        "pd_hv",      "pd_hv_n",      "lvlshift_set"),
    ("xlfast", "bias_fast", "fast_hv",    "fast_hv_n",    "lvlshift"),
    ("xlaz",   "az",        "az_hv",      "az_hv_n",      "lvlshift"),
    ("xlshs",  "shs",       "shs_hv",     "shs_hv_n",     "lvlshift"),
    ("xlshr",  "shr",       "shr_hv",     "shr_hv_n",     "lvlshift"),
    ("xlsel",  "sel",       "sel_hv",     "sel_hv_b",     "lvlshift"),
    ("xlrst",  "rst",       "rst_hv",     "rst_n_hv",     "lvlshift"),
    ("xlisel", "inj_sel",   "inj_sel_hv", "inj_sel_hv_b", "lvlshift"),
    ("xlirst", "inj_rst",   "inj_rst_hv", "inj_rst_n_hv", "lvlshift"),
    ("xlitg",  "inj_tg",    "inj_tg_hv",  "inj_tg_hv_n",  "lvlshift"),
]
SHIFTED_PORTS = {"sel_hv", "rst_n_hv", "inj_sel_hv", "inj_rst_n_hv", "inj_tg_hv", "inj_tg_hv_n",
                 "pd_hv", "pd_hv_n", "fast_hv", "fast_hv_n"}
KEEPER    = {"lvlshift": "out", "lvlshift_set": "out_n"}    # output that comes up low, held by the keeper
LS_WIDTH  = 19.2
LS_N_TOP  = 5.2
LS_LV_END = 5.6                 # thin-oxide corner, lower left, out of the ThickGateOx
LS_TRACKS = ["in", "vddl", "in_b", "det", "out_n", "out", "mid", "up"]
LS_PINS   = {"in": 2.0, "out_n": 9.0, "out": 10.0}


def draw_shifter(name):
    """One level shifter, its pins Metal4 pads on its own tracks at LS_PINS.
    Returns the cell, the pins' y and the y of the vdda rail."""
    cell = layout.create_cell(name)
    channel = Channel(cell, LS_N_TOP + 1.0, LS_TRACKS)
    base = channel.top + 1.2
    low = KEEPER[name]
    high = "out_n" if low == "out" else "out"

    # thin-oxide inverter, gates on the left
    ni = upright(cell, "nmos", LS_NI_W, LS_NI_L, 1, 0.9, top=LS_N_TOP, gate_left=True)
    pi = upright(cell, "pmos", LS_PI_W, LS_PI_L, 1, 3.2, top=LS_N_TOP, gate_left=True)
    tie = pi["s"]
    tap(cell, 2.6, tie.bottom - 0.71, 4.9, tie.bottom - 0.35, substrate=False)
    rect(cell, "m1", tie.left, tie.bottom - 0.71, tie.right, tie.top)
    rect(cell, "nwell", 2.2, tie.bottom - 1.0, LS_LV_END - 0.3, pi["active"].top + 0.7)
    channel.drop("vddl", 4.6, tie.bottom - 0.53)

    # thick-oxide pull-downs, detector and keeper
    mn1 = upright(cell, "nmosHV", LS_N_W, LS_N_L, LS_N_NG, 6.5, top=LS_N_TOP)
    mn2 = upright(cell, "nmosHV", LS_N_W, LS_N_L, LS_N_NG, 9.8, top=LS_N_TOP)
    nv = upright(cell, "nmosHV", LS_NV_W, LS_NV_L, 1, 12.9, top=LS_N_TOP)
    mk = upright(cell, "nmosHV", LS_MK_W, LS_MK_L, 1, 15.5, top=LS_N_TOP)

    # latch, its supply switch and the power-up detector
    mp1 = flipped(cell, "pmosHV", LS_P_W, LS_P_L, 1, 1.0, base=base)
    mp2 = flipped(cell, "pmosHV", LS_P_W, LS_P_L, 1, 5.2, base=base)
    pa = flipped(cell, "pmosHV", LS_PA_W, LS_PA_L, 1, 9.7, base=base)
    pb = flipped(cell, "pmosHV", LS_PA_W, LS_PA_L, 1, 12.7, base=base)
    ps = flipped(cell, "pmosHV", LS_PS_W, LS_PS_L, 1, 15.5, base=base)
    fed = mp2 if low == "out" else mp1      # pull-up of the low output, fed through ps

    # Rails run the cell's width and join in the row. The vss ties stop
    # TGO_ACT short of the thin-oxide corner's edges.
    rect(cell, "m1", 0, 0, LS_WIDTH, 1.0)
    tap(cell, TGO_ACT + 0.03, 0.32, LS_LV_END - TGO_ACT - 0.03, 0.68, substrate=True)
    tap(cell, LS_LV_END + TGO_ACT + 0.03, 0.32, LS_WIDTH - TGO_ACT - 0.03, 0.68, substrate=True)
    for device in (ni, mn1, mn2, nv, mk):
        rect(cell, "m1", device["s"].left, 0.5, device["s"].right, device["s"].top)
    rail_y = mp1["s"].top + 0.3
    rect(cell, "m1", 0, rail_y, LS_WIDTH, rail_y + 1.0)
    tap(cell, 0, rail_y + 0.32, LS_WIDTH, rail_y + 0.68, substrate=False)
    rect(cell, "nwell", 0, base - 0.7, LS_WIDTH, rail_y + 1.7)
    for device in (mp1, mp2, pa, ps):
        if device is not fed:
            rect(cell, "m1", device["s"].left, device["s"].bottom, device["s"].right, rail_y + 0.5)
    region(cell, "tgo", (0, -0.3, LS_WIDTH, rail_y + 1.7), (-1, -1, LS_LV_END, LS_N_TOP + 0.6))

    # wiring
    for net, device in (("in_b", ni), ("in_b", pi), ("out_n", mn1), ("out", mn2), ("det", nv),
                        (low, mk), ("out_n", mp1), ("out", mp2), ("mid", pa), ("up", ps)):
        channel.reach(net, device["reach"], device["d"])
    # pb's drain drops on the line of nv's, both det, as no other column is free
    channel.reach("det", nv["reach"], pb["d"])
    for net, device in (("in", ni), ("in", pi), ("in", mn1), ("in_b", mn2), ("vddl", nv), (high, mk),
                        ("out", mp1), ("out_n", mp2), (low, pa), (high, pb), ("det", ps)):
        channel.reach(net, center(device["g"]), device["g"])
    channel.reach("mid", pb["source"], pb["s"])
    channel.reach("up", fed["source"], fed["s"])
    for net, x in LS_PINS.items():
        via(cell, x, channel.y[net], 3, 4)
        channel.span[net].append(x)
    channel.span["vddl"] += [MX_WIDTH / 2, LS_WIDTH - MX_WIDTH / 2]
    channel.draw()
    return cell, {net: channel.y[net] for net in LS_PINS}, rail_y


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
def draw_core():
    core = layout.create_cell("core")
    channel = Channel(core, CHANNEL_Y, TRACKS)

    # lower row: bias resistors, the M4 stack with its bias units, NMOS
    rcp = resistor(core, RCP_W, RCP_L, RCP_N, RES_X, RES_Y)
    rref = resistor(core, RREF_W, RREF_L, RREF_N, RES_X + RES_STEP, RES_Y - RCP_N * RES_PITCH)
    channel.reach("vdda", center(rcp[0]), rcp[0])
    channel.reach("vdda", center(rref[0]), rref[0])
    channel.reach("ncp", center(rcp[1]), rcp[1])
    channel.reach("vref", center(rref[1]), rref[1])

    # M4 rows, then mra and mrb, every gate pad at the left on one vbn line
    unit = M4_W / M4_NG
    counts = [min(M4_ROW, M4_NG - start) for start in range(0, M4_NG, M4_ROW)]
    stack = [upright(core, "nmosHV", count * unit, M4_L, count, STACK_X, top=-3.0 * row, gate_left=True)
             for row, count in enumerate(counts)]
    width = max(row["active"].width() for row in stack)
    mra = upright(core, "nmosHV", MRA_W, MRA_L, MRA_NG, STACK_X, top=-3.0 * len(stack), gate_left=True)
    mrb = upright(core, "nmosHV", MRB_W, MRB_L, MRB_NG, STACK_X, top=-3.0 * (len(stack) + 1), gate_left=True)
    m3 = upright(core, "nmosHV", M3_W, M3_L, M3_NG, STACK_X + width + GAP)
    casa = upright(core, "nmosHV", CASA_W, CASA_L, CASA_NG, m3["active"].right + GAP)
    casb = upright(core, "nmosHV", CASB_W, CASB_L, CASB_NG, casa["active"].right + GAP)
    cfon = upright(core, "nmosHV", CFON_W, CFON_L, 1, casb["active"].right + GAP)
    # The switches' drains face each other, each source at its outer side.
    sn = upright(core, "nmosHV", SN_W, SN_L, 1, cfon["active"].right + GAP, spread=True)
    rn = upright(core, "nmosHV", SN_W, SN_L, 1, sn["active"].right + GAP, gate_left=True, spread=True)

    # The rail's tie keeps TGO_ACT and more from the resistors' oxide cut.
    rail_y = min(mrb["s"].bottom - 1.6, RES_CUT - 1.0)
    vss_rail = rect(core, "m1", LEFT_EDGE, rail_y, rn["active"].right + 1.0, rail_y + 1.0)
    tap(core, vss_rail.left, rail_y + 0.32, vss_rail.right, rail_y + 0.68, substrate=True)
    rect(core, "m1", mrb["s"].left, rail_y + 0.5, mrb["s"].right, mrb["s"].top)
    x_vss = STACK_X + 2 * (M4_L + SD_COLUMN) + 0.15
    for terminal in [vss_rail, mra["s"]] + [row["s"] for row in stack]:
        via(core, x_vss, middle(terminal), 1, 2)
    rect(core, "m2", x_vss - MX_WIDTH / 2, middle(vss_rail), x_vss + MX_WIDTH / 2, middle(stack[0]["s"]))

    # The stack's drains and the units' drains rise at separate columns: n1
    # at the fourth stripe, nrb at the second and nra between the third and
    # fourth, clear of the vss column.
    x_n1 = STACK_X + 3 * (M4_L + SD_COLUMN) + 0.15
    channel.reach("n1", x_n1, stack[-1]["d"], *[row["d"] for row in stack[:-1]])
    channel.reach("vbn", center(mrb["g"]), mrb["g"], mra["g"], *[row["g"] for row in stack])
    channel.reach("nrb", STACK_X + (MRB_L + SD_COLUMN) + 0.15, mrb["d"])
    channel.reach("nra", STACK_X + 2.5 * (MRA_L + SD_COLUMN) + 0.15, mra["d"])

    for net, device in (("aout", m3), ("vref", casa), ("vcp", casb), ("cfo", cfon), ("aout", sn), ("aout", rn)):
        channel.reach(net, device["reach"], device["d"])
    for net, device in (("vcn", m3), ("vcn", casa), ("vcn", casb), ("az_hv_n", cfon), ("shs_hv", sn), ("shr_hv", rn)):
        channel.reach(net, center(device["g"]), device["g"])
    for net, device in (("n1", m3), ("nra", casa), ("nrb", casb), ("afb", cfon), ("cds_s", sn), ("cds_r", rn)):
        channel.reach(net, device["source"], device["s"])
    channel.reach("vss", LEFT_EDGE + 0.5, vss_rail)

    # Upper row: PMOS, M2 and the replica in wells of their own. It starts
    # where the lower row ends, so that no vertical of one row meets one of
    # the other whatever the resistor lengths.
    dcp = flipped(core, "pmosHV", DCP_W, DCP_L, DCP_NG, rn["active"].right + WELL_GAP)
    m2 = flipped(core, "pmosHV", M2_W, M2_L, M2_NG, dcp["active"].right + WELL_GAP)
    m1 = flipped(core, "pmosHV", M1_W, M1_L, M1_NG, m2["active"].right + WELL_GAP)
    pu = flipped(core, "pmosHV", PU_W, PU_L, 1, m1["active"].right + GAP - 0.5)
    az = flipped(core, "pmosHV", AZ_W, AZ_L, 1, pu["active"].right + GAP)
    cfop = flipped(core, "pmosHV", CFOP_W, CFOP_L, 1, az["active"].right + GAP)
    cfr = flipped(core, "pmosHV", CFR_W, CFR_L, 1, cfop["active"].right + GAP)
    sp = flipped(core, "pmosHV", SP_W, SP_L, 1, cfr["active"].right + GAP, spread=True)
    rp = flipped(core, "pmosHV", SP_W, SP_L, 1, sp["active"].right + GAP, gate_left=True, spread=True)
    lp = flipped(core, "pmosHV", LP_W, LP_L, 1, rp["active"].right + GAP, spread=True)

    top_y = m1["s"].top + 0.45
    vdda_rail = rect(core, "m1", m1["active"].left - 0.5, top_y, lp["active"].right + 0.5, top_y + 1.0)
    tap(core, vdda_rail.left, top_y + 0.32, vdda_rail.right, top_y + 0.68, substrate=False)
    well = rect(core, "nwell", vdda_rail.left - 0.7, P_ROW_Y - 0.7, vdda_rail.right + 0.7, vdda_rail.top + 0.7)
    for device in (m1, pu, lp):
        rect(core, "m1", device["s"].left, device["s"].bottom, device["s"].right, top_y + 0.5)
    for device in (dcp, m2):
        s = device["s"]
        tap(core, s.left, s.top + 0.35, s.right, s.top + 0.71, substrate=False)
        rect(core, "m1", s.left, s.bottom, s.right, s.top + 0.71)
        rect(core, "nwell", device["active"].left - 1.0, P_ROW_Y - 0.7, device["active"].right + 1.0, s.top + 1.4)

    # The late-phase inverter closes the row, xln just past the well. Its two
    # gates share one poly strap, so that az_hv_n drops at the far end only,
    # away from the cds_r line of xrp.
    ln = flipped(core, "nmosHV", LN_W, LN_L, 1, well.right + NW_NACT)
    strap = lp["g"].enlarged(CNT_POLY - 0.1, CNT_POLY - 0.1)
    rect(core, "poly", strap.left, strap.bottom, center(ln["g"]), strap.top)
    tie = ln["s"]
    tap(core, ln["active"].left, tie.top + 0.35, ln["active"].right, tie.top + 0.71, substrate=True)
    rect(core, "m1", tie.left, tie.bottom, tie.right, tie.top + 0.71)

    for net, device in (("vcp", dcp), ("aout", m2), ("p1", m1), ("aout", pu), ("x", az), ("cfo", cfop),
                        ("cfo", cfr), ("aout", sp), ("aout", rp), ("azl", lp), ("azl", ln)):
        channel.reach(net, device["reach"], device["d"])
    for net, device in (("vcp", dcp), ("vcp", m2), ("x", m1), ("pd_hv_n", pu), ("az_hv_n", az), ("azl", cfop),
                        ("az_hv_n", cfr), ("shs_hv_n", sp), ("shr_hv_n", rp), ("az_hv_n", ln)):
        channel.reach(net, center(device["g"]), device["g"])
    for net, device in (("ncp", dcp), ("p1", m2), ("afb", az), ("afb", cfop), ("vref", cfr),
                        ("cds_s", sp), ("cds_r", rp), ("vss", ln)):
        channel.reach(net, device["source"], device["s"])
    channel.reach("vdda", vdda_rail.left + 0.25, vdda_rail)

    # vss and vdda shield cds_s from cds_r and from the tracks above it
    channel.span["vss"].append(sp["source"])
    channel.span["vdda"].append(sp["source"])

    # A vss Metal2 between the two switches' drops, up to the aout drop above
    # it: unshielded, the drops gave 0.076 fF from cds_r to cds_s.
    mid = (sp["source"] + rp["source"]) / 2
    via(core, mid, channel.y["vss"], 2, 3)
    rect(core, "m2", mid - MX_WIDTH / 2, channel.y["vss"] - MX_WIDTH / 2,
         mid + MX_WIDTH / 2, channel.y["aout"] - MX_WIDTH / 2 - MX_SPACE - 0.1)

    # thick oxide over both rows, the resistors left out
    oxide = region(core, "tgo", (LEFT_EDGE - 1.0, vss_rail.bottom - 1.0, ln["g"].right + 0.5, vdda_rail.top + 1.0),
                   (RES_X - 2.0, RES_CUT, STACK_X - 5.5, -2.0))

    # capacitor arrays above: Cin Cf Cin in a ring of dummies, Cs and Cr cross-coupled
    caps_y = vdda_rail.top + 4.0
    colamp_exits, colamp_corner = cap_array(core, 0.0, caps_y, CU_SIDE, [".....", ".ABA.", "....."],
                                            {"A": ("x", "col"), "B": ("x", "cfo")}, plane=False)

    # The x bridge is drawn at the minimum width, since its edges over the
    # Cin units' bottom plates count as x to col.
    ux, uy = CU_SIDE + CAP_GAP_X, caps_y + CU_SIDE + CAP_GAP_Y
    rect(core, "tm1", ux + 1, uy + CU_SIDE / 2 - TM1_WIDTH / 2, ux + 3 * CU_SIDE + 2 * CAP_GAP_X - 1, uy + CU_SIDE / 2 + TM1_WIDTH / 2)
    cds_exits, _ = sample_array(core, colamp_corner[0] + 6.0, caps_y, (sp["source"], middle(sp["s"])),
                                (rp["source"], middle(rp["s"])))

    # x leaves once, from the Cf unit, to keep its wiring capacitance small
    x_exit = 2 * (CU_SIDE + CAP_GAP_X) + 2
    for net, x, y in colamp_exits + cds_exits:
        if net != "x" or abs(x - x_exit) < 0.01:
            channel.drop(net, x, y, "m4")

    # The shield runs the length of vref and shr_hv_n and takes its vss from
    # the sample array's drop.
    for net, x, y in cds_exits:
        if net == "vss":
            channel.drop("shield", x, y, "m4")
    ends = channel.span["vref"] + channel.span["shr_hv_n"]
    channel.span["shield"] += [min(ends), max(ends)]

    # level shifters in a row below, their oxide TGO_SPACE clear of the core's
    cells = {variant: draw_shifter(variant) for variant in sorted({shifter[4] for shifter in SHIFTERS})}
    _, pins, ls_rail = next(iter(cells.values()))
    ls_x, ls_y = LEFT_EDGE, oxide.bottom - TGO_SPACE - 0.14 - (ls_rail + 1.7)
    for index, (_, net_in, net_out, net_out_n, variant) in enumerate(SHIFTERS):
        x = ls_x + index * LS_WIDTH
        core.insert(db.DCellInstArray(cells[variant][0].cell_index(), db.DTrans(x, ls_y)))
        label(core, "m4", net_in, x + LS_PINS["in"], ls_y + pins["in"])
        for pin, net in (("out", net_out), ("out_n", net_out_n)):
            px, py = x + LS_PINS[pin], ls_y + pins[pin]
            if net in channel.y:
                channel.drop(net, px, py, "m4")
            if net in SHIFTED_PORTS:
                label(core, "m4", net, px, py)

    # the vdda ties at the row's ends need well and oxide past them (NW.e1, TGO.a)
    ls_end = ls_x + len(SHIFTERS) * LS_WIDTH
    for x0, x1 in ((ls_x - 1.0, ls_x), (ls_end, ls_end + 1.0)):
        rect(core, "nwell", x0, ls_y + ls_rail - 1.0, x1, ls_y + ls_rail + 1.7)
        rect(core, "tgo", x0, ls_y + ls_rail - 1.0, x1, ls_y + ls_rail + 1.7)

    # Gate loads of rst_hv and inj_rst_hv (ip/core.sp), past the row's end on
    # its vss rail, each reached by Metal4 from its shifter's out pin under
    # the cells' tracks.
    loads = [("xlrst", 2.3, ls_end + 3.0), ("xlirst", 4.8, ls_end + 7.0)]
    rect(core, "m1", ls_end, ls_y, loads[-1][2] + LOAD_L + 2.5, ls_y + 1.0)
    tap(core, ls_end + TGO_ACT + 0.03, ls_y + 0.32, loads[-1][2] + LOAD_L + 2.2, ls_y + 0.68, substrate=True)
    rect(core, "tgo", ls_end, ls_y - 0.3, loads[-1][2] + LOAD_L + 2.5, ls_y + ls_rail + 1.7)
    half = MX_WIDTH / 2
    for name, track, x in loads:
        index = [shifter[0] for shifter in SHIFTERS].index(name)
        px, py = ls_x + index * LS_WIDTH + LS_PINS["out"], ls_y + pins["out"]
        load = upright(core, "nmosHV", LOAD_W, LOAD_L, 1, x, top=ls_y + 0.5 + MX_WIDTH + STRAP_GAP + LOAD_W + DRAIN_TOP)
        s_box, d_box = load["s"], load["d"]
        rect(core, "m1", s_box.left, s_box.bottom, s_box.left + MX_WIDTH, d_box.top)
        rect(core, "m1", s_box.left, d_box.bottom, d_box.right, d_box.top)
        gx, gy = center(load["g"]), middle(load["g"])
        via(core, gx, gy, 1, 4)
        y = ls_y + track
        rect(core, "m4", px - half, y - half, px + half, py + half)
        rect(core, "m4", px - half, y - half, gx + half, y + half)
        rect(core, "m4", gx - half, min(y, gy) - half, gx + half, max(y, gy) + half)

    # shifter rails joined to the core's at the left
    rect(core, "m1", ls_x - 3.0, ls_y, ls_x, ls_y + 1.0)
    rect(core, "m1", ls_x - 3.0, ls_y + ls_rail, ls_x, ls_y + ls_rail + 1.0)
    rect(core, "m1", ls_x - 3.0, vss_rail.bottom, vss_rail.left, vss_rail.top)
    via(core, ls_x - 2.5, ls_y + 0.5, 1, 2)
    via(core, ls_x - 2.5, middle(vss_rail), 1, 2)
    rect(core, "m2", ls_x - 2.5 - MX_WIDTH / 2, ls_y + 0.5, ls_x - 2.5 + MX_WIDTH / 2, middle(vss_rail))
    channel.drop("vdda", ls_x - 1.2, ls_y + ls_rail + 0.5)

    channel.draw()

    # ports
    for net in ("col", "x", "afb", "aout", "cds_s", "cds_r", "vbn", "vcn"):
        label(core, "m3", net, min(channel.span[net]), channel.y[net])
    label(core, "m3", "vddl", ls_x + 0.2, ls_y + LS_N_TOP + 1.0 + LS_TRACKS.index("vddl") * TRACK_PITCH)
    label(core, "m1", "vdda", vdda_rail.left + 0.5, middle(vdda_rail))
    label(core, "m1", "vss", vss_rail.left + 0.5, middle(vss_rail))
    return core


draw_core()
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/core.gds")
