# Core layout plot
import sys

import pya

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1100

layers = [
    ("1/0", "Activ", 0x2e8b57),
    ("5/0", "GatPoly", 0xd04040),
    ("128/0", "PolyRes", 0xe06060),
    ("31/0", "NWell", 0x9fb6cd),
    ("8/0", "Metal1", 0x3a6fd8),
    ("10/0", "Metal2", 0xc8a000),
    ("30/0", "Metal3", 0x9c27b0),
    ("50/0", "Metal4", 0x00a0a0),
    ("67/0", "Metal5", 0x808000),
    ("36/0", "MIM", 0xff7f00),
    ("126/0", "TopMetal1", 0x8b4513),
    ("134/0", "TopMetal2", 0x606060),
]

print(f"reading {source}")
view = pya.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for spec, name, color in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{spec}@1"
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 1 if name in ("MIM", "TopMetal1", "TopMetal2", "Metal5") else 0
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image(target, width, height)
print(f"core is {box.width():.1f} by {box.height():.1f} um")
print(f"wrote {target}, {width} by {height} pixels")
