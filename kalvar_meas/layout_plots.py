"""Layout pictures of the drawn blocks.

usage: python3 -m kalvar_meas.layout_plots build/layout doc/plots
"""

import os
import sys

from kalvar_meas import MeasurementError
from kalvar_meas.post.common import run

BLOCKS = ("vga", "det", "comp")
WIDTH, HEIGHT = 900, 600


def render(gds, png, layers, size=(WIDTH, HEIGHT)):
    """Every level of a layout on white, without grid or labels."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, *size)


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        sys.exit(2)
    source, out = sys.argv[1:]
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")
    if not os.path.isfile(layers):
        raise MeasurementError(f"{layers}: the kit's layer properties are missing")
    os.makedirs(out, exist_ok=True)
    for block in BLOCKS:
        gds = os.path.join(source, f"{block}.gds")
        if not os.path.isfile(gds):
            raise MeasurementError(f"{gds}: missing, run make layout first")
        png = os.path.join(out, f"layout_{block}.png")
        print(f"layout_plots: {gds} -> {png}", flush=True)
        render(gds, png, layers)


if __name__ == "__main__":
    run(main, "layout_plots")
