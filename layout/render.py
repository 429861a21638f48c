import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SIZE = 800  # pixels a side

# Whole core, then the switch and driver under the array's edge
gds, whole, detail = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(whole, SIZE, SIZE)

layout = view.cellview(0).layout()
devices = layout.top_cell().dbbox_per_layer(layout.layer(1, 0)).enlarged(3, 3)
view.zoom_box(devices)
height = round(SIZE * devices.height() / devices.width())
view.save_image(detail, SIZE, height)
