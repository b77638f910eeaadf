"""Routed logic picture."""
# Generates doc/logic-layout.png from a flow run's 6_final.gds with KLayout's Python module.
# Usage: $PYTHON_EXE flow/layout_png.py RUN_FOLDER [OUTPUT]

import os
import sys

import klayout.lay as lay

# Find the routed layout and the kit's layer colours
if len(sys.argv) not in (2, 3):
    sys.exit("usage: layout_png.py RUN_FOLDER [OUTPUT]")
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(sys.argv[1], "orfs/results/asap7/dll_logic/base/6_final.gds")
output = sys.argv[2] if len(sys.argv) == 3 else os.path.join(root, "doc/logic-layout.png")
layers = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/asap7/KLayout/asap7.lyp")
for path in (gds, layers):
    if not os.path.isfile(path):
        sys.exit(f"layout_png: {path} is missing")

# Draw the metal stack alone, every level of the hierarchy
# The device layers of 3,400 small cells wash the picture out, so only M1 to M7 are drawn.
colours = {19: 0x606060, 20: 0x3070ff, 30: 0x30c040, 40: 0xff4040, 50: 0xffd030, 60: 0x30e0e0, 70: 0xe040e0}
print(f"layout_png: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
for layer in view.each_layer():
    layer.visible = layer.source_layer in colours and layer.source_datatype == 0
    if layer.visible:
        layer.fill_color = layer.frame_color = colours[layer.source_layer]
        layer.dither_pattern = 0
view.max_hier()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write a small picture
view.save_image(output, 600, 600)
print(f"layout_png: wrote {output}")
