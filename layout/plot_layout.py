# Pictures of the drawn hold array for the docs, from the GDS that Magic writes:
#   klayout -zz -r layout/plot_layout.py -rd gds=build/layout/hold_array.gds -rd out=doc
# writes hold_array.png (the whole array, turned on its side) and hold_cell_layout.png (one cell).
import os
import pya

technology = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech")

# the array turned by 90 degrees, so that the picture is wide rather than tall
source = pya.Layout()
source.read(gds)
turned = pya.Layout()
turned.dbu = source.dbu
top = turned.create_cell("hold_array_turned")
copy = turned.create_cell(source.top_cell().name)
copy.copy_tree(source.top_cell())
top.insert(pya.CellInstArray(copy.cell_index(), pya.Trans(pya.Trans.R90, 0, 0)))
turned_path = os.path.join(out, "hold_array_turned.gds")
turned.write(turned_path)


def picture(path, png, width, height, box=None):
    view = pya.LayoutView()
    view.load_layout(path, 0)
    view.load_layer_props(os.path.join(technology, "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if box is None:
        view.zoom_fit()
    else:
        view.zoom_box(box)
    view.save_image(png, width, height)


picture(turned_path, os.path.join(out, "hold_array.png"), 1400, 200)
os.remove(turned_path)

# two cells: the capacitors, the switch rows and the bus channel
picture(gds, os.path.join(out, "hold_cell_layout.png"), 900, 700, pya.DBox(-36, -1, 36, 55))
