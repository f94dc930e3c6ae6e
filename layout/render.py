import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build/layout/biquad_master.gds"), True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[1], 400, 800)
