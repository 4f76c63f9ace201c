"""Generates docs/plots/isemo_mirn_layout.png and isemo_mirp_layout.png from build/gds/ (run
`make layout` first): klayout's LayoutView draws the drawn layers of each GDS, one colour a layer.

    python3 layout/plot.py [build/gds/CELL.gds OUT.png] ...
"""
import sys

import klayout.db as db
import klayout.lay as lay

# layer: (colour, dither pattern index, drawn over the layers before it)
STYLE = [
    ((64, 18), 0xc8a2c8, 5),   # dnwell (isolated p-wells)
    ((64, 20), 0x8fbc8f, 5),   # nwell
    ((65, 20), 0x2e8b57, 1),   # diff
    ((65, 44), 0x6b8e23, 1),   # tap
    ((66, 20), 0xd62728, 1),   # poly
    ((86, 20), 0xffb6c1, 6),   # rpm
    ((67, 20), 0x9467bd, 9),   # li
    ((68, 20), 0x1f77b4, 10),  # met1
    ((69, 20), 0xff7f0e, 11),  # met2
    ((70, 20), 0x17becf, 12),  # met3
    ((89, 44), 0x8c564b, 2),   # capm
    ((71, 20), 0x7f7f7f, 13),  # met4
]


def plot(gds, png, pixels=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour, dither in STYLE:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(pixels * box.height() / max(box.width(), 1e-3)))
    view.save_image_with_options(png, pixels, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    pairs = sys.argv[1:] or ["build/gds/isemo_mirn.gds", "docs/plots/isemo_mirn_layout.png",
                             "build/gds/isemo_mirp.gds", "docs/plots/isemo_mirp_layout.png"]
    for gds, png in zip(pairs[0::2], pairs[1::2]):
        plot(gds, png)
        print(f"{png} from {gds}")
