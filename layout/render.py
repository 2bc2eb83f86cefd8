# wwb_pump layout picture

import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/wwb_pump.gds"
out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/layout_pump.png")

# load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
if Path(LAYER_PROPERTIES).is_file():
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

# write a small picture
out.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(out), 800, 600)
print(f"render: wrote {out} from {gds}")
