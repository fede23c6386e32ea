import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    # Stacks and device layers only, so the arrays stay readable
    shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                         "sky130A.lyp")
    view.load_layer_props(props)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        visible = info is not None and (info.layer, info.datatype) in shown
        node.visible = visible
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
