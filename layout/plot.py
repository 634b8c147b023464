import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "viora_duty.gds"))
view.load_layer_props(TECH)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Text and marker layers only clutter a small picture.
hidden = {51, 63, 189, 40, 32}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    node.visible = node.source_layer not in hidden
    view.set_layer_properties(layers, node)
    layers.next()

view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "viora_duty_layout.png"), 520, 1100)
