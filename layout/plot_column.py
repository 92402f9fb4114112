from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "tac8t_column.gds"
PNG = ROOT / "doc" / "column_layout.png"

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
view.save_image(str(PNG), 420, 2600)
print(f"wrote {PNG}")
