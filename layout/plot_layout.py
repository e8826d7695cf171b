# Layout picture
#
# Run with the Python that has the klayout module ($PYTHON_EXE), after make layout or make flow:
#   $PYTHON_EXE layout/plot_layout.py build/layout/nerasdm.gds doc/nerasdm_layout.png 700
#   $PYTHON_EXE layout/plot_layout.py build/flow/results/sky130hd/nerasdm_tdc/base/6_final.gds \
#       doc/nerasdm_tdc_layout.png 600

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
height = int(sys.argv[3]) if len(sys.argv) > 3 else 900
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Show every level with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Keep the picture small; it is committed
box = view.active_cellview().cell.dbbox()
width = int(height * box.width() / box.height()) + 40
view.save_image(png, width, height)
print(f"wrote {png}: {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")
