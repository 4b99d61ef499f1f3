# Jeweltx layout pictures
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1200
# A block much smaller than the array blocks gets their scale, not a 1200 pixel picture
SCALE = 6.0                         # most pixels per um


def picture(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = min(WIDTH / box.width(), WIDTH / box.height(), SCALE)
    width = round(scale * box.width())
    height = max(200, round(scale * box.height()) + 40)
    view.save_image(str(png), width, height)
    print(f"picture: wrote {png.relative_to(ROOT)}, {width} x {height} pixels")


def main():
    # Draw each block named on the command line from build/layout into doc/
    for name in sys.argv[1:] or ["output_stage", "range_attenuator", "hd3_trap"]:
        gds = ROOT / f"build/layout/{name}.gds"
        if not gds.exists():
            raise SystemExit(f"picture: {gds.relative_to(ROOT)} is missing; run make layout first")
        picture(gds, ROOT / f"doc/{name}_layout.png")


if __name__ == "__main__":
    main()
