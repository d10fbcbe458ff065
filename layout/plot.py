# Generates doc/array_layout.png from the built array GDS (make array-picture); the PNG is committed with this script.
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                       "sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    # DRAWN LAYERS ONLY
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        info = view.cellview(0).layout().get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
        node.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 1400, 1010, 0, 0, 0, db.DBox(), False)
    print(f"plot.py: {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
