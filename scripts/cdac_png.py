#!/usr/bin/env python3
"""Writes a PNG of the drawn array for the documentation (doc/cdac_layout.png)."""
import sys

import klayout.lay as lay


def main(gds="build/gds/cdac.gds", png="doc/cdac_layout.png", width=640, height=860):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, int(width), int(height))


if __name__ == "__main__":
    main(*sys.argv[1:])
