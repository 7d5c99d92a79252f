# Picture of a layout for the notes:
#   klayout -zz -r tools/layout_png.py -rd gds=GDS -rd lyp=LYP -rd png=PNG
# The layer colours are the kit's own (its .lyp file).

import klayout.db as db
import klayout.lay as lay

for name in ("gds", "lyp", "png"):
    if name not in globals():
        raise SystemExit(f"layout_png: -rd {name}=... is missing")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 500)
print(png)
