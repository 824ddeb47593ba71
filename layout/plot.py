# Picture of the drawn CDAC for the documentation
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cdac.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/cdac_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 960, 600)
