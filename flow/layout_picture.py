#!/usr/bin/env python3
# Sequencer layout picture

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from kalvar_meas.layout_plots import render  # noqa: E402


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

    print(f"layout_picture: {gds} -> {png}", flush=True)
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    render(gds, png, layers, (600, 600))
    return 0


if __name__ == "__main__":
    sys.exit(main())
