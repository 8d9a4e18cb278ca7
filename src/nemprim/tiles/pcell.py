"""KLayout script: one SG13_dev PCell flattened into a tile.

Run as `klayout -zz -r pcell.py -rd device=nmos -rd w=0.5u -rd l=0.13u -rd name=T -rd out=DIR`
with KLAYOUT_PATH set to the kit's klayout folder.
"""

import json
import os

import klayout.db as db

# the PCell's pins, texts and the HeatTrans and Substrate markers are not part of a drawn device
KEEP = {
    "mos": {(1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)},
    "cmim": {(36, 0), (67, 0), (126, 0), (129, 0)},
}

layout = db.Layout()
layout.technology_name = "sg13g2"
parameters = {"w": w, "l": l} if device == "cmim" else {"w": w, "l": l, "ng": "1"}
pcell = layout.create_cell(device, "SG13_dev", parameters)
if pcell is None:
    raise SystemExit(f"PCell {device} of SG13_dev could not be made")

tile = layout.create_cell(name)
tile.copy_tree(pcell)
tile.flatten(True)

if device == "cmim":
    # origin at the lower left corner of the MIM
    mim = tile.shapes(layout.layer(36, 0))
    if mim.is_empty():
        raise SystemExit(f"PCell cmim w={w} l={l} drew no MIM")
    corner = db.Region(mim).bbox().p1
    tile.transform(db.Trans(-corner.x, -corner.y))
    keep = KEEP["cmim"]
else:
    # origin at the centre of the left contact column and the bottom of the channel
    contacts = tile.shapes(layout.layer(6, 0))
    gates = tile.shapes(layout.layer(5, 0))
    if contacts.is_empty() or gates.is_empty():
        raise SystemExit(f"PCell {device} w={w} l={l} drew no contacts or no gate")
    left = min(shape.bbox().center().x for shape in contacts.each())
    channel = db.Region(tile.begin_shapes_rec(layout.layer(1, 0))) & db.Region(gates)
    bottom = channel.bbox().bottom
    tile.transform(db.Trans(-left, -bottom))
    keep = KEEP["mos"]

shapes = {}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    key = (info.layer, info.datatype)
    if key not in keep:
        tile.shapes(index).clear()
        continue
    # the pmos PCell draws some shapes twice
    merged = db.Region(tile.shapes(index))
    merged.merge()
    tile.shapes(index).clear()
    tile.shapes(index).insert(merged)
    boxes = []
    for polygon in merged.each():
        box = polygon.bbox()
        boxes.append([box.left, box.bottom, box.right, box.top])
    if boxes:
        shapes[f"{info.layer}/{info.datatype}"] = boxes

for cell in list(layout.each_cell()):
    if cell.cell_index() != tile.cell_index():
        layout.delete_cell(cell.cell_index())

os.makedirs(out, exist_ok=True)
layout.write(os.path.join(out, f"{name}.gds"))
with open(os.path.join(out, f"{name}.shapes.json"), "w") as handle:
    json.dump({"dbu": layout.dbu, "shapes": shapes}, handle)
