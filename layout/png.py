# generates doc/CELL_layout.png from build/gds/CELL.gds: klayout -zz -rd cell=CELL -r layout/png.py
import os

import pya

SOURCE = f"build/gds/{cell}.gds"  # noqa: F821, given by -rd
TARGET = f"doc/{cell}_layout.png"  # noqa: F821
LONGEST = 800

view = pya.LayoutView()
view.load_layout(SOURCE, 0)
view.max_hier()
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.active_cellview().cell.dbbox().enlarged(1, 1)
view.zoom_box(box)
scale = LONGEST / max(box.width(), box.height())
view.save_image(TARGET, round(box.width() * scale), round(box.height() * scale))
