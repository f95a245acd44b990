# Layout picture
"""Draw a GDS as a small PNG with the kit's layer colours: png.py CELL.gds OUT.png [width_px]."""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                   "sg13g2.lyp")


def main(gds, png, width=800):
    # Load the layout and the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")

    # Hide the marker layers that cover the devices
    for props in view.each_layer():
        if props.source_datatype in (25, 2) or props.source_layer in (51, 52, 63, 128, 111):
            props.visible = False

    # Fit the cell and write the picture at the cell's aspect
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = max(120, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, min(height, 2 * width))
    print(f"png: wrote {png} ({width} x {min(height, 2 * width)})")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: png.py CELL.gds OUT.png [width_px]")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 800)
