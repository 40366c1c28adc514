import sys

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(sys.argv[2], 500, 1100)
