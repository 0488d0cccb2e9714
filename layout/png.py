# Picture of the drawn core for the documents: klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG
import os
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("no-stipple", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Fill and marker layers hide the devices, so only the drawn conductors, the wells and the
# MIM are kept.
shown = {(1, 0), (5, 0), (128, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(it, props)
    it.next()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
width = 900
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
print("wrote %s, %d x %d pixels" % (png, width, height))
