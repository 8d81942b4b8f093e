# Write one cell for the pa_stage layout: a kit PCell flattened under its own name, or a single via cut
import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)


def box(layer, datatype, x1, y1, x2, y2):
    index = layout.layer(layer, datatype)
    top.shapes(index).insert(pya.DBox(x1, y1, x2, y2))


# one cut with pads of 0.29 x 0.21 um, end caps along x
cuts = {"cut1": ((8, 0), (19, 0), (10, 0)), "cut2": ((10, 0), (29, 0), (30, 0))}

if pcell in cuts:
    lower, cut, upper = cuts[pcell]
    box(*lower, -0.145, -0.105, 0.145, 0.105)
    box(*cut, -0.095, -0.095, 0.095, 0.095)
    box(*upper, -0.145, -0.105, 0.145, 0.105)
else:
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("SG13_dev is not loaded, check KLAYOUT_PATH")
    values = {}
    for item in params.split(","):
        key, value = item.split("=", 1)
        values[key] = int(value) if key == "Nx" else value
    variant = layout.create_cell(pcell, "SG13_dev", values)
    if variant is None:
        raise SystemExit(f"no PCell {pcell} in SG13_dev")
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)

    # Drop global names such as sub!, which would name nets.  The other notes
    # stay, since the DRC deck knows an npn13G2 by its text.
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each(pya.Shapes.STexts)):
            if shape.text_string.endswith("!"):
                top.shapes(index).erase(shape)

layout.cleanup()
layout.write(out)
