"""Floorplan sketch of the op-amp's rows: each row cell's GDS from the tiler, stacked in
the floorplan's order (bottom to top) with a 2 um gap and left edges aligned, rendered
with the kit's layer colours and each row's name at its left. Not the op-amp's layout:
the rows are placed and routed in part 2.

    $PYTHON_EXE docs/layout/sketch.py --gds build/gds --floorplan design/opamp_floorplan.toml --out docs/layout/floorplan.png
"""

import argparse
import os
import sys
import tomllib

import klayout.db as db
import klayout.lay as lay

GAP_UM = 2.0
NAME_LAYER = (63, 63)
NAME_GAP_UM = 4.0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", required=True)
    parser.add_argument("--floorplan", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args()

    with open(arguments.floorplan, "rb") as handle:
        rows = [row["name"] for row in tomllib.load(handle)["row"]]
    if not rows:
        sys.exit(f"sketch: {arguments.floorplan} has no rows")

    # read each row cell into one layout, under a new top cell
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("opamp_floorplan")
    names = layout.layer(*NAME_LAYER)
    y = 0.0
    for name in rows:
        cell_name = f"opamp_row_{name}"
        path = os.path.join(arguments.gds, f"{cell_name}.gds")
        if not os.path.exists(path):
            sys.exit(f"sketch: {path} is missing; run make views")
        layout.read(path)
        cell = layout.cell(cell_name)
        if cell is None or cell.bbox().empty():
            sys.exit(f"sketch: {path} holds no cell {cell_name}")
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, y - box.bottom)))
        text = db.DText(name, db.DTrans(-NAME_GAP_UM, y + box.height() / 2))
        text.halign = db.HAlign.HAlignRight
        text.valign = db.VAlign.VAlignCenter
        top.shapes(names).insert(text)
        y += box.height() + GAP_UM

    # render with the kit's colours and the names' layer
    scratch = arguments.out + ".gds"
    layout.write(scratch)
    total = top.dbbox()
    view = lay.LayoutView()
    view.load_layout(scratch)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(kit)
    node = lay.LayerPropertiesNode()
    node.source = f"{NAME_LAYER[0]}/{NAME_LAYER[1]}@1"
    node.name = "row names"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.set_config("default-text-size", "2.5")
    view.set_config("text-font", "0")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    total = top.dbbox().enlarged(db.DVector(30.0, 2.0))
    height = int(arguments.width * total.height() / total.width())
    view.resize(arguments.width, height)
    view.zoom_box(total)
    view.save_image(arguments.out, arguments.width, height)
    os.remove(scratch)
    print(f"wrote {arguments.out}, {len(rows)} rows, {total.width():.1f} um by {total.height():.1f} um")


if __name__ == "__main__":
    main()
