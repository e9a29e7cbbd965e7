"""Picture of the routed logic from the flow's GDS, drawn by the KLayout module."""

import argparse
import sys
from pathlib import Path

# the routing metals M1 to M6 and the block outline, each in a colour of its
# own, because the cells' layers would cover the routing at this scale
COLOURS = {
    (19, 0): 0x707070,
    (20, 0): 0x3070ff,
    (30, 0): 0xff4040,
    (40, 0): 0x30c030,
    (50, 0): 0xffa020,
    (60, 0): 0xd040d0,
    (235, 0): 0xffffff,
}
OUTLINE = (235, 0)
SOLID = 0
HOLLOW = 1
WIDTH = 800


def draw(gds, out, width=WIDTH):
    from klayout import lay

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()

    layout = view.active_cellview().layout()
    for properties in view.each_layer():
        index = properties.layer_index()
        info = layout.get_info(index) if index >= 0 else None
        key = (info.layer, info.datatype) if info is not None else None
        properties.visible = key in COLOURS
        if key in COLOURS:
            properties.fill_color = COLOURS[key]
            properties.frame_color = COLOURS[key]
            properties.dither_pattern = HOLLOW if key == OUTLINE else SOLID
    view.zoom_fit()

    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, default=Path("plots/routed_logic.png"))
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        raise SystemExit(f"no layout {args.gds}")
    draw(args.gds, args.out)
    print(f"wrote {args.out} ({args.out.stat().st_size} bytes)")


if __name__ == "__main__":
    sys.exit(main())
