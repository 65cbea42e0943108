#!/usr/bin/env python3
"""Sense column picture"""
import sys

import klayout.lay as lay


def main(gds, png):
    # render the whole hierarchy at the README's width
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 370)
    print(f"plot_column: wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
