# ==============================================================================
# plot.py  PNG pictures of the drawn layouts
# ==============================================================================
import klayout.db as db
import klayout.lay as lay

# gds, png, width, height, shown layers only
PICTURES = [
    ("build/gds/core.gds",    "doc/core_layout.png",    1000, 800, False),
    ("build/gds/pixel3t.gds", "doc/pixel3t_layout.png", 400,  400, True),
    ("build/gds/injrow.gds",  "doc/injrow_layout.png",  400,  400, True),
    ("build/gds/csink.gds",   "doc/csink_layout.png",   200,  1400, True),
    ("build/gds/clamp.gds",   "doc/clamp_layout.png",   200,  1060, True),
]

# ------------------------------------------------------------------------------
# Layers shown, drawing purpose only
# ------------------------------------------------------------------------------
SHOWN = {
    (31, 0): 0x8fbf8f, (1, 0): 0x30a030, (5, 0): 0xd02020, (44, 0): 0xc0c0c0,
    (8, 0): 0x2060ff, (10, 0): 0xa040ff, (30, 0): 0x20c0c0, (50, 0): 0xe0a000,
    (67, 0): 0xff60a0, (36, 0): 0x606060, (126, 0): 0xffd040,
}


def picture(gds, png, width, height, only):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.max_hier()

    # The small cells drop the file's own layer list, whose thick oxide and
    # boundary would hide the devices.
    if only:
        view.clear_layers()
    for (number, datatype), color in SHOWN.items():
        props = lay.LayerProperties()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = color
        props.frame_color = color
        hatched = number in (126, 67, 36) or (only and number != 44)
        props.dither_pattern = 5 if hatched else 1
        view.insert_layer(view.end_layers(), props)
    view.update_content()
    view.zoom_fit()
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


for gds, png, width, height, only in PICTURES:
    picture(gds, png, width, height, only)
