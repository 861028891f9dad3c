"""PNG of a drawn cell with the kit's layer colours."""
import argparse
import os
import pathlib

import klayout.lay as lay

PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--box", type=float, nargs=4, help="x0 y0 x1 y1 in um")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(str(PROPERTIES))
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(args.cell).cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(args.cell).dbbox()
    if args.box:
        import klayout.db as db
        box = db.DBox(*args.box)
        view.zoom_box(box)
    height = max(200, round(args.width * box.height() / box.width()))
    pathlib.Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
