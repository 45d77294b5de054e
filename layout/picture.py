"""Picture of the drawn core"""

import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "sailclock_core.gds")
PNG = os.path.join(ROOT, "doc", "core_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Draw the layers that show the plan: wells, diffusion, poly, metals and the MIM
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def transistors(path):
    """Box around the diffusion and taps, with a margin."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    box = db.DBox()
    for number in ((65, 20), (65, 44)):
        box += top.dbbox_per_layer(layout.layer(*number))
    return box.enlarged(1.0, 1.0)


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    # Write the whole core, then its transistors magnified
    view.zoom_fit()
    view.save_image(PNG, 800, 760)
    print(f"picture: wrote {PNG}")
    detail = PNG.replace(".png", "_detail.png")
    box = transistors(GDS)
    view.zoom_box(box)
    view.save_image(detail, 1200, round(1200 * box.height() / box.width()))
    print(f"picture: wrote {detail}")


if __name__ == "__main__":
    main()
