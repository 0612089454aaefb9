"""Draw a GDS to PNG with the kit's layer colours (doc/CELL_layout.png, by make plots).

usage: layout_plot.py IN.gds OUT.png
"""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    source, target = sys.argv[1:]
    view = lay.LayoutView()
    view.load_layout(source)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 960, 600)


if __name__ == "__main__":
    main()
