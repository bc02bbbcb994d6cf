import pya

layout = pya.Layout()
layout.dbu = 0.001
pcell = layout.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": f"{l}u", "b": 0})
top = layout.create_cell("rhigh_segment")
top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
top.flatten(True)

# the value text is not a drawn layer
text = layout.find_layer(63, 0)
if text is not None:
    top.shapes(text).clear()
layout.write("rhigh_segment.gds")
