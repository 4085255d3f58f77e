# Jerlo OTA layout picture
import os
import klayout.lay as lay

SOURCE = "build/layout/jerlo_ota.gds"
PICTURE = "doc/ota_layout.png"
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# load the GDS with the kit's layer colours
view = lay.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()

# hide the marker layers, which cover the devices in flat colour
for layer in view.each_layer():
    if layer.source_layer in (51, 63, 40):
        layer.visible = False

view.save_image(PICTURE, 1000, 640)
print("layout picture written to %s" % PICTURE)
