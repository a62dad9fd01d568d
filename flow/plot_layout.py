"""Draws doc/plots/flow_layout.png from the routed GDS of a flow run (KLayout in batch, no GUI).

Usage: $PYTHON_EXE flow/plot_layout.py [RUN_FOLDER]   (default build/flow; the GDS itself is never committed)
"""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main(argv):
    run = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "flow")
    gds = os.path.join(run, "results", "asap7", "tilehop_ctrl", "base", "6_final.gds")
    if not os.path.isfile(gds):
        raise SystemExit(f"no routed GDS at {gds}: run flow/run.sh first")
    lyp = os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "KLayout", "asap7.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    # the routing only: metal 2 to 6 drawing layers (M1 is inside the cells), no text, no cell frames
    shown = {"M2": 0x3060ff, "M3": 0xff4040, "M4": 0x30c030, "M5": 0xffa000, "M6": 0x909090}
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        words = props.name.split()
        keep = len(words) >= 4 and words[3] in shown and words[4:5] == ["drawing"]
        props.visible = keep
        if keep:
            props.fill_color = props.frame_color = shown[words[3]]
            props.dither_pattern = 0
        view.set_layer_properties(it, props)
        it.next()
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    out = os.path.join(ROOT, "doc", "plots", "flow_layout.png")
    view.save_image(out, 500, 500)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
