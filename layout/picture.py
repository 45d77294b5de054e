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


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    # Write the whole core, then the switch and last stage magnified
    view.zoom_fit()
    view.save_image(PNG, 800, 760)
    print(f"picture: wrote {PNG}")
    detail = PNG.replace(".png", "_detail.png")
    view.zoom_box(db.DBox(64.0, 139.5, 87.5, 157.5))
    view.save_image(detail, 800, 612)
    print(f"picture: wrote {detail}")


if __name__ == "__main__":
    main()
