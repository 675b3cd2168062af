# ==============================================================================
# layout/plot.py
# Core layout picture for the datasheet
# ==============================================================================

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT     = pathlib.Path(__file__).resolve().parent.parent
GDS      = ROOT / "build" / "gds" / "figring_core.gds"
PNG      = ROOT / "doc" / "plots" / "core_layout.png"
LAYERS   = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
PIXELS   = (600, 660)


def main():
    if not GDS.is_file():
        print(f"Error: {GDS} is missing: run make layout first")
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), *PIXELS)
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
