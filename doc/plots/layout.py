"""Datasheet picture of the drawn first integrator, from build/layout/int1.gds."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", help="GDS of the assembly")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=360)
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        raise SystemExit(f"no layout at {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 2, 0, box, False)
    print(f"wrote {args.png} ({args.width} x {height}) from {args.gds}")


if __name__ == "__main__":
    main()
