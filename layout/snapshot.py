import os

import klayout.db as db
import klayout.lay as lay

# gds and image are given with klayout -rd
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))

# the strip is drawn on its side, pix at the left and cmp at the right
layout = view.cellview(0).layout()
strip = layout.top_cell()
side = layout.create_cell("strip_on_side")
side.insert(db.CellInstArray(strip.cell_index(), db.Trans(db.Trans.R270)))
view.select_cell(side.cell_index(), 0)
view.max_hier()
view.zoom_fit()
box = side.dbbox()
view.save_image(image, 1800, int(1800 * box.height() / box.width()) + 40)
