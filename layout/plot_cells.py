#!/usr/bin/env python3
# Layout picture
import argparse
import os

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a drawn cell.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to show (default: the top cell)")
    parser.add_argument("--width", type=int, default=500)
    arguments = parser.parse_args()

    # load the cell with the PDK's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(arguments.gds, True)
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    layout = view.cellview(index).layout()
    cell = layout.cell(arguments.cell) if arguments.cell else layout.top_cell()
    view.select_cell(cell.cell_index(), index)
    view.max_hier()

    # keep the picture's shape that of the cell
    box = cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.resize(arguments.width, height)
    view.zoom_box(box)
    print(f"writing {arguments.png} ({arguments.width} x {height} px)")
    os.makedirs(os.path.dirname(arguments.png) or ".", exist_ok=True)
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()
