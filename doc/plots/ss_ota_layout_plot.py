#!/usr/bin/env python3
"""Picture of the drawn ss_ota (build/layout/ss_ota.gds, from `make layout`) as doc/plots/ss_ota_layout.png."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build/layout/ss_ota.gds"
PNG = ROOT / "doc/plots/ss_ota_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if not GDS.is_file():
        sys.exit(f"no layout at {GDS}; run make layout first")
    if not LAYERS.is_file():
        sys.exit(f"no layer properties at {LAYERS}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 1600, 440)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
