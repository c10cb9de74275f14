"""Generates doc/disc_core_layout.png from the drawn core (run with the klayout module)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "pophit_disc_core.gds"
PNG = ROOT / "doc" / "disc_core_layout.png"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
LAYER_PROPERTIES = KIT / "sg13g2.lyp"


def main():
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(PNG), 900, 900)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
