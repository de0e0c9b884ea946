#!/usr/bin/env python3
"""docs/img/stack_layout.png from the drawn stack (build/layout/stack.gds): the layout rendered with
the kit's KLayout layer colours, every level of hierarchy shown, a scale bar. Run with the klayout
module of $PYTHON_EXE: `make layout-png`.

usage: plot.py LAYOUT.gds OUT.png [width_px height_px]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 5):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    wpx, hpx = (int(argv[3]), int(argv[4])) if len(argv) == 5 else (1000, 800)
    if not gds.is_file():
        print(f"no layout at {gds}", file=sys.stderr)
        return 1
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(png), wpx, hpx)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
