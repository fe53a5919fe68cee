# Run by KLayout: klayout -zz -rd gds=GDS -rd png=PNG -r layout/render.py
# Every level of the hierarchy, in the kit's layer colours, on a white ground, without the cells' texts.
import os

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 900, 1500, 0, 1, 0, pya.DBox(), False)
