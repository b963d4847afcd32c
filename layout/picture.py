import os
import pya


def picture(name, png, width, height, turn=pya.Trans.R0):
    """a block from the GDS that make layout writes, turned as asked"""
    source = pya.Layout()
    source.read(f"build/gds/{name}.gds")
    turned = pya.Layout()
    turned.dbu = source.dbu
    block = turned.create_cell(name)
    block.copy_tree(source.top_cell())
    frame = turned.create_cell("picture")
    frame.insert(pya.CellInstArray(block.cell_index(), pya.Trans(turn)))

    view = pya.LayoutView()
    index = view.create_layout(False)
    view.cellview(index).layout().assign(turned)
    view.cellview(index).cell = view.cellview(index).layout().cell("picture")
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                       "sg13g2.lyp"))
    view.max_hier()
    for key, value in [("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")]:
        view.set_config(key, value)
    view.zoom_fit()
    view.save_image(png, width, height)


# the column on its side, foot to the left; the replica upright
picture("flusram_column", "doc/column_layout.png", 2000, 230, pya.Trans.R270)
picture("flusram_replica", "doc/replica_layout.png", 700, 780)
