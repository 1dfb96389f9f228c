import os
import sys

import klayout.lay as lay

# Writes doc/core_layout.png from build/gds/core.gds.
GDS = "build/gds/core.gds"
PNG = "doc/core_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
HIDDEN = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (235, 4)}  # small cuts and the boundary

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(sys.argv[1] if len(sys.argv) > 1 else GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

# show only the layers drawn, without cuts and markers
layout = view.active_cellview().layout()
drawn = {(info.layer, info.datatype) for info in (layout.get_info(i) for i in layout.layer_indexes())}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in drawn - HIDDEN
    view.set_layer_properties(node, props)
    node.next()

view.zoom_fit()
view.save_image(PNG, 900, 760)
