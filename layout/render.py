# klayout -zz -r layout/render.py -rd gds=FILE -rd out=PNG [-rd box=x1,y1,x2,y2] [-rd width=PX]
import pya

gds = globals().get("gds")
out = globals().get("out")
width = int(globals().get("width", "800"))
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
# the kit's layers that matter here, as (layer, datatype, colour, dither pattern)
styles = [(64, 20, 0x9bd4ff, 5), (65, 20, 0x20a020, 9), (65, 44, 0xd08000, 0), (66, 20, 0xd02020, 9),
          (66, 44, 0x202020, 0), (67, 20, 0x8040c0, 9), (67, 44, 0x202020, 0), (68, 20, 0x2040ff, 9),
          (68, 44, 0x202020, 0), (69, 20, 0xc0a000, 10), (69, 44, 0x202020, 0), (70, 20, 0x40c0c0, 11), (94, 20, 0xffb0b0, 1), (93, 44, 0xb0ffb0, 1)]
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = False
    it.next()
for (l, d, col, dither) in styles:
    lp = pya.LayerPropertiesNode()
    lp.source = f"{l}/{d}@1"
    lp.fill_color = col
    lp.frame_color = col
    lp.dither_pattern = dither
    view.insert_layer(view.end_layers(), lp)
box = globals().get("box")
if box:
    x1, y1, x2, y2 = (float(v) for v in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
    height = int(width * (y2 - y1) / (x2 - x1))
else:
    view.zoom_fit()
    bb = view.box()
    height = int(width * bb.height() / bb.width())
view.save_image(out, width, height)
