# ==============================================================================
# injrow.py  layout of the test-injection row
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import CNT_GATE, CNT_SIZE, MX_WIDTH, NW_NACT, NW_TIE, center, label, layout, place, rect, via
from pixel3t import NMOS_Y, PITCH, SEL_NG, SEL_W, draw_readout, gate_contact, via_pad

# ------------------------------------------------------------------------------
# Device sizes, um (ip/injrow.sp)
# ------------------------------------------------------------------------------
TGN_W, TGN_L = 0.5, 0.45
TGP_W, TGP_L = 1,   0.45

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------
# The transmission gate takes the place of the photodiode, and its PMOS
# shares the reset device's well.
TG_X   = 1.0
TGN_Y  = 2.0                # NMOS active bottom
TG_Y   = 1.3                # tg line, through the NMOS gate's via stack
TP_Y   = 3.3                # tp line
TG_N_Y = 7.2                # tg_n line
WELL_Y = NMOS_Y + SEL_W / SEL_NG + NW_NACT


def draw_injrow():
    cell = layout.create_cell("injrow")
    right, node_y, reset_well = draw_readout(cell)
    half = MX_WIDTH / 2

    # NMOS of the gate, its gate reached from below
    tgn = place(cell, "nmosHV", TGN_W, TGN_L, 1, TG_X, TGN_Y)
    tgn_source, tgn_drain = tgn["stripes"]
    gate = tgn["gates"][0]
    gx = center(gate)
    pad = gate_contact(cell, gate, TGN_Y - CNT_GATE - CNT_SIZE)
    rect(cell, "m1", pad.left, TG_Y, pad.right, pad.top)
    via(cell, gx, TG_Y, 1, 3)

    # PMOS of the gate, its gate reached from above
    tgp_y = WELL_Y + NW_TIE
    tgp = place(cell, "pmosHV", TGP_W, TGP_L, 1, TG_X, tgp_y)
    tgp_source, tgp_drain = tgp["stripes"]
    gate = tgp["gates"][0]
    pad = gate_contact(cell, gate, tgp["active"].top + CNT_GATE)
    rect(cell, "m1", pad.left, pad.bottom, pad.right, TG_N_Y)
    via(cell, center(gate), TG_N_Y, 1, 3)

    # drains on the follower gate line, sources on tp
    rect(cell, "m1", tgn_drain.left, tgn_drain.bottom, tgn_drain.right, tgp_drain.top)
    rect(cell, "m1", tgn_drain.left, node_y, right, node_y + 0.2)
    tp_x = center(tgn_source)
    via_pad(cell, tp_x, tgn["active"].center().y)
    via_pad(cell, tp_x, tgp["active"].center().y)
    rect(cell, "m2", tp_x - half, tgn["active"].center().y, tp_x + half, tgp["active"].center().y)
    via(cell, tp_x, TP_Y, 2, 3)

    # one well with the reset device, tied by its vdda tap
    rect(cell, "nwell", tgp["active"].left - NW_TIE, WELL_Y, reset_well.right, reset_well.top)

    # tester lines across the row
    rect(cell, "m3", 0, TG_Y - half, PITCH, TG_Y + half)
    rect(cell, "m3", 0, TP_Y - half, PITCH, TP_Y + half)
    rect(cell, "m3", 0, TG_N_Y - half, PITCH, TG_N_Y + half)
    label(cell, "m3", "tg", PITCH / 2, TG_Y)
    label(cell, "m3", "tp", PITCH / 2, TP_Y)
    label(cell, "m3", "tg_n", PITCH / 2, TG_N_Y)
    return cell


if __name__ == "__main__":
    draw_injrow()
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/injrow.gds")
