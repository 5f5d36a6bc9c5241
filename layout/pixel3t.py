# ==============================================================================
# pixel3t.py  layout of the three-transistor pixel
# ==============================================================================
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (CNT_GATE, CNT_POLY, CNT_SIZE, GRID, M1_GAP, MX_WIDTH, NW_NACT, NW_SPACE, NW_TIE, VIA_SIZE, center,
                 label, layout, middle, place, rect, tap, via)

# ------------------------------------------------------------------------------
# Device sizes, um (ip/pixel3t.sp)
# ------------------------------------------------------------------------------
RST_W, RST_L         = 0.5, 0.45
SF_W,  SF_L          = 2,   1.2
SEL_W, SEL_L, SEL_NG = 6,   0.45, 2

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# Photodiode wells of neighbouring pixels are different nets, so they stand
# NW.b1 apart in both directions. The row lines run in that gap and never
# cross a photodiode.
PITCH     = 8.9
PD_AREA   = 25.0
PD_X0     = 0.3
PD_Y0     = 0.95                 # NW.f1 clear of the tie rail
PD_HEIGHT = PITCH - NW_SPACE
PD_WIDTH  = math.ceil(PD_AREA / PD_HEIGHT / GRID - 1e-6) * GRID
PD_X1     = PD_X0 + PD_WIDTH

TIE_H     = 0.3                  # substrate tie along the bottom edge
NMOS_Y    = 0.95                 # active bottom of select and follower
DEVICE_X  = PD_X1 + NW_NACT      # first N+ active right of the photodiode
SF_GAP    = 0.25                 # select to follower active
LINE_W    = MX_WIDTH
SEL_Y     = NMOS_Y - 0.25        # sel line, through the select gate's via stack
RST_Y     = PITCH - 0.4          # rst_n line
VSS_X     = 0.15                 # vss line, left of the photodiode
VDDA_Y    = PITCH - 0.525        # vdda rail, above the photodiode
PAD_HALF  = 0.145                # Metal1 pad under a lone via1


def via_pad(cell, x, y):
    """Via1 on a Metal1 pad just wide enough for it, for pads between gates."""
    rect(cell, "m1", x - PAD_HALF, y - 0.175, x + PAD_HALF, y + 0.175)
    rect(cell, "via1", x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
    rect(cell, "m2", x - MX_WIDTH / 2, y - MX_WIDTH / 2, x + MX_WIDTH / 2, y + MX_WIDTH / 2)


def gate_contact(cell, gate, y):
    """A poly extension of one gate with a contact at y, its Metal1 pad
    enclosing the contact at the sides only."""
    x = center(gate)
    top = y + CNT_SIZE + CNT_POLY
    bottom = y - CNT_POLY
    rect(cell, "poly", gate.left, min(bottom, gate.bottom), gate.right, max(top, gate.top))
    rect(cell, "cont", x - CNT_SIZE / 2, y, x + CNT_SIZE / 2, y + CNT_SIZE)
    return rect(cell, "m1", x - CNT_SIZE / 2 - 0.05, y, x + CNT_SIZE / 2 + 0.05, y + CNT_SIZE)


# ------------------------------------------------------------------------------
# Readout devices
# ------------------------------------------------------------------------------
def draw_readout(cell):
    """Select, follower and reset right of x = PD_X1, with the row and column
    lines, the substrate tie and the vdda well. Returns the right end and the
    y of the Metal1 line of the follower gate, and the well."""
    # substrate tie and vss rail along the bottom edge
    tap(cell, 0, 0, PITCH, TIE_H, substrate=True)

    # select, gates joined below and reached from the sel line
    sel = place(cell, "nmosHV", SEL_W, SEL_L, SEL_NG, DEVICE_X, NMOS_Y)
    source, drain, source_far = sel["stripes"]
    last = sel["gates"][-1]
    strap_top = NMOS_Y - 0.1
    rect(cell, "poly", DEVICE_X - 0.37, strap_top - 0.3, last.right, strap_top)
    contact_x = DEVICE_X - CNT_GATE - CNT_SIZE
    rect(cell, "cont", contact_x, NMOS_Y - 0.33, contact_x + CNT_SIZE, NMOS_Y - 0.17)
    rect(cell, "m1", contact_x - 0.05, NMOS_Y - 0.33, contact_x + CNT_SIZE + 0.05, NMOS_Y - 0.17)
    via(cell, contact_x, SEL_Y, 1, 3)

    # select sources joined above, col from the shared drain
    strap = NMOS_Y + SEL_W / SEL_NG + M1_GAP
    for stripe in (source, source_far):
        rect(cell, "m1", stripe.left, stripe.top, stripe.right, strap + 0.2)
    rect(cell, "m1", source.left, strap, source_far.right, strap + 0.2)
    col_x = center(drain)
    via_pad(cell, col_x, middle(drain))

    # follower beside the select, its source on the select's
    sf_x = sel["active"].right + SF_GAP
    sf = place(cell, "nmosHV", SF_W, SF_L, 1, sf_x, NMOS_Y)
    sf_source, sf_drain = sf["stripes"]
    rect(cell, "m1", source_far.left, NMOS_Y, sf_source.right, NMOS_Y + SF_W)
    vdda_x = center(sf_drain)
    via_pad(cell, vdda_x, middle(sf_drain))
    sf_gate = gate_contact(cell, sf["gates"][0], NMOS_Y + SF_W + CNT_GATE)

    # follower gate line above the select's source strap
    node_y = strap + 0.2 + M1_GAP
    rect(cell, "m1", sf_gate.left, sf_gate.bottom, sf_gate.right, node_y + 0.2)

    # Reset turned on its side, so that its well is 0.5 um of active plus
    # NW.c1 wide. The well's NW.b1 space to the next pixel's photodiode sets
    # the pitch.
    well_y = NMOS_Y + SEL_W / SEL_NG + NW_NACT
    rst_x = PD_X1 + NW_SPACE + NW_TIE
    rst = place(cell, "pmosHV", RST_W, RST_L, 1, rst_x, well_y + NW_TIE, turned=True)
    rst_drain, rst_source = rst["stripes"]
    active = rst["active"]
    rect(cell, "m1", active.left, node_y, active.right, rst_drain.top)

    gate = rst["gates"][0]
    contact_x, contact_y = active.right + CNT_GATE, middle(gate) - CNT_SIZE / 2
    rect(cell, "poly", gate.left, gate.bottom, contact_x + CNT_SIZE + CNT_POLY, gate.top)
    rect(cell, "cont", contact_x, contact_y, contact_x + CNT_SIZE, contact_y + CNT_SIZE)
    rst_via_x = contact_x + CNT_SIZE + 0.24
    rect(cell, "m1", contact_x, contact_y - 0.05, rst_via_x, contact_y + CNT_SIZE + 0.05)
    via(cell, rst_via_x, middle(gate), 1, 2)
    rect(cell, "m2", rst_via_x - MX_WIDTH / 2, middle(gate), rst_via_x + MX_WIDTH / 2, RST_Y)
    via(cell, rst_via_x, RST_Y, 2, 3)

    tie_y = active.top + 0.4
    tap(cell, active.left, tie_y, active.right, tie_y + 0.36, substrate=False)
    rect(cell, "m1", active.left, rst_source.bottom, active.right, tie_y)
    rect(cell, "m1", active.left, tie_y, vdda_x + PAD_HALF, tie_y + 0.36)
    via_pad(cell, vdda_x, tie_y + 0.18)
    well = rect(cell, "nwell", active.left - NW_TIE, well_y, active.right + NW_TIE, tie_y + 0.36 + NW_TIE)

    # column and row lines, abutting at the cell edges
    half = LINE_W / 2
    rect(cell, "m2", col_x - half, 0, col_x + half, PITCH)
    rect(cell, "m2", vdda_x - half, 0, vdda_x + half, PITCH)
    rect(cell, "m3", 0, SEL_Y - half, PITCH, SEL_Y + half)
    rect(cell, "m3", 0, RST_Y - half, PITCH, RST_Y + half)

    # Supplies run both ways, so that the array forms a grid. The vss line
    # is drawn at the minimum width to stay off the photodiode.
    rect(cell, "m2", VSS_X - 0.1, 0, VSS_X + 0.1, PITCH)
    via(cell, VSS_X, TIE_H / 2, 1, 2)
    rect(cell, "m1", 0, VDDA_Y - 0.125, PITCH, VDDA_Y + 0.125)
    via_pad(cell, vdda_x, VDDA_Y)

    # Thick oxide over the whole cell, past its edges so that it merges. The
    # prBoundary gives the abutment pitch.
    rect(cell, "tgo", -0.3, -0.3, PITCH + 0.3, PITCH + 0.3)
    rect(cell, "boundary", 0, 0, PITCH, PITCH)

    label(cell, "m2", "col", col_x, PITCH / 2)
    label(cell, "m2", "vdda", vdda_x, PITCH / 2)
    label(cell, "m3", "sel", PITCH / 2, SEL_Y)
    label(cell, "m3", "rst_n", PITCH / 2, RST_Y)
    label(cell, "m1", "vss", PITCH / 2, TIE_H / 2)
    return sf_gate.right, node_y, well


# ------------------------------------------------------------------------------
# Pixel
# ------------------------------------------------------------------------------
def draw_pixel():
    cell = layout.create_cell("pixel3t")
    right, node_y, _ = draw_readout(cell)

    # photodiode well, tied to fd at its right edge
    rect(cell, "nwell", PD_X0, PD_Y0, PD_X1, PD_Y0 + PD_HEIGHT)
    tie_x = PD_X1 - NW_TIE
    tap(cell, tie_x - 0.36, node_y - 0.08, tie_x, node_y + 0.28, substrate=False)
    rect(cell, "m1", tie_x - 0.36, node_y, right, node_y + 0.2)
    label(cell, "m1", "fd", tie_x - 0.18, node_y + 0.1)
    return cell


if __name__ == "__main__":
    draw_pixel()
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/pixel3t.gds")
    print(f"pixel3t: pitch {PITCH:g} um, photodiode {PD_WIDTH:g} x {PD_HEIGHT:g} um")
