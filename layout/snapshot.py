"""PNG of a GDS for the documentation: klayout -b -r layout/snapshot.py -rd gds=IN -rd png=OUT"""
import pya

COLORS = {
    (1, 0): 0x00a000, (5, 0): 0xd02020, (8, 0): 0x3060ff, (10, 0): 0xa040d0, (30, 0): 0x20b0b0,
    (50, 0): 0xe0a000, (67, 0): 0x808080, (126, 0): 0x604020, (36, 0): 0xff60c0, (31, 0): 0x40c040,
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
layout = view.cellview(0).layout()
view.clear_layers()
for info, color in COLORS.items():
    index = layout.find_layer(*info)
    if index is None:
        continue
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % info
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 5 if info in ((67, 0), (126, 0), (31, 0)) else 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = layout.top_cell().dbbox()
view.save_image(png, 800, int(800 * box.height() / box.width()))
