# Plane 0 layout figure

import os

import pya

LAYERS = [
    ("Activ", 1, 0, 0x3cb043, 0),
    ("GatPoly", 5, 0, 0xc08a3e, 0),
    ("Metal1", 8, 0, 0x3a6fd8, 5),
    ("Metal2", 10, 0, 0xd83a3a, 9),
    ("Metal3", 30, 0, 0x8e3ad8, 9),
    ("Metal4", 50, 0, 0xe0a020, 9),
    ("Via1", 19, 0, 0x202020, 1),
    ("Via2", 29, 0, 0x202020, 1),
]

view = pya.LayoutView()
index = view.load_layout(gds, False)
layout = view.cellview(index).layout()

# Draw the devices and wiring only, lowest layer first
for name, number, datatype, colour, pattern in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@{index + 1}"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Save a small image without antialiasing, which keeps the palette short
view.save_image_with_options(output, 800, 740, 0, 0, 0, pya.DBox(), False)
print(f"wrote {output} ({os.path.getsize(output)} bytes)")
