# ----------------------------------------------------------------------
# plot_layout.py  --  PNG picture of the core layout
# ----------------------------------------------------------------------
# Run with the Python that carries the klayout module ($PYTHON_EXE):
#   $PYTHON_EXE layout/plot_layout.py build/gds/prance_lna.gds OUT.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_FILE = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout",
                          "tech", "sky130A.lyp")
WIDTH_PX   = 1200

# Layers shown, by GDS layer/datatype: wells, diffusion, poly, the
# metals and the MIM top plate. Implants, markers and cuts are hidden so
# the picture stays readable.
SHOWN = {(64, 18), (64, 20), (65, 20), (66, 20), (67, 20), (68, 20),
         (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: plot_layout.py LAYOUT.gds OUT.png\n")
        return 2
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        sys.stderr.write(f"plot_layout.py: {source}: not found\n")
        return 1

    view = lay.LayoutView()
    view.load_layout(source, True)
    if os.path.isfile(LAYER_FILE):
        view.load_layer_props(LAYER_FILE)
    view.max_hier()

    # hide what is not listed
    layout = view.cellview(0).layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) \
            if node.layer_index() >= 0 else None
        node.visible = info is not None and \
            (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(iterator, node)
        iterator.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = layout.top_cell().dbbox()
    height = int(WIDTH_PX * box.height() / max(box.width(), 1e-9))
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(target, WIDTH_PX, max(height, 200))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
