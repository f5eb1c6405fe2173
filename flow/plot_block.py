#!/usr/bin/env python3
"""Picture of the routed cal_sar from the flow's GDS.

    python3 flow/plot_block.py [GDS] [PNG]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/flow/results/ihp-sg13g2/cal_sar/base/6_final.gds"
PNG = ROOT / "doc/cal_sar_block.png"
SIZE = 512


def layer_properties():
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    path = Path(flow_home) / "platforms/ihp-sg13g2/sg13g2.lyp"
    if not path.is_file():
        sys.exit(f"plot_block: no {path}")
    return path


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else GDS
    png = Path(argv[2]) if len(argv) > 2 else PNG
    if not gds.is_file():
        sys.exit(f"plot_block: no {gds}, run the flow first (python3 benches/flow.py)")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), SIZE, SIZE)
    if not png.is_file() or png.stat().st_size == 0:
        sys.exit(f"plot_block: {png} not written")


if __name__ == "__main__":
    main(sys.argv)
