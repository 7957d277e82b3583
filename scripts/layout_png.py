# This script generates doc/piaz_disc_layout.png from the GDS of piaz_disc.
import sys

from klayout import lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/piaz_disc.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/piaz_disc_layout.png"
HEIGHT = 600

# Load the layout, every level shown
print(f"reading {GDS}")
view = lay.LayoutView()
view.load_layout(GDS)
view.max_hier()
view.zoom_fit()

# Size the picture to the cell's aspect
box = view.cellview(0).layout().top_cell().dbbox()
width = max(200, int(HEIGHT * box.width() / box.height()))
view.save_image(PNG, width, HEIGHT)
print(f"wrote {PNG} ({width} x {HEIGHT})")
