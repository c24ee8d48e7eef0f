# ==============================================================================
# plot.py                               picture of the drawn core layout
# ==============================================================================
# Run as  klayout -zz -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
#         -rd lyp=PATH/sg13g2.lyp -r layout/plot.py

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 700)
