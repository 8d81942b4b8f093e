# Via cuts of each array in the pa_stage GDS, counted in one device's column, printed as name=count
import pya

# GDS layer of each cut
CUTS = {"Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}

# Boxes (um) around a device's centre, as layout/pa_stage.tcl draws them: the collector stack over
# the device, the ballast head under the emitter and the ballast foot under the resistor. The
# device's own cuts (the PCell's emitter Via1) sit inside the stack's box, so the stack's Via1 is
# taken from the drawn strip alone.
# ballast bottom: -6.0 um less the ballast's length (3.6 um)
BALLAST_Y = -6.0 - 3.6
ARRAYS = {
    "collector": (-3.35, -1.0, 3.15, 17.6),
    "head": (-1.6, -5.65, 1.6, -2.45),
    "foot": (-1.9, BALLAST_Y - 5.8, 1.9, BALLAST_Y - 0.4),
}
STRIP = (-1.5, -1.0, -0.95, 17.6)

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
dbu = layout.dbu


def count(layer, box, centre):
    index = layout.find_layer(layer, 0)
    if index is None:
        return 0
    left, bottom, right, top_y = box
    region = pya.Box(int((centre + left) / dbu), int(bottom / dbu), int((centre + right) / dbu), int(top_y / dbu))
    shapes = pya.Region(top.begin_shapes_rec_overlapping(index, region)) & pya.Region(region)
    return shapes.merged().count()


# device centres, as the script places them: the ten replica units (7.6 um pitch) fill the centre gap
pitch, gap = 11.0, 10 * 7.6
centres = [-(gap / 2 + pitch / 2 + k * pitch) for k in range(3, -1, -1)]
centres += [gap / 2 + pitch / 2 + k * pitch for k in range(4)]

for name, box in ARRAYS.items():
    for cut, layer in CUTS.items():
        counts = {count(layer, STRIP if (name == "collector" and cut == "Via1") else box, centre)
                  for centre in centres}
        if len(counts) != 1:
            raise SystemExit(f"{name} {cut}: the devices differ ({sorted(counts)})")
        print(f"{name}_{cut}={counts.pop()}")
