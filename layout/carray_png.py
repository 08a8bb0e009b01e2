#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "crucal_carray.gds"
PNG = ROOT / "doc" / "carray_layout.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} not found; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS))
    if LYP.exists():
        view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 900, 560)
    print(PNG.relative_to(ROOT))


if __name__ == "__main__":
    main()
