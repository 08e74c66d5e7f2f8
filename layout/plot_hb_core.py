# Output core layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

gds, png = Path(sys.argv[1]), Path(sys.argv[2])
if not gds.is_file():
    sys.exit(f"plot_hb_core.py: no layout at {gds}; run make layout first")
properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if not properties.is_file():
    sys.exit(f"plot_hb_core.py: no layer properties at {properties}")

# draw every level with the kit's colours
view = lay.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(png), 960, 440)
print(f"plot_hb_core.py: wrote {png}")
