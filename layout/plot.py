"""Draw a GDS to a PNG with the kit's KLayout layer colours (docs/slicer_layout.png).

    $PYTHON_EXE layout/plot.py build/gds/slicer.gds docs/slicer_layout.png      (make plot-layout)

Reads the kit's layer properties (sky130A.lyp under $PDK_ROOT) and shows the drawing layers
that make the block legible (wells, diffusion, poly, li1, met1 to met3, contacts and vias);
implants and markers are hidden so the devices can be read. Needs KLayout's Python module.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20),
         (68, 44), (69, 20), (69, 44), (70, 20), (67, 5), (68, 5), (69, 5), (70, 5)}


def main(gds: str, png: str, width_px: int = 1600) -> None:
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not Path(gds).is_file():
        raise SystemExit(f"{gds} is missing: run make layout")
    if not lyp.is_file():
        raise SystemExit(f"{lyp} is missing (the kit's KLayout layer properties)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.25")
    view.load_layout(gds, True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        view.set_layer_properties(it, node)
        it.next()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    height_px = int(width_px * box.height() / box.width()) + 1
    view.save_image(png, width_px, height_px)
    print(f"{png}: {width_px} x {height_px} px from {gds}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
