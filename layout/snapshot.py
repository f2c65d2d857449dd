# ==============================================================================
# snapshot.py  PNG of the drawn column, turned on its side
# ==============================================================================
# Run by klayout -zz -rd gds=... -rd png=... -r snapshot.py

import pya

source = pya.Layout()
source.read(gds)
column = source.cell("column")
turned = source.create_cell("column_turned")
turned.insert(pya.CellInstArray(column.cell_index(), pya.Trans(pya.Trans.R90)))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(False)
view.cellview(index).layout().assign(source)
view.select_cell(view.cellview(index).layout().cell("column_turned").cell_index(), index)
view.max_hier()

# ---- Layers: nwell, diffusion, poly, li, metal1 to metal3 ----------------------------
colours = [((64, 20), 0xc8e6c9), ((65, 20), 0x43a047), ((66, 20), 0xe53935), ((67, 20), 0x8e24aa),
           ((68, 20), 0x1e88e5), ((69, 20), 0xfb8c00), ((70, 20), 0x00897b)]
view.clear_layers()
for (layer, datatype), colour in colours:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer == 64 else 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
view.save_image(png, 1600, 170)
