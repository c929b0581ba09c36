# Picture of the drawn first integrator for the README (klayout -zz -r, see make layout-png)
import os

import klayout.db as db
import klayout.lay as lay

build = globals().get("build", "build/layout")
out = globals().get("out", "doc/layout_int1.png")
lyp = globals().get("lyp", os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

layout = db.Layout()
for name in ("ota1", "sc1"):
    layout.read(os.path.join(build, name + ".gds"))
top = layout.create_cell("int1")
x = 0
for name in ("ota1", "sc1"):
    cell = layout.cell(name)
    box = cell.bbox()
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(20 / layout.dbu)

# fill layers and implants only hide the wiring
hidden = {(189, 4), (14, 0), (7, 0), (1, 0), (31, 0), (111, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(False)
view.cellview(index).layout().assign(layout)
view.select_cell(view.cellview(index).layout().cell("int1").cell_index(), index)
view.load_layer_props(lyp)
for props in view.each_layer():
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
view.max_hier()
view.zoom_fit()
view.save_image(out, 1600, 700)
