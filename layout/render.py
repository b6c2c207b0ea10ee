# usage: klayout -zz -rd gds=GDS -rd cell=CELL -rd png=PNG -r layout/render.py
import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
layout = view.cellview(0).layout()
view.select_cell(layout.cell(cell).cell_index(), 0)
view.max_hier()

# markers that cover whole devices or plates are left out, and fill patterns
# blur at this size, so every other layer is drawn solid
hidden = {(44, 0), (129, 0), (40, 0), (189, 4), (28, 0), (52, 0)}
for layer in view.each_layer():
    props = layer.dup()
    props.visible = (props.source_layer, props.source_datatype) not in hidden
    props.dither_pattern = 0
    layer.assign(props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1600, 960)
