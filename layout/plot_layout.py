"""PNG pictures of a layout's top cell and one of its subcells, in the PDK's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

MARGIN = 0.02
STEP = 16


class PlotError(Exception):
    """A picture that cannot be drawn from the file it was given."""


def layer_properties():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PlotError("PDK_ROOT is not set, so the layer colours cannot be found")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def open_view(gds, lyp):
    gds = Path(gds)
    if not gds.is_file():
        raise PlotError(f"{gds}: no such file")

    # Reading once on its own gives a clean message for a file KLayout cannot
    # parse, where the view would only print a warning.
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown format"
        raise PlotError(f"{gds}: KLayout cannot read it ({reason})") from None

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(lyp))
    return view


def draw(view, cell_name, path, size, budget):
    """Picture of the cell at `size` px on its longer side, made smaller until it fits `budget` bytes."""
    layout = view.cellview(0).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise PlotError(f"no cell {cell_name} in {view.cellview(0).filename()}")
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"cell {cell_name} is empty")

    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    path.parent.mkdir(parents=True, exist_ok=True)

    def render(side):
        scale = side / max(box.width(), box.height())
        width = max(1, round(box.width() * scale))
        height = max(1, round(box.height() * scale))
        view.save_image_with_options(str(path), width, height, 0, 1, 0, box, False)
        return width, height, path.stat().st_size

    # The file size does not fall smoothly with the picture size, because KLayout
    # stops filling shapes that shrink to a few pixels. The largest side that
    # fits is found by bisection to within STEP pixels.
    result = render(size)
    if result[2] <= budget:
        return result
    fitting, failing = 0, size
    while failing - fitting > STEP:
        side = (fitting + failing) // 2
        result = render(side)
        if result[2] <= budget:
            fitting = side
        else:
            failing = side
    if fitting == 0:
        raise PlotError(f"{path}: still {result[2] // 1024} kB at {result[0]} x {result[1]} px")
    return render(fitting)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG pictures of a top cell and one subcell.")
    parser.add_argument("gds")
    parser.add_argument("--top", default="hc_core")
    parser.add_argument("--cell", default="hc_bitcell")
    parser.add_argument("--out", default="doc", help="folder for <top>.png and <cell>.png")
    parser.add_argument("--top-size", type=int, default=1200, help="longer side of the top cell's picture, px")
    parser.add_argument("--cell-size", type=int, default=600, help="longer side of the subcell's picture, px")
    parser.add_argument("--budget-kb", type=int, default=150, help="largest file size, kB")
    args = parser.parse_args(argv)

    try:
        view = open_view(args.gds, layer_properties())
        layout = view.cellview(0).layout()
        top = layout.cell(args.top)
        if top is None:
            raise PlotError(f"no cell {args.top} in {args.gds}")
        if layout.cell(args.cell) is None or layout.cell(args.cell).cell_index() not in top.called_cells():
            raise PlotError(f"no cell {args.cell} under {args.top} in {args.gds}")
        out = Path(args.out)
        for name, size in ((args.top, args.top_size), (args.cell, args.cell_size)):
            path = out / f"{name}.png"
            width, height, written = draw(view, name, path, size, 1024 * args.budget_kb)
            print(f"{path}: {width} x {height} px, {written // 1024} kB")
    except PlotError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
