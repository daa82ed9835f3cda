# ==============================================================================
# picture.py    Layout pictures for the documents
# ==============================================================================

import os

import pya

PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
CELLS      = ["input_buffer", "sample_switch", "output_buffer", "clock_buffer", "clock_input", "bias_cell",
              "track_hold"]
WIDTH      = 1000
HEIGHT     = 700

for name in CELLS:
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{name}.gds", True)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/{name}.png", WIDTH, HEIGHT)
    print("wrote", f"doc/{name}.png")
