# Floorplan picture of a GDS top cell in KLayout

import re

import pya

# wells, diffusion, poly, high-resistance poly, metal1 to metal4 and MIM
shown = {
    (64, 18), (64, 20), (64, 44),
    (65, 20), (65, 44), (66, 20), (86, 20),
    (68, 20), (69, 20), (70, 20), (71, 20),
    (89, 44), (97, 44),
}
margin = 20
label_px = 18
least_label_px = 9

# Read the one top cell
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("drawing-workers", "1")
index = view.load_layout(gds, False)
layout = view.cellview(index).layout()
tops = layout.top_cells()
if len(tops) != 1:
    raise RuntimeError(f"{gds}: {len(tops)} top cells, but a floorplan needs exactly one")
top = tops[0]
box = top.dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    raise RuntimeError(f"{gds}: top cell {top.name} is empty")

# Fit the long side of the cell to the picture
long_side = int(size)
scale = (long_side - 2 * margin) / max(box.width(), box.height())
width = round(box.width() * scale) + 2 * margin
height = round(box.height() * scale) + 2 * margin
if max(width, height) != long_side:
    raise RuntimeError(f"{gds}: the picture came out {width}x{height} pixels")

# Collect the primitive instances by the name that Magic writes as property 61
pattern = re.compile(r"^vt_(" + "|".join(primitives.split()) + r")_")
labels = []
for instance in top.each_inst():
    if not pattern.match(instance.cell.name):
        continue
    name = instance.property(61)
    if not name:
        raise RuntimeError(f"{gds}: an instance of {instance.cell.name} has no instance name")
    labels.append((str(name), instance.cell.name, instance.dbbox()))
labels.sort()

# Draw outlines, plates and names on layers of their own
outline = layout.layer(pya.LayerInfo(1000, 0))
plate = layout.layer(pya.LayerInfo(1001, 0))
letters = layout.layer(pya.LayerInfo(1002, 0))
font = pya.TextGenerator.default_generator()
pad = round(3 / scale / layout.dbu)
for name, cell, frame in labels:
    top.shapes(outline).insert(frame)

    # Shrink a name that would overrun its box, down to a least height
    natural = font.text(name, layout.dbu, 1.0).bbox()
    fit = min(label_px / scale, 0.9 * frame.width() * natural.height() / natural.width())
    fit = max(fit, least_label_px / scale)
    text = font.text(name, layout.dbu, fit / (natural.height() * layout.dbu))

    centre = frame.center()
    middle = pya.Point(round(centre.x / layout.dbu), round(centre.y / layout.dbu))
    text.transform(pya.Trans(middle - text.bbox().center()))
    top.shapes(letters).insert(text)
    top.shapes(plate).insert(text.bbox().enlarged(pad, pad))
    print(f"label {name} {cell} {frame.left:.3f} {frame.bottom:.3f} {frame.right:.3f} {frame.top:.3f}")

# Show the floorplan layers in the kit's own colours
view.load_layer_props(lyp)
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    node.next()

# Add the label layers last, because the last layer is drawn on top
for source, fill, dither, line in (
    ("1000/0", 0x000000, 1, 2),
    ("1001/0", 0xffffff, 0, 1),
    ("1002/0", 0x000000, 0, 1),
):
    props = pya.LayerPropertiesNode()
    props.source = source
    props.fill_color = fill
    props.frame_color = 0x000000
    props.dither_pattern = dither
    props.width = line
    view.insert_layer(view.end_layers(), props)

# Write the picture
view.max_hier()
view.zoom_box(box.enlarged(margin / scale, margin / scale))
view.save_image(png, width, height)
print(f"image {width} {height}")
