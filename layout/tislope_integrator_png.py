# ============================================================================
# tislope_integrator_png.py    picture of the integrator core layout
# ============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, fill colour, frame colour
LAYERS = [
    (64, 20, 0x9ec5e8, 0x6f9ccc),   # nwell
    (65, 20, 0x7fbf7f, 0x4f8f4f),   # diff
    (66, 20, 0xe07050, 0xb04030),   # poly
    (67, 20, 0xb090d0, 0x806aa0),   # li1
    (68, 20, 0x5080e0, 0x3060b0),   # met1
    (69, 20, 0xe0b040, 0xb08020),   # met2
    (70, 20, 0x60c0c0, 0x309090),   # met3
    (89, 44, 0xd0d0d0, 0x909090),   # capm
    (71, 20, 0xc06090, 0x903060),   # met4
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, fill, frame in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = 0 if layer in (64, 89) else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    width = 1600
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image(png, width, height)
    print(f"{png}: picture of {gds} made by layout/tislope_integrator_png.py")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: tislope_integrator_png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
