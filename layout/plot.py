#!/usr/bin/env python3
"""Draws a GDS with the kit's layer colours into a PNG, titled with the command that made it.

    .venv/bin/python layout/plot.py build/layout/dfe.gds doc/plots/dfe_layout.png
"""

import argparse
import io
import os
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

import klayout.lay as lay  # noqa: E402
from PIL import Image  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--run", default="make layout-plot", help="command named in the title")
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        sys.exit(f"layout/plot.py: no GDS at {arguments.gds}; run make layout first")
    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        sys.exit(f"layout/plot.py: the kit's layer properties are not at {properties}")

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    # solid fills: the kit's stipples turn a small plot into noise and a large file
    view.set_config("no-stipple", "true")
    view.max_hier()
    view.zoom_fit()
    top = view.active_cellview().cell
    with tempfile.TemporaryDirectory() as folder:
        picture = Path(folder) / "view.png"
        view.save_image(str(picture), 1200, 900)
        image = mpimg.imread(picture)

    size = top.dbbox()
    figure, axes = plt.subplots(figsize=(8, 6.4), dpi=110)
    axes.imshow(image)
    axes.set_axis_off()
    figure.suptitle(f"{top.name}: {size.width():.1f} x {size.height():.1f} um", fontsize=10)
    figure.text(0.5, 0.02, f"{arguments.run} (layout/dfe.py, drawn with the kit's PCells)",
                ha="center", fontsize=8)
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    # a palette of 64 colours keeps the committed plot small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", bbox_inches="tight")
    Image.open(buffer).convert("RGB").quantize(64).save(arguments.png, optimize=True)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
