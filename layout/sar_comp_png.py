# klayout -zz -r layout/sar_comp_png.py -rd gds=build/gds/sar_comp.gds -rd png=doc/sar_comp_layout.png
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# drawing layers of the kit, GDS layer and datatype
layers = {
    "nwell": (64, 20, "#b0d8b0"), "diff": (65, 20, "#4caf50"), "tap": (65, 44, "#8bc34a"),
    "poly": (66, 20, "#e53935"), "li": (67, 20, "#9c27b0"), "metal1": (68, 20, "#1e88e5"),
    "metal2": (69, 20, "#fb8c00"), "metal3": (70, 20, "#00acc1"), "capm": (89, 44, "#6d4c41"),
    "metal4": (71, 20, "#7cb342"),
}
view.clear_layers()
for name, (layer, datatype, colour) in layers.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)

if "box" in globals() and box:
    x1, y1, x2, y2 = (float(value) for value in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(png, int(width) if "width" in globals() else 900, int(height) if "height" in globals() else 900)
