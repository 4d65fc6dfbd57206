import pya

# the block comes from klayout's -rd block=NAME, the OTA when none is given
BLOCK = globals().get("block", "ota")
GDS = f"build/layout/{BLOCK}.gds"
PNG = f"doc/plots/{BLOCK}_layout.png"
HEIGHT = 1000

# layer, datatype, fill colour, from the bottom up
LAYERS = [
    (31, 0, 0xd0d0a0), (1, 0, 0x30a030), (5, 0, 0xd03030), (8, 0, 0x3050d0),
    (10, 0, 0x909090), (30, 0, 0xd0a000), (50, 0, 0x00a0a0), (67, 0, 0xa040c0),
    (36, 0, 0x602060), (126, 0, 0xc07030),
]

view = pya.LayoutView()
index = view.load_layout(GDS, "sg13g2", False)
view.clear_layers()
for layer, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 2
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.cellview(index).cell.dbbox()
width = int(HEIGHT * box.width() / box.height())
view.save_image_with_options(PNG, width, HEIGHT, 0, 0, 0, pya.DBox(), False)
print(f"layout_png.py: {PNG}, {width} x {HEIGHT} px")
