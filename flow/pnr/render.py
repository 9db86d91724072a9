# Render a GDS to a PNG with KLayout's LayoutView (kit layer properties when given).
# klayout -zz -r render.py -rd gds=X.gds -rd png=X.png [-rd lyp=sg13g2.lyp] [-rd w=1200] [-rd h=1200|auto]
import pya
# h=auto: the height that keeps the layout's aspect ratio (a tall layout: 700 high, narrower)
w = int(globals().get("w", "1200")); h = globals().get("h", "1200")
view = pya.LayoutView()
view.load_layout(gds, True)
if h == "auto":
    bb = view.active_cellview().layout().top_cell().dbbox()
    r = bb.height() / max(bb.width(), 1e-3)
    h = int(w * r) + 40
    if h > 700:
        h = 700; w = int(660 / r)
h = int(h)
lp = globals().get("lyp", "")
if lp:
    view.load_layer_props(lp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, w, h)
print("[INFO] wrote %s" % png)
