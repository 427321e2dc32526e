# Vernier stage picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech")
gds, png = sys.argv[1], sys.argv[2]

# Load the stage with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
properties = KIT / "sg13g2.lyp"
if properties.exists():
    view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()

# Save a small picture
view.save_image(png, 240, 1540)
print(f"wrote {png}")
