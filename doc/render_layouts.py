"""Layout pictures"""

# Run as: klayout -zz -r doc/render_layouts.py -rd gds=build/gds/CELL.gds -rd png=doc/pictures/CELL.png

import os

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Show the cell flat with the kit's colours
view = lay.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 900)  # noqa: F821 (set by -rd)
print(f"wrote {png}")  # noqa: F821
