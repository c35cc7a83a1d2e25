"""Layout plots of the drawn cells."""
# This script generated doc/img/layout_*.png from the GDS that `make layout` writes.

import os
import sys

import klayout.lay as lay

CELLS = ["viel_erramp", "viel_clamp", "viel_pass", "viel_bias", "viel_divider", "viel_outcap",
         "viel_enable", "viel_vinok", "viel_softstart", "viel_discharge", "viel_cbias", "viel"]
SIDE = 800


def main():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("layout_png: PDK_ROOT is not set")
    layers = os.path.join(kit, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"layout_png: no layer properties at {layers}")
    os.makedirs("doc/img", exist_ok=True)

    for cell in CELLS:
        gds = f"build/layout/{cell}.gds"
        if not os.path.isfile(gds):
            sys.exit(f"layout_png: {gds} is missing, run make layout first")
        print(f"layout_png: drawing {cell}")

        # Show every level of the hierarchy under the cell's own layer colours
        view = lay.LayoutView()
        view.load_layout(gds, True)
        view.load_layer_props(layers)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.zoom_fit()

        # Fit the longer side of the cell into the image
        box = view.active_cellview().cell.dbbox()
        scale = SIDE / max(box.width(), box.height())
        png = f"doc/img/layout_{cell}.png"
        view.save_image(png, int(box.width() * scale), int(box.height() * scale))
        print(f"layout_png: wrote {png}")


if __name__ == "__main__":
    main()
