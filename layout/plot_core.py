# BISQ core layout picture
# Run as: klayout -zz -r layout/plot_core.py -rd gds=GDS -rd lyp=LYP -rd png=PNG

import klayout.lay as lay

# Open the drawn core with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide the implant, area and boundary layers, which cover the devices
hidden = (93, 94, 81, 235)
for props in view.each_layer():
    if props.source_layer in hidden:
        props.visible = False

# Save the whole core
view.zoom_fit()
print(f"plot_core: writing {png}")
view.save_image(png, 1400, 700)
