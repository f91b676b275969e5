# picture of the drawn ota, run by klayout in batch:
# klayout -zz -rd gds=GDS -rd lyp=LAYER_PROPERTIES -rd out=PNG -r benches/layout_plot.py

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(out, 700, 760, 0, 0, 0, db.DBox(), False)
