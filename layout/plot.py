"""Layout picture"""

import os
import sys

import klayout.lay as lay

# Render with the PDK's own layer colours
source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(target, 560, 900)
print(f"wrote {target}")
