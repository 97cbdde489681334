"""Picture of the drawn core for the documentation."""

import os
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "colnotch_core.gds"
PNG = ROOT / "doc" / "core_layout.png"
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / \
    "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    # The picture is generated: make render writes it from the GDS that make layout builds.
    view.save_image(str(PNG), 1400, 1100)
    print(f"wrote {PNG} ({PNG.stat().st_size // 1024} KB)")


if __name__ == "__main__":
    main()
