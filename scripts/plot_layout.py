#!/usr/bin/env python3
"""Bandgap core layout picture."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "bandgap_core.gds"
PNG = ROOT / "doc" / "bandgap_core_layout.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

if not GDS.exists():
    sys.exit(f"plot_layout: {GDS} is missing, run 'make layout' first")

# Open the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
print(f"plot_layout: read {GDS.name}")

# Write a small picture
view.save_image(str(PNG), 1100, 580)
print(f"plot_layout: wrote {PNG.relative_to(ROOT)}")
