# Layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width, height = (int(size) for size in sys.argv[3:5]) if len(sys.argv) > 4 else (1600, 320)
    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

    # load with the kit's layer colours, every level shown
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(colours))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # hide the kit's text and marker layers, which only clutter the picture
    for layer in view.each_layer():
        if layer.source_layer in (63, 51, 52, 40) or layer.source_datatype in (2, 25):
            layer.visible = False

    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(png, width, height)
    print(f"wrote {png}: {Path(png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
