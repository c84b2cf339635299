# run as: klayout -zz -n sg13g2 -rd out=FOLDER -r coils.py (KLAYOUT_PATH on the kit's klayout folder)
import hashlib
import json
import os

import pya

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
CUTS = {"Via1": (0.19, 0.22, 0.05), "Via2": (0.19, 0.22, 0.05), "Via3": (0.19, 0.22, 0.05),
        "Via4": (0.19, 0.22, 0.05), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5)}
PORT_LAYER = 201

# pins of the schematic symbols, and the model's pins in the order that the fitted subcircuit passes them
XFMR_PINS = ["p1", "n1", "p2", "n2", "sub"]
COIL_PINS = ["p", "n", "sub"]

# floorplan, um from the ce device of stage 1; stage n sits 172 (n - 1) to the east
PITCH = 172.0
C_PAD = (3.0, 10.3, 10.0, 20.5)
E_PAD = (2.5, -18.1, 10.5, -16.1)
VCC_BUS_Y = (-144.2, -124.2)

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("no SG13_dev library, set KLAYOUT_PATH to the kit's klayout folder")


class Structure:
    def __init__(self, name, kind, pins, symbol, connect):
        self.name = name
        self.kind = kind
        self.pins = pins
        self.symbol = symbol
        self.connect = connect
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.ports = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer(layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def path(self, layer, points, width):
        line = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.cell.shapes(self.layer(layer)).insert(line.polygon())

    def cuts(self, layer, x1, y1, x2, y2):
        size, space, margin = CUTS[layer]
        pitch = size + space
        columns = int((x2 - x1 - 2 * margin + space) / pitch)
        rows = int((y2 - y1 - 2 * margin + space) / pitch)
        x0 = (x1 + x2 - columns * pitch + space) / 2
        y0 = (y1 + y2 - rows * pitch + space) / 2
        for i in range(columns):
            for j in range(rows):
                self.box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def stack(self, x1, y1, x2, y2, top, bottom):
        levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
        for level in levels:
            if level in CUTS:
                self.cuts(level, x1, y1, x2, y2)
            else:
                self.box(level, x1, y1, x2, y2)

    def port(self, name, x1, y1, x2, y2, top):
        number = len(self.ports) + 1
        self.cell.shapes(self.layout.layer(PORT_LAYER + number - 1, 0)).insert(pya.DBox(x1, y1, x2, y2))
        self.ports.append({"name": name, "number": number, "from": "Metal1", "to": top})

    def plane(self, x1, y1, x2, y2, windows):
        region = pya.Region(pya.Box(pya.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu)))
        for window in windows:
            region -= pya.Region(pya.Box(window.to_itype(self.layout.dbu)))
        self.cell.shapes(self.layer("Metal1")).insert(region)

    def inductor(self, pcell, params, transform):
        variant = self.layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"no PCell {pcell} in SG13_dev")
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), transform))
        winding = pya.Region(variant.begin_shapes_rec(self.layer("TopMetal2")))
        winding += pya.Region(variant.begin_shapes_rec(self.layer("TopMetal1")))
        return winding.bbox().to_dtype(self.layout.dbu).transformed(transform)

    def digest(self):
        text = []
        for index in sorted(self.layout.layer_indexes(), key=lambda i: str(self.layout.get_info(i))):
            region = pya.Region(self.cell.begin_shapes_rec(index))
            region.merge()
            polygons = sorted(str(polygon) for polygon in region.each())
            if polygons:
                text.append(str(self.layout.get_info(index)) + ":" + ";".join(polygons))
        return hashlib.sha256("\n".join(text).encode()).hexdigest()

    def write(self, folder):
        self.cell.flatten(True)
        keep = [self.layer(name) for name in LAYERS] + [self.layout.layer(PORT_LAYER + i, 0) for i in range(len(self.ports))]
        for index in self.layout.layer_indexes():
            region = pya.Region(self.cell.shapes(index))
            self.cell.clear(index)
            if index in keep:
                self.cell.shapes(index).insert(region.merged())
        self.layout.write(os.path.join(folder, self.name + ".gds"))
        record = {"name": self.name, "kind": self.kind, "pins": self.pins, "symbol": self.symbol,
                  "connect": self.connect, "ports": self.ports, "digest": self.digest()}
        with open(os.path.join(folder, self.name + ".json"), "w") as handle:
            json.dump(record, handle, indent=1)


def loop(x1, y1, x2, y2, chamfer):
    return [(x1 + chamfer, y1), (x1, y1 + chamfer), (x1, y2 - chamfer), (x1 + chamfer, y2),
            (x2 - chamfer, y2), (x2, y2 - chamfer), (x2, y1 + chamfer), (x2 - chamfer, y1)]


# stacked pair: the shunt winding on topmetal2 and the series winding on topmetal1 under it, both
# leaving the collector in the same sense; the collector lead rises from the c pad up the west side
def coupled_pair(name, stage, top, width):
    s = Structure(name, "em_tap", {"c": "c", "a": "cold", "b": "series"}, XFMR_PINS, ["p1", "n1", "n2", "sub"])
    dx = PITCH * (stage - 1)
    xc = dx + (C_PAD[0] + C_PAD[2]) / 2
    base = 84.0
    east = dx + 146.0
    gap = dx + 34.0
    outer = [(xc, C_PAD[1])] + [(xc, top), (east, top), (east, base), (gap, base)]
    s.path("TopMetal2", outer, width)
    s.path("TopMetal2", [(gap, base), (gap, 56.0)], width)
    s.stack(xc - 4, base - 4, xc + 4, base + 4, "TopMetal2", "TopMetal1")
    inner_end = gap + 12.0
    inner = [(xc, base), (xc, top), (east, top), (east, base), (inner_end, base), (inner_end, 66.0), (east, 66.0)]
    s.path("TopMetal1", inner, width - 1)
    s.box("TopMetal1", east - 4, 60.0, east + 8, 72.0)
    s.port("c", C_PAD[0] + dx, C_PAD[1], C_PAD[2] + dx, C_PAD[3], "TopMetal2")
    s.port("cold", gap - 4, 52.0, gap + 4, 60.0, "TopMetal2")
    s.port("series", east, 60.0, east + 8, 72.0, "TopMetal1")
    window = pya.DBox(xc - width, base - 8, east + width + 10, top + width + 10)
    s.plane(dx - 40, 0.0, dx + 168, top + 40, [window])
    return s


def match_out(diameter, width):
    s = Structure("match_out", "em_coil", {"p": "c", "n": "cold"}, COIL_PINS, COIL_PINS)
    dx = 2 * PITCH
    x0 = dx + 60.0
    y0 = 60.0
    winding = s.inductor("inductor2", {"w": f"{width}u", "s": "2.1u", "d": f"{diameter}u", "nr_r": 1},
                         pya.DCplxTrans(1, 0, False, x0, y0))
    pin = 1.05 + width / 2
    xc = dx + (C_PAD[0] + C_PAD[2]) / 2
    s.path("TopMetal2", [(xc, C_PAD[1]), (xc, 40.0), (x0 - pin, 40.0), (x0 - pin, y0)], 7.0)
    s.path("TopMetal2", [(x0 + pin, y0), (x0 + pin, 44.0)], width)
    s.port("c", C_PAD[0] + dx, C_PAD[1], C_PAD[2] + dx, C_PAD[3], "TopMetal2")
    s.port("cold", x0 + pin - 3, 40.0, x0 + pin + 3, 46.0, "TopMetal2")
    s.plane(dx - 40, 0.0, winding.right + 40, winding.top + 40, [winding.enlarged(12, 12)])
    return s


# the emitter lead runs south from the e pin on topmetal2, under the vcc bus on topmetal1, and
# into the coil below the tile, whose far end drops to the plane
def emitter(stage, diameter, width):
    s = Structure(f"emitter{stage}", "em_coil", {"p": "e", "n": "ground"}, COIL_PINS, COIL_PINS)
    dx = PITCH * (stage - 1)
    xe = dx + (E_PAD[0] + E_PAD[2]) / 2
    y0 = VCC_BUS_Y[0] - 24
    pin = 1.05 + width / 2
    centre = xe - 20
    winding = s.inductor("inductor2", {"w": f"{width}u", "s": "2.1u", "d": f"{diameter}u", "nr_r": 1},
                         pya.DCplxTrans(1, 180, False, centre, y0))
    near, far = centre + pin, centre - pin

    s.box("TopMetal1", xe - 10, -40.0, xe + 10, E_PAD[3])
    s.stack(xe - 10, -40.0, xe + 10, -20.0, "TopMetal2", "TopMetal1")
    s.box("TopMetal2", xe - 10, -40.0, xe + 10, VCC_BUS_Y[1] + 4)
    s.stack(xe - 10, VCC_BUS_Y[1] + 4, xe + 10, VCC_BUS_Y[1] + 24, "TopMetal2", "TopMetal1")
    s.box("TopMetal1", xe - 10, VCC_BUS_Y[1] + 24, xe + 10, y0 + 8)
    s.stack(xe - 10, y0 + 8, xe + 10, y0 + 20, "TopMetal2", "TopMetal1")
    s.path("TopMetal2", [(xe, y0 + 12), (near, y0 + 12), (near, y0)], width)
    s.path("TopMetal2", [(far, y0), (far, y0 + 6), (far - 20, y0 + 6)], width)
    s.stack(far - 40, y0 + 4, far - 20, y0 + 24, "TopMetal2", "Metal1")
    s.port("e", E_PAD[0] + dx, -24.0, E_PAD[2] + dx, E_PAD[3], "TopMetal1")
    s.plane(min(dx - 60, winding.left - 30), winding.bottom - 30, max(dx + 80, winding.right + 30), 0.0,
            [winding.enlarged(12, 4)])
    return s


# input pair: the shunt winding on topmetal2 and the series winding on topmetal1 leave the tap (rf_in)
# in opposite senses, so that the path from the plane through the tap to the block capacitor winds
# one way. the series loop runs inside the shunt loop, never under it, because stacked windings of
# opposite sense put their inter-winding capacitance across the whole coil
def match_in(width, outline, inset):
    s = Structure("match_in", "em_tap", {"c": "rf_in", "a": "ground", "b": "series"}, XFMR_PINS, ["p1", "n1", "p2", "sub"])
    x1, y1, east, y2 = outline
    tap, gap = (y1 + y2) / 2, 14.0
    s.path("TopMetal2", [(east + 20, tap), (east, tap), (east, y1), (x1, y1), (x1, y2), (east, y2), (east, tap + gap),
                         (east + 20, tap + gap)], width)
    s.stack(east + 14, tap + gap - 6, east + 26, tap + gap + 6, "TopMetal2", "Metal1")
    s.stack(east - 4, tap - 4, east + 4, tap + 4, "TopMetal2", "TopMetal1")
    inner = east - inset
    s.path("TopMetal1", [(east, tap), (inner, tap), (inner, y2 - inset), (x1 + inset, y2 - inset), (x1 + inset, y1 + inset),
                         (inner, y1 + inset), (inner, tap - gap), (east + 30, tap - gap)], width - 1)
    port = width / 2 - 1
    s.port("rf_in", east + 14, tap - port, east + 20, tap + port, "TopMetal2")
    s.port("series", east + 24, tap - gap - port, east + 30, tap - gap + port, "TopMetal1")
    window = pya.DBox(x1 - 20, y1 - 20, east + 10, y2 + 20)
    s.plane(window.left - 30, window.bottom - 30, east + 40, window.top + 30, [window])
    return s


def structures():
    return [
        match_in(8, (-250.0, -90.0, -100.0, 90.0), 18.0),
        coupled_pair("interstage", 1, 250.0, 8.0),
        coupled_pair("interstage2", 2, 270.0, 8.0),
        match_out(115, 8),
        emitter(1, 44, 8),
        emitter(2, 116, 8),
        emitter(3, 56, 8),
    ]


os.makedirs(out, exist_ok=True)
for structure in structures():
    structure.write(out)
