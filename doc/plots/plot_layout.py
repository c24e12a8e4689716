#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py  PNG of the routed logic's GDS
# ==============================================================================
"""Renders the flow's 6_final.gds with the asap7 layer colours.

Usage: $PYTHON_EXE doc/plots/plot_layout.py GDS [OUT.png] [--size PIXELS]
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

HERE = Path(__file__).resolve().parent
SHOWN = {30, 40, 50, 60, 70}       # M3 to M7 drawing


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("out", type=Path, nargs="?", default=HERE / "layout.png")
    ap.add_argument("--size", type=int, default=900)
    a = ap.parse_args(argv)
    if not a.gds.is_file():
        print(f"plot_layout: no GDS at {a.gds}", file=sys.stderr)
        return 1
    lyp = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(a.gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()

    # Routing above the cells only: the rails, pins and fins would cover it
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = props.source_layer in SHOWN and props.source_datatype == 0
        view.set_layer_properties(it, props)
        it.next()
    view.zoom_fit()
    view.save_image(str(a.out), a.size, a.size)
    print(f"plot_layout: {a.out} ({a.out.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
