import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

for name in sys.argv[1:]:
    view = lay.LayoutView()
    view.load_layout(str(ROOT / f"build/gds/{name}.gds"))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / f"doc/{name}.png"), 800, 800)
    print(f"doc/{name}.png")
