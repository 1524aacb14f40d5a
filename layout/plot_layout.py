"""Draws a picture of a drawn block (after `make layout`): for the core, the whole row (VIN end
left, VOUT end and the discharge NMOS right) above stage 1 alone; for any other block, the whole
cell.

    $PYTHON_EXE layout/plot_layout.py [build/layout/pump5v_core.gds] [docs/img/core_layout.png]

$PYTHON_EXE is a Python with the klayout module. Shows the wells, diffusion, poly, the four
metals and the MIM layer (contacts and vias left out), flat, in KLayout's own renderer.
"""
import sys
import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pump5v_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "docs/img/core_layout.png"
LAYERS = [  # (layer, datatype, name, colour)
    (64, 18, "dnwell", 0x8080ff), (64, 20, "nwell", 0x40a040), (65, 20, "diff", 0x00c000),
    (65, 44, "tap", 0x008000), (66, 20, "poly", 0xff0000), (67, 20, "li", 0xa000a0),
    (68, 20, "met1", 0x0000ff), (69, 20, "met2", 0xff00ff), (70, 20, "met3", 0x00c0c0),
    (89, 44, "capm", 0xc08000), (71, 20, "met4", 0x606060)]

view = lay.LayoutView()
view.load_layout(GDS, True)
view.clear_layers()
for layer, dt, name, colour in LAYERS:
    p = lay.LayerPropertiesNode()
    p.source = f"{layer}/{dt}@1"
    p.name = name
    p.fill_color = p.frame_color = colour
    p.dither_pattern = 5
    view.insert_layer(view.end_layers(), p)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
W = 1400
view.zoom_fit()
if "core" not in GDS:
    box = view.box()
    view.get_pixels(700, max(200, round(700 * box.height() / box.width()))).write_png(PNG)
    print(f"wrote {PNG}")
    sys.exit(0)
row = view.get_pixels(W, 200)
view.zoom_box(db.DBox(-69, -37, 69, 37))           # stage 1, its substrate ring included
stage = view.get_pixels(W, 750)
out = lay.PixelBuffer(W, row.height() + stage.height())
out.fill(0xffffffff)
for buf, y0 in ((row, 0), (stage, row.height())):
    for y in range(buf.height()):
        for x in range(W):
            out.set_pixel(x, y0 + y, buf.pixel(x, y))
out.write_png(PNG)
print(f"wrote {PNG}")
