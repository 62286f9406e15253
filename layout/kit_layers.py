"""The kit's KLayout layer properties and the drawing layers that docs/slicer_layout.png shows,
shared by layout/plot.py (run by the kit's KLayout Python) and layout/plot_legend.py (the venv)."""
from __future__ import annotations

import os
from pathlib import Path

# drawing layers shown (GDS layer/datatype): wells, diffusion, taps, poly, contacts, li1, met1..met3
SHOWN = ["64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44",
         "69/20", "69/44", "70/20"]


def lyp_path() -> Path:
    """sky130A.lyp under $PDK_ROOT; an unset PDK_ROOT or a missing file stops with a message."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set: it names the folder that holds the sky130A kit")
    lyp = Path(root) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not lyp.is_file():
        raise SystemExit(f"{lyp} is missing (the kit's KLayout layer properties)")
    return lyp
