# Slice core picture
# Generates doc/slicecore.png from build/layout/slicecore.gds; run from the project root with klayout -b -r.
import os
import pya

gds = "build/layout/slicecore.gds"
png = "doc/slicecore.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

print(f"png: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

print(f"png: writing {png}")
view.save_image(png, 900, 900)
print(f"png: {os.path.getsize(png)} bytes")
