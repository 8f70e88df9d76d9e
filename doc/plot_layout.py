# tfb_core layout picture
# Generates doc/tfb_core_layout.png from build/layout/tfb_core.gds.

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
WIDTH, HEIGHT = 1400, 900
# Layers shown, bottom to top; implants and cuts are left out to keep the picture readable.
SHOWN = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "125/44"]


def main(argv):
    gds = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / "tfb_core.gds"
    png = pathlib.Path(argv[2]) if len(argv) > 2 else ROOT / "doc" / "tfb_core_layout.png"
    if not gds.exists():
        raise SystemExit(f"plot_layout.py: {gds} is missing; build it with python3 layout/tfb_core.py")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    view.load_layout(str(gds), True)
    lyp = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        source = f"{props.source_layer}/{props.source_datatype}"
        props.visible = source in SHOWN or props.source_datatype == 5
        node.next()
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"plot_layout.py: wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
