# FDDTA layout figure

import os

import klayout.lay as lay

GDS = os.environ.get("FDDTA_GDS", "build/layout/fddta.gds")
PNG = os.environ.get("FDDTA_PNG", "doc/figures/fddta_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# open the cell with the kit's colours
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()

# hide the marker layers, which cover the devices
for layer in view.each_layer():
    if layer.source_layer in (51, 63) or layer.source_datatype in (2, 25):
        layer.visible = False

# draw it on white, 600 pixels wide
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
width = 600
view.save_image(PNG, width, round(width * bbox.height() / bbox.width() * 1.05))
print(f"plot_fddta: {PNG}, {os.path.getsize(PNG) // 1024} kB")
