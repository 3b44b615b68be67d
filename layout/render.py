# ==============================================================================
# render.py                                picture of the drawn blocks
# ==============================================================================

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

WIDTH  = 1600
HEIGHT = 1100
SPACE  = 5.0
LAYERS = ["1/0", "5/0", "8/0", "28/0", "10/0", "19/0", "29/0", "30/0", "31/0",
          "49/0", "50/0", "66/0", "67/0"]


def side_by_side(sources, target):
    """One GDS that holds the top cell of each source, left to right in the given order, bottoms aligned."""
    layout = db.Layout()
    top = layout.create_cell("blocks")
    x = 0.0
    for source in sources:
        if not os.path.isfile(source):
            sys.exit(f"render: no layout {source}")
        block = db.Layout()
        block.read(source)
        cell = layout.create_cell(block.top_cell().name)
        cell.copy_tree(block.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACE
    layout.write(target)


def main(target, sources):
    with tempfile.TemporaryDirectory() as folder:
        merged = os.path.join(folder, "blocks.gds")
        side_by_side(sources, merged)
        render(merged, target)


def render(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    properties = os.path.join(os.environ["PDK_ROOT"],
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)

    # Wells, implants and markers hide the devices, so only these layers show.
    shown = set(LAYERS)
    node = view.begin_layers()
    while not node.at_end():
        layer = node.current()
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in shown
        node.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)
    print(f"render: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: render.py IMAGE.png LAYOUT.gds ...")
    main(sys.argv[1], sys.argv[2:])
