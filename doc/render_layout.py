"""Renders a drawn cell's GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, width=800, height=600):
    if not gds.exists():
        raise SystemExit(f"render_layout: no layout at {gds}; run make layout first")
    if not LAYER_PROPERTIES.exists():
        raise SystemExit(f"render_layout: no layer properties at {LAYER_PROPERTIES}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args(argv)
    render(arguments.gds, arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
