import klayout.db as db
import klayout.lay as lay

# klayout -zz -rd gds=... -rd png=... [-rd box=x1,y1,x2,y2] -r layout/render.py
settings = globals()
view = lay.LayoutView()
view.load_layout(settings["gds"], True)
view.load_layer_props(settings["props"]) if "props" in settings else None
view.max_hier()
if "box" in settings:
    x1, y1, x2, y2 = (float(v) for v in settings["box"].split(","))
    view.zoom_box(db.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(settings["png"], int(settings.get("width", 1200)), int(settings.get("height", 900)))
