# ==============================================================================
# clamp.py  layout of the column clamp
# ==============================================================================
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (CNT_GATE, CNT_POLY, CNT_SIZE, GATE_STRAP, MX_WIDTH, SAL_POLY, SAL_SPACE, SD_COLUMN, Channel, center,
                 label, layout, middle, mos, pcell, place, rect, shapes_of, tap, via)

# ------------------------------------------------------------------------------
# Device sizes, um (ip/clamp.sp)
# ------------------------------------------------------------------------------
CLAMP_W,  CLAMP_L        = 10,   1        # one finger of xcl and of xmr
DET_W,    DET_L          = 1,    1        # one finger of xda and of xdb
UNIT_W,   UNIT_L         = 1,    8        # sink unit: xrsnk, xmrs, xdts
CAS_W,    CAS_L          = 4,    1        # xrcas, xmrc, xdtc
RSF_W,    RSF_L          = 2,    9.6
RSEL_W,   RSEL_L         = 6,    3.6
RPD_W,    RPD_L          = 0.5,  0.45
CPD_W,    CPD_L          = 8,    0.45
RTOP_W,   RTOP_L         = 0.5,  14.76    # one of the eight segments of xrtop
RTOP_SEGMENTS            = 8

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# Rows of devices with a channel of Metal3 tracks between each two, and the
# nets that join rows on Metal4 lines that run up the cell. No Metal1
# crosses a channel, so a substrate tie runs under the lowest track of each
# channel below the replica pixel.
WIDTH      = 17.8               # two pixel pitches
RAIL_H     = 1.0
UNIT_Y     = 1.5
UNIT_X     = 0.6
UNIT_PITCH = 2.6
CAS_GAP    = 0.6                # unit active to cascode active
ROW_GAP    = 0.8                # top of a row's Metal1 to the first track
STRIPE     = 0.3                # a PCell's end stripe of diffusion
CLAMP_X    = (WIDTH - 8 * (CLAMP_L + SD_COLUMN) - STRIPE) / 2
DET_X      = (WIDTH - 12 * (DET_L + SD_COLUMN) - STRIPE) / 2
SWITCH_Y   = 2.2
CPD_X      = DET_X + STRIPE / 2 + 9.5 * (DET_L + SD_COLUMN) - 0.75   # drain via between two detector stripes
RPD_X      = 15.8
RSF_X      = 0.6
RSEL_X     = 12.0
RES_X      = 1.6
RES_PITCH  = RTOP_W + 2 * SAL_POLY + SAL_SPACE
STRAP_TOP  = GATE_STRAP + 2 * CNT_POLY + CNT_SIZE   # top of a gate strap over the active

# Metal4 lines, x. col, vdda, vss and pd_hv_n run the cell's height. vbn,
# vcn and pd_hv end at the bottom edge just past their last use, and col
# lies at the far side, since a read's col step coupled into the held vbn
# and vcn kicks every column's sink. rcl, nr and ncd run only between the
# channels that they join.
TRUNKS  = {"vss": 0.8, "pd_hv": 2.2, "vcn": 3.6, "vbn": 5.0, "vdda": 6.4, "pd_hv_n": 7.8,
           "rcl": 9.2, "nr": 10.6, "ncd": 12.0, "col": 15.0}
PORTS   = ["col", "pd_hv", "pd_hv_n", "vbn", "vcn", "vdda", "vss"]
THROUGH = ["col", "pd_hv_n", "vdda", "vss"]


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
def terminal(x, y):
    """A via1 landing at (x, y), for Channel.reach."""
    return db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05)


def gate_contact(cell, gates, top, at):
    """A poly strap over gates, above an active area whose top is top, with
    one contact over the gate at. Returns the landing for its via1."""
    rect(cell, "poly", gates[0].left, top + GATE_STRAP, gates[-1].right, top + STRAP_TOP)
    x, y = center(at), top + GATE_STRAP + CNT_POLY + CNT_SIZE / 2
    rect(cell, "cont", x - CNT_SIZE / 2, y - CNT_SIZE / 2, x + CNT_SIZE / 2, y + CNT_SIZE / 2)
    return terminal(x, y)


def dummy(cell, gate, stripe, top):
    """A dummy finger shorted to the stripe outside it: its gate is joined in
    Metal1 to that stripe, and the stripe to the one inside by the row's net."""
    x, y = center(gate), top + GATE_STRAP + CNT_POLY + CNT_SIZE / 2
    rect(cell, "poly", gate.left, top, gate.right, top + STRAP_TOP)
    rect(cell, "cont", x - CNT_SIZE / 2, y - CNT_SIZE / 2, x + CNT_SIZE / 2, y + CNT_SIZE / 2)
    half = CNT_SIZE / 2 + 0.05
    rect(cell, "m1", stripe.left, top - 0.1, stripe.right, y + half)
    rect(cell, "m1", min(stripe.left, x - half), y - half, max(stripe.right, x + half), y + half)


def unit(cell, x, y):
    """A sink unit turned on its side, 1 um wide and 8 um long in y, with its
    gate contacted at the middle of its right side. Returns its lower and upper
    stripes and the Metal1 pad on its gate."""
    device = place(cell, "nmosHV", UNIT_W, UNIT_L, 1, x, y, turned=True)
    active, (lower, upper) = device["active"], device["stripes"]
    right, ym = active.right, middle(active)
    reach = right + CNT_GATE + CNT_SIZE
    rect(cell, "poly", right, ym - CNT_SIZE / 2 - CNT_POLY, reach + CNT_POLY, ym + CNT_SIZE / 2 + CNT_POLY)
    rect(cell, "cont", right + CNT_GATE, ym - CNT_SIZE / 2, reach, ym + CNT_SIZE / 2)
    pad = rect(cell, "m1", right + CNT_GATE - 0.05, ym - 0.13, reach + 0.05, ym + 0.13)
    return lower, upper, pad


def resistor(cell, segments, w, l, x, y):
    """An rppd of straight segments along x, stacked up from (x, y) and joined
    at alternate ends in Metal1. Returns its two free ends."""
    device = pcell("rppd", w=f"{w:g}u", l=f"{l:g}u")
    ends = []
    for index in range(segments):
        turn = db.DCplxTrans(1, 270, False, x, y + index * RES_PITCH)
        cell.insert(db.DCellInstArray(device.cell_index(), turn))
        ends.append(sorted((turn * box for box in shapes_of(device, "m1")), key=lambda box: box.left))
    for index in range(segments - 1):
        lower, upper = ends[index][1 - index % 2], ends[index + 1][1 - index % 2]
        rect(cell, "m1", lower.left, lower.bottom, lower.right, upper.top)
    return ends[0][0], ends[-1][segments % 2]


def tie(cell, channel):
    """Substrate tie under the channel's vss track, joined to the vss line."""
    y = channel.y["vss"]
    tap(cell, 0.3, y - 0.18, WIDTH - 0.3, y + 0.18, substrate=True)
    via(cell, TRUNKS["vss"], y, 1, 3)
    channel.drop("vss", TRUNKS["vss"], y, "m4")


def trunks(channel):
    """Each net of the channel that has a Metal4 line drops onto its track."""
    for net, x in TRUNKS.items():
        if net in channel.y and net != "vss":
            channel.drop(net, x, channel.y[net], "m4")


# ------------------------------------------------------------------------------
# Clamp
# ------------------------------------------------------------------------------
def draw_clamp():
    cell = layout.create_cell("clamp")
    channels = []

    def channel_at(y, tracks):
        found = Channel(cell, y, tracks)
        channels.append(found)
        return found

    # vss rail along the bottom edge
    rect(cell, "m1", 0, 0, WIDTH, RAIL_H)
    tap(cell, 0.3, 0.32, WIDTH - 0.3, 0.68, substrate=True)
    via(cell, TRUNKS["vss"], RAIL_H / 2, 1, 4)

    # Sink units: xrsnk, xmrs and xdts copy the column sink's 1u/8u unit on
    # vbn, so the replica pixel, the replica clamp and the detector tail each
    # carry one eighth of the sink current. They stand in one line with xmrs,
    # which sets the replica clamp's density, in the middle, and a dummy unit
    # at each end.
    units = [unit(cell, UNIT_X + index * UNIT_PITCH, UNIT_Y) for index in range(5)]
    for lower, upper, pad in units[1:4]:
        rect(cell, "m1", lower.left, RAIL_H - 0.1, lower.right, lower.top)
    for lower, upper, pad in (units[0], units[-1]):
        rect(cell, "m1", lower.left, RAIL_H - 0.1, pad.right, lower.top)
        rect(cell, "m1", pad.left, RAIL_H - 0.1, pad.right, upper.top)
        rect(cell, "m1", upper.left, upper.bottom, pad.right, upper.top)
    gate_line = rect(cell, "m1", units[1][2].left, units[1][2].bottom, units[3][2].right, units[3][2].top)
    via(cell, TRUNKS["vbn"], middle(gate_line), 1, 4)
    uses = {"vbn": [middle(gate_line)]}

    # cascodes on the three units, sources on the units' drains
    cascode_y = units[1][1].top + CAS_GAP + 0.07
    cascodes = []
    for lower, upper, pad in units[1:4]:
        device = mos(cell, "nmosHV", CAS_W, CAS_L, 1, upper.left, cascode_y)
        rect(cell, "m1", upper.left + 0.07, upper.bottom, upper.left + 0.23, device["s"].bottom + 0.1)
        cascodes.append(device)
    xrcas, xmrc, xdtc = cascodes

    # power-down switches beside the units
    xcpd = mos(cell, "nmosHV", CPD_W, CPD_L, 1, CPD_X, SWITCH_Y)
    xrpd = mos(cell, "nmosHV", RPD_W, RPD_L, 1, RPD_X, SWITCH_Y)
    rect(cell, "m1", xrpd["s"].left, RAIL_H - 0.1, xrpd["s"].right, xrpd["s"].top)

    top = max(box.top for box in [device["d"] for device in cascodes + [xcpd, xrpd]])
    bias = channel_at(top + ROW_GAP, ["vss", "vcn", "pd_hv_n", "pd_hv", "vdda", "nr", "rcl", "ntl", "ncd"])
    for net, device in (("rcl", xrcas), ("nr", xmrc), ("ntl", xdtc), ("ncd", xcpd), ("rcl", xrpd)):
        bias.reach(net, device["reach"], device["d"])
    for net, device in (("vcn", xrcas), ("vcn", xmrc), ("pd_hv_n", xdtc), ("pd_hv_n", xcpd), ("pd_hv", xrpd)):
        bias.reach(net, center(device["g"]), device["g"])
    bias.reach("vdda", xcpd["source"], xcpd["s"])

    # Detector: xda and xdb compare col with nr, so their offset moves the
    # level at which the clamp takes over. Their 1 um fingers share the tail
    # stripes, xdb's eight in pairs about four drains on either side of xda's
    # pair, with a dummy at each end on the tail.
    det_y = bias.top + ROW_GAP
    det = place(cell, "nmosHV", 12 * DET_W, DET_L, 12, DET_X, det_y)
    stripes, gates, det_top = det["stripes"], det["gates"], det["active"].top
    drains = {2: "ncd", 4: "ncd", 6: "rcl", 8: "ncd", 10: "ncd"}
    for index, stripe in enumerate(stripes):
        bias.reach(drains.get(index, "ntl"), center(stripe), terminal(center(stripe), middle(stripe)))
    dummy(cell, gates[0], stripes[0], det_top)
    dummy(cell, gates[-1], stripes[-1], det_top)
    det_gates = [("nr", gate_contact(cell, gates[1:5], det_top, gates[2])),
                 ("col", gate_contact(cell, gates[5:7], det_top, gates[5])),
                 ("nr", gate_contact(cell, gates[7:11], det_top, gates[9]))]

    # Clamp and replica clamp: xmr must run at xcl's current density, so any
    # mismatch between them is an error of the clamp level. Both share gate
    # and drain, and their 10 um fingers form three rows of six between
    # dummies on ncd, with xmr's two fingers about its source at the middle
    # of the middle row and xcl's sixteen around them.
    y = det_top + STRAP_TOP + ROW_GAP
    below = channel_at(y, ["vss", "nr", "col", "ncd"])
    for net, landing in det_gates:
        below.reach(net, landing.center().x, landing)
    above = [["vss", "rcl", "ncd", "col", "nr"], ["vss", "rcl", "ncd", "col"], ["vss", "rcl"]]
    for row, middle_net in enumerate(["col", "nr", "col"]):
        row_y = below.top + ROW_GAP
        device = place(cell, "nmosHV", 8 * CLAMP_W, CLAMP_L, 8, CLAMP_X, row_y)
        stripes, gates, row_top = device["stripes"], device["gates"], device["active"].top
        sources = {2: "col", 4: middle_net, 6: "col"}
        for index, stripe in enumerate(stripes):
            below.reach(sources.get(index, "ncd"), center(stripe), terminal(center(stripe), row_y + 0.4))
        dummy(cell, gates[0], stripes[0], row_top)
        dummy(cell, gates[-1], stripes[-1], row_top)
        landing = gate_contact(cell, gates[1:7], row_top, gates[3])
        below = channel_at(row_top + STRAP_TOP + ROW_GAP, above[row])
        below.reach("rcl", landing.center().x, landing)

    # replica pixel: follower as a diode on xrtop, and select
    row_y = below.top + ROW_GAP
    xrsf = mos(cell, "nmosHV", RSF_W, RSF_L, 1, RSF_X, row_y)
    xrsel = mos(cell, "nmosHV", RSEL_W, RSEL_L, 1, RSEL_X, row_y)
    d, g = xrsf["d"], xrsf["g"]
    rect(cell, "m1", d.left, d.bottom, g.right, d.top)
    rect(cell, "m1", g.left, g.bottom, g.right, d.top)

    top = max(xrsf["d"].top, xrsel["d"].top)
    pixel = channel_at(top + ROW_GAP, ["nrs", "rcl", "pd_hv_n", "vfr", "vdda"])
    pixel.reach("vfr", xrsf["reach"], xrsf["d"])
    pixel.reach("nrs", xrsf["source"], xrsf["s"])
    pixel.reach("nrs", xrsel["reach"], xrsel["d"])
    pixel.reach("pd_hv_n", center(xrsel["g"]), xrsel["g"])
    pixel.reach("rcl", xrsel["source"], xrsel["s"])

    # xrtop above the oxide, its far end brought out left of the near one's via
    res_y = pixel.top + 2.2
    near, far = resistor(cell, RTOP_SEGMENTS, RTOP_W, RTOP_L, RES_X, res_y)
    pixel.reach("vdda", center(near), near)
    out = center(near) - MX_WIDTH - 0.4
    rect(cell, "m1", out - MX_WIDTH / 2, far.bottom, far.right, far.top)
    pixel.reach("vfr", out, db.DBox(out - 0.1, far.bottom, out + 0.1, far.top))
    height = res_y + RTOP_SEGMENTS * RES_PITCH + 0.5

    # ties, Metal4 lines and tracks
    for channel in channels:
        if "vss" in channel.y:
            tie(cell, channel)
        trunks(channel)
        channel.draw()
    for net, x in TRUNKS.items():
        ys = uses.get(net, []) + [channel.y[net] for channel in channels if net in channel.y]
        low, high = (0 if net in PORTS else min(ys)), (height if net in THROUGH else max(ys) + MX_WIDTH / 2)
        rect(cell, "m4", x - MX_WIDTH / 2, low, x + MX_WIDTH / 2, high)

    # thick oxide over every device, the resistor left out
    rect(cell, "tgo", 0, 0, WIDTH, res_y - 2.0)
    rect(cell, "boundary", 0, 0, WIDTH, height)

    # ports, and rcl and nr for probes
    for net in PORTS:
        label(cell, "m4", net, TRUNKS[net], RAIL_H / 2)
    for net in ("rcl", "nr"):
        label(cell, "m4", net, TRUNKS[net], bias.y[net])
    return cell, height


if __name__ == "__main__":
    _, height = draw_clamp()
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/clamp.gds")
    print(f"clamp: {WIDTH:g} x {height:.2f} um")
