# Layout picture

# Run as: klayout -zz -r tools/layout_png.py -rd gds=IN.gds -rd png=OUT.png [-rd width=900]

import pya

width = int(globals().get("width", 900))

# Load the layout and show every layer of the top cell
print(f"drawing {gds}")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Keep the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
