import pya

# klayout -zz -r layout/render.py -rd gds=... -rd cell=... -rd png=... -rd width=... -rd height=...
# -rd hide=LAYER,LAYER leaves those GDS layer numbers out (PCell name texts, say)
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(f"{pdk_root}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.cellview(0).cell = view.cellview(0).layout().cell(cell)
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
hidden = {int(layer) for layer in hide.split(",")} if hide else set()
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    if properties.source_layer in hidden:
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()
view.save_image(png, int(width), int(height))
