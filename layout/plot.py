# KLayout batch plot of a GDS: klayout -zz -r layout/plot.py -rd gds=IN.gds -rd png=OUT.png [-rd cell=NAME -rd w=1200 -rd h=700]
import pya, os
lv = pya.LayoutView()
lv.load_layout(gds, 0)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
lv.load_layer_props(lyp)
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
try:
    lv.select_cell(lv.active_cellview().layout().cell_by_name(cell), 0)
except NameError:
    pass
lv.max_hier()
lv.zoom_fit()
lv.save_image(png, int(globals().get("w", 1200)), int(globals().get("h", 700)))
