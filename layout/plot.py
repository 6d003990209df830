# generates doc/cdac_array.png (make plot) from the layout and the group map written beside it
import os

import pya

PITCH_X = 7.0
PITCH_Y = 7.2

colours = {
    "bit0": 0xffffff, "bit1": 0xd0d0d0, "bit2": 0xa0a0a0, "bit3": 0xffe080, "bit4": 0xffb000,
    "bit5": 0xff7000, "bit6": 0xd04000, "bit7": 0x902000, "fb": 0x3070ff, "cf": 0x20d060,
}

drawn = [
    ("nwell", 64, 20, 0x404060), ("diff", 65, 20, 0x40a040), ("poly", 66, 20, 0xc03030),
    ("met1", 68, 20, 0x3050c0), ("met2", 69, 20, 0xc040c0), ("met3", 70, 20, 0x40c0c0),
    ("capm", 89, 44, 0x606060), ("met4", 71, 20, 0xa0a0ff),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
for name, layer, datatype, colour in drawn:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)

# one box per unit, coloured by group, P units full and N units inset
groups_path = os.path.splitext(gds)[0] + ".groups"
rows = [line.split() for line in open(groups_path)]
if not rows or any(len(row) != len(rows[0]) for row in rows):
    raise SystemExit(f"unreadable group map {groups_path}")
overlay = view.create_layout(True)
layout = view.cellview(overlay).layout()
top = layout.create_cell("groups")
indices = {}
for name in colours:
    indices[name] = layout.layer(pya.LayerInfo(1000 + len(indices), 0, name))
for k, row in enumerate(rows):
    y = (len(rows) - 1 - k) * PITCH_Y
    for column, entry in enumerate(row):
        if entry == "dummy":
            continue
        group, side = entry.rsplit("_", 1)
        inset = 1.0 if side == "p" else 2.0
        x = column * PITCH_X
        box = pya.DBox(x + inset, y + inset + 0.4, x + 7.0 - inset, y + 7.6 - inset)
        top.shapes(indices[group]).insert(box)
view.select_cell(top.cell_index(), overlay)
for name, colour in colours.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{name} {1000 + list(colours).index(name)}/0@{overlay + 1}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 0
    view.insert_layer(view.end_layers(), properties)

view.zoom_fit()
view.save_image(png, 720, 800)
