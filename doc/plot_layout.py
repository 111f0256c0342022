import sys

import klayout.db as db
import klayout.lay as lay

# writes doc/CELL_layout.png from build/layout/CELL.gds for make layout_plots
gds, png, size = sys.argv[1], sys.argv[2], int(sys.argv[3])

view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.load_layout(gds, False)
view.clear_layers()

# nwell, active, poly, cmim, metal1 to 3, metal5, topmetal1, later ones drawn over earlier ones
for source, colour, pattern in [('31/0', 0xd8d8d8, 0), ('1/0', 0x3aa655, 0), ('5/0', 0xd63a2f, 0),
                                ('128/0', 0x8a5a2b, 0), ('8/0', 0x2f5fd6, 5), ('10/0', 0xc09020, 9),
                                ('30/0', 0x8a2fd6, 13), ('67/0', 0x20a0a0, 9), ('126/0', 0x606060, 5)]:
    node = lay.LayerPropertiesNode()
    node.source = source + '@1'
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()

layout = db.Layout()
layout.read(gds)
bounds = layout.top_cell().dbbox()
scale = size / max(bounds.width(), bounds.height())
view.save_image(png, round(scale * bounds.width()), round(scale * bounds.height()))
