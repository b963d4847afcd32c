import os
import pya

# the column on its side, foot to the left, from the GDS that make layout writes
source = pya.Layout()
source.read("build/gds/flusram_column.gds")
turned = pya.Layout()
turned.dbu = source.dbu
column = turned.create_cell("flusram_column")
column.copy_tree(source.top_cell())
picture = turned.create_cell("picture")
picture.insert(pya.CellInstArray(column.cell_index(), pya.Trans(pya.Trans.R270)))

view = pya.LayoutView()
index = view.create_layout(False)
view.cellview(index).layout().assign(turned)
view.cellview(index).cell = view.cellview(index).layout().cell("picture")
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
for name, value in [("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")]:
    view.set_config(name, value)
view.zoom_fit()
view.save_image("doc/column_layout.png", 2000, 230)
