"""Floorplan picture of dac8"""

import sys

import klayout.db as db
import klayout.lay as lay


# Render the GDS with the kit's layer colours, metal1 to metal3 and the devices only
def main():
    if len(sys.argv) != 4:
        sys.exit("floorplan: give the GDS, the kit's .lyp file and the PNG to write")
    gds, lyp, png = sys.argv[1:]
    view = lay.LayoutView()
    try:
        view.load_layout(gds, True)
    except RuntimeError as error:
        sys.exit(f"floorplan: {gds} can't be read: {error}")
    view.load_layer_props(lyp)
    view.max_hier()

    # keep diffusion, poly, taps and the three lowest metals
    shown = {(65, 20), (66, 20), (65, 44), (68, 20), (69, 20), (70, 20)}
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1600, 1060)
    print(f"floorplan: wrote {png}")


if __name__ == "__main__":
    main()
