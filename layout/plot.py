# ==============================================================================
# plot.py  PNG picture of the core layout
# ==============================================================================
import klayout.db as db
import klayout.lay as lay

GDS    = "build/gds/core.gds"
PNG    = "doc/core_layout.png"
WIDTH  = 1000
HEIGHT = 800

# ------------------------------------------------------------------------------
# Layers shown, drawing purpose only
# ------------------------------------------------------------------------------
SHOWN = {
    (31, 0): 0x8fbf8f, (1, 0): 0x30a030, (5, 0): 0xd02020, (44, 0): 0xc0c0c0,
    (8, 0): 0x2060ff, (10, 0): 0xa040ff, (30, 0): 0x20c0c0, (50, 0): 0xe0a000,
    (67, 0): 0xff60a0, (36, 0): 0x606060, (126, 0): 0xffd040,
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, False)
view.max_hier()
for (number, datatype), color in SHOWN.items():
    props = lay.LayerProperties()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 5 if number in (126, 67, 36) else 1
    view.insert_layer(view.end_layers(), props)
view.update_content()
view.zoom_fit()
view.save_image_with_options(PNG, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
