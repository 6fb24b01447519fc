#!/usr/bin/env python3
# Sequencer layout picture

import os
import sys

WIDTH, HEIGHT = 600, 600


def main():
    if len(sys.argv) != 3:
        print("usage: layout_picture.py ROUTED_GDS PNG", file=sys.stderr)
        return 2
    gds, png = sys.argv[1:]
    layers = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2", "sg13g2.lyp")
    for path in (gds, layers):
        if not os.path.isfile(path):
            print(f"layout_picture: {path} is missing", file=sys.stderr)
            return 1

    import klayout.lay as lay

    # draw every level of the routed block on white, without labels
    print(f"layout_picture: {gds} -> {png}", flush=True)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
