#!/usr/bin/env python3
"""Writes doc/rfcore_layout.png, a picture of the drawn core, from build/layout/rfcore.gds.

The PNG is generated: rerun `make plot` after the layout changes, and commit it.
"""
import sys

import klayout.lay as lay

GDS = "build/layout/rfcore.gds"
PNG = "doc/rfcore_layout.png"


def main():
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(PNG, 900, 900)
    print(f"wrote {PNG} from {GDS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
