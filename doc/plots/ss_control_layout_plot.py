#!/usr/bin/env python3
"""Picture of the hardened ss_control (the GDS of `make flow`) as doc/plots/ss_control_layout.png."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build/flow/results/sky130hd/ss_control/base/6_final.gds"
PNG = ROOT / "doc/plots/ss_control_layout.png"
# Metal 1 to 5 only, because li1 and the cells' own layers hide the routing.
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if not GDS.is_file():
        sys.exit(f"no layout at {GDS}; run make flow first")
    if not LAYERS.is_file():
        sys.exit(f"no layer properties at {LAYERS}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 800, 800)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
