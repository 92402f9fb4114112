import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# cell: picture and its size in pixels
PICTURES = {
    "tac8t_column": ("column_layout.png", 420, 2600),
    "tac8t_core": ("core_layout.png", 1800, 720),
}

# LAYERS, BOTTOM UP
LAYERS = [
    ("NWell", 31, 0xb0c4de, 0),
    ("pSD", 14, 0xe8d8a0, 0),
    ("Activ", 1, 0x3cb043, 0),
    ("GatPoly", 5, 0xd03030, 0),
    ("Cont", 6, 0x202020, 0),
    ("Metal1", 8, 0x3060e0, 5),
    ("Metal2", 10, 0xb040c0, 9),
    ("Metal3", 30, 0xe09020, 10),
    ("Via1", 19, 0x000000, 0),
    ("Via2", 29, 0x604000, 0),
]

cell = sys.argv[1] if len(sys.argv) > 1 else "tac8t_column"
name, width, height = PICTURES[cell]
GDS = ROOT / "build" / "gds" / f"{cell}.gds"
PNG = ROOT / "doc" / name

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(GDS), True)
view.clear_layers()
for name, number, color, dither in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/0@1"
    node.name = name
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = dither
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(str(PNG), width, height)
print(f"wrote {PNG}")
