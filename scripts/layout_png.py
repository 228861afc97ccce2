# Layout pictures for the documents
import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"
)
FOLDER = os.path.join(ROOT, "doc", "plots")
WIDTH = 800


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)

    # Hide the device annotation texts, which would cover the devices at this size
    for layer in view.each_layer():
        if layer.source_layer in (51, 52, 63):
            layer.visible = False
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = max(100, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 1, 1, 0, db.DBox(), False)
    return height


def main():
    if not os.path.isfile(LAYER_PROPERTIES):
        print("layer properties missing: %s" % LAYER_PROPERTIES)
        return 1
    layouts = sorted(glob.glob(os.path.join(ROOT, "build", "gds", "*.gds")))
    if not layouts:
        print("no GDS in build/gds, run make layout first")
        return 1
    os.makedirs(FOLDER, exist_ok=True)
    for gds in layouts:
        name = os.path.splitext(os.path.basename(gds))[0]
        png = os.path.join(FOLDER, "layout_%s.png" % name)
        height = render(gds, png)
        print("drew %s into %s, %d x %d pixels, %d bytes" % (
            os.path.relpath(gds, ROOT), os.path.relpath(png, ROOT), WIDTH, height, os.path.getsize(png)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
