# ======================================================================
# picture.py  PNG of a drawn cell for the documents
# ======================================================================
# Run by make plots as
#   klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS]

import os

import pya

settings = globals()
width = int(settings.get("width") or 900)
view = pya.LayoutView()
view.load_layout(settings["gds"], True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(5, 5)
view.zoom_box(box)
view.save_image(settings["png"], width, int(width * box.height() / box.width()))
