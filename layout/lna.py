import os

import klayout.db as db

# fixed tank caps, side of the square mim in um
# they must equal w and l of xcfp and xcfn in the schematic, or lvs fails
TANK_CAP_P = 20.19
TANK_CAP_N = 29.78

OUT = "build/gds/lna.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0),
}
LABEL_PURPOSE = 25

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = db.Library.library_by_name("SG13_dev")
top = layout.create_cell("lna")

variants = {}


def pcell(name, **values):
    key = (name, tuple(sorted(values.items())))
    if key not in variants:
        declaration = library.layout().pcell_declaration(name)
        params = {p.name: p.default for p in declaration.get_parameters()}
        params.update(values)
        variants[key] = layout.add_pcell_variant(library, declaration.id(), params)
    return variants[key]


def place(cell, child, x, y, orientation=db.DTrans.R0):
    cell.insert(db.DCellInstArray(child, db.DTrans(orientation, x, y)))


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def hwire(cell, layer, x1, x2, y, width):
    rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width):
    rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


def stack(cell, x, y, bottom, top_layer, rows=2, columns=2, top_rows=1):
    via = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_rows=rows,
                vn_columns=columns, vt1_rows=1, vt1_columns=1,
                vt2_rows=top_rows, vt2_columns=1)
    place(cell, via, x, y)


def top_plate(cell, x, y, rows=2, columns=2):
    via = pcell("via_stack", b_layer="TopMetal1", t_layer="TopMetal2", vn_rows=1,
                vn_columns=1, vt1_rows=1, vt1_columns=1, vt2_rows=rows, vt2_columns=columns)
    place(cell, via, x, y)


def label(text, layer, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, LABEL_PURPOSE)).insert(db.DText(text, x, y))


# transistors: fingers strapped at the top, source bar low and drain bar high on metal2

def via1_column(cell, x, y1, y2):
    y = snap(y1)
    while y + 0.19 <= y2 + 1e-6:
        rect(cell, "Via1", x - 0.095, y, x + 0.095, y + 0.19)
        y += 0.41


def nmos(cell, x0, y0, width, fingers):
    finger = width / fingers
    place(cell, pcell("nmos", w=f"{width:g}u", l="0.13u", ng=str(fingers)), x0, y0)
    strips = [x0 + 0.15 + 0.51 * i for i in range(fingers + 1)]
    right = x0 + 0.30 + 0.51 * fingers
    top_edge = y0 + finger

    rect(cell, "GatPoly", x0 + 0.255, top_edge + 0.12, right - 0.255, top_edge + 0.50)
    for k in range(fingers):
        centre = x0 + 0.405 + 0.51 * k
        rect(cell, "Cont", centre - 0.08, top_edge + 0.26, centre + 0.08, top_edge + 0.42)
    gate = (top_edge + 0.21, top_edge + 0.47)
    rect(cell, "Metal1", x0 + 0.275, gate[0], right - 0.275, gate[1])

    middle = snap(y0 + finger / 2)
    source = (y0 + 0.1, middle - 0.15)
    drain = (middle + 0.15, top_edge - 0.1)
    for i, x in enumerate(strips):
        rect(cell, "Metal1", x - 0.105, y0, x + 0.105, top_edge)
        bar = source if i % 2 == 0 else drain
        via1_column(cell, x, bar[0] + 0.05, bar[1] - 0.05)
    rect(cell, "Metal2", x0, source[0], right, source[1])
    rect(cell, "Metal2", x0, drain[0], right, drain[1])
    return {"left": x0, "right": right, "top": top_edge, "gate": gate,
            "source": source, "drain": drain}


def rppd(cell, x, y, width, length, bends=0, orientation=db.DTrans.R0):
    child = pcell("rppd", w=f"{width:g}u", l=f"{length:g}u", b=str(bends))
    place(cell, child, x, y, orientation)


def cmim(cell, x, y, side):
    place(cell, pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)


# trim unit: mim to the tank, switch to vss, hold-down resistor on the switched node
PITCH = 7.0
UNIT_HEIGHT = 24.3
BIT_Y = {0: 0.7, 1: 1.9, 2: 3.1}
RAIL = (4.0, 5.0)
GATE_X = 0.55
CAP_CENTRE = (3.5, 20.82)

unit = layout.create_cell("lna_trim_unit")
switch = nmos(unit, 1.4, 5.6, 20, 2)
rect(unit, "Metal2", 1.4, RAIL[0], switch["right"], switch["source"][1])
place(unit, pcell("ptap1", w="1.6u", l="0.78u"), 1.2, 4.11)
for x in (1.7, 2.3):
    rect(unit, "Via1", x - 0.095, 4.405, x + 0.095, 4.595)
rect(unit, "Metal1", GATE_X - 0.15, switch["gate"][0], 1.7, switch["gate"][1])
vwire(unit, "Metal1", GATE_X, 0.3, switch["gate"][1], 0.3)

rppd(unit, 3.6, 5.7, 0.5, 9.455, bends=3)
rect(unit, "Via1", 3.755, 5.325, 3.945, 5.515)
rect(unit, "Metal2", 3.62, 5.27, 4.08, switch["drain"][1])
rect(unit, "Metal2", 1.4, switch["drain"][0], 4.08, switch["drain"][1])
rect(unit, "Via1", 5.795, 5.305, 5.985, 5.495)
rect(unit, "Metal2", 5.66, RAIL[0], 6.12, 5.55)

rect(unit, "Metal2", 2.6, switch["drain"][1], 3.4, 17.3)
stack(unit, 3.0, 16.9, "Metal2", "Metal5")
rect(unit, "Metal5", 2.8, 16.55, 3.2, 17.7)
cmim(unit, 0.88, 18.2, 5.24)
top_plate(unit, *CAP_CENTRE)

# floor plan: cg half at x < 0, cs half at x > 0
EDGE = 78.0
TOP = 173.0
ARRAY_Y = 122.0
ARRAY_IN = 10.0
COLUMNS = [2, 1, 2, 0, 2, 1, 2]
SPINE = 8.0
SPINE_WIDTH = 3.0

# substrate ring
for y in (0.0, TOP - 1.0):
    place(top, pcell("ptap1", w=f"{2 * EDGE:g}u", l="1u"), -EDGE, y)
for x in (-EDGE, EDGE - 1.0):
    place(top, pcell("ptap1", w="1u", l=f"{TOP - 3.0:g}u"), x, 1.5)
for x in (-EDGE, EDGE - 1.0):
    rect(top, "Metal1", x + 0.08, 0.2, x + 0.92, TOP - 0.2)


def ring_tap(x_sign, y, bottom):
    stack(top, x_sign * (EDGE - 0.5), y, "Metal1", bottom)


# trim arrays
rows = [(-1, ARRAY_Y, db.DTrans.M90, 1), (1, ARRAY_Y, db.DTrans.R0, 1),
        (1, ARRAY_Y + 2 * UNIT_HEIGHT, db.DTrans.M0, -1)]
for side, y, orientation, up in rows:
    for j, bit in enumerate(COLUMNS):
        x = side * (ARRAY_IN + PITCH * j)
        place(top, unit, x, y, orientation)
        stack(top, x + side * GATE_X, y + up * BIT_Y[bit], "Metal1", "Metal3")

array_out = ARRAY_IN + PITCH * len(COLUMNS)
joiner = {0: array_out + 1.5, 1: array_out + 2.7, 2: array_out + 3.9}
row_b = ARRAY_Y + 2 * UNIT_HEIGHT
for bit, y in BIT_Y.items():
    hwire(top, "Metal3", -EDGE + 1.5, joiner[bit] + 0.3, ARRAY_Y + y, 0.6)
    hwire(top, "Metal3", ARRAY_IN, joiner[bit] + 0.3, row_b - y, 0.6)
    vwire(top, "Metal4", joiner[bit], ARRAY_Y + y, row_b - y, 0.6)
    stack(top, joiner[bit], ARRAY_Y + y, "Metal3", "Metal4")
    stack(top, joiner[bit], row_b - y, "Metal3", "Metal4")
    label(f"trim{bit}", "Metal3", -EDGE + 1.7, ARRAY_Y + y)

rect(top, "Metal2", -EDGE + 0.3, ARRAY_Y + RAIL[0], EDGE - 0.3, ARRAY_Y + RAIL[1])
rect(top, "Metal2", ARRAY_IN, row_b - RAIL[1], EDGE - 0.3, row_b - RAIL[0])
for x_sign in (-1, 1):
    ring_tap(x_sign, ARRAY_Y + 4.5, "Metal2")
ring_tap(1, row_b - 4.5, "Metal2")

# tank spines on topmetal2, alike on both sides, from the cascode drains to the top edge
bus_low = ARRAY_Y + CAP_CENTRE[1] - 2.4
for side in (-1, 1):
    vwire(top, "TopMetal2", side * SPINE, 70.87, TOP, SPINE_WIDTH)
    stack(top, side * SPINE, 71.87, "Metal2", "TopMetal2")
bus_top_p = ARRAY_Y + CAP_CENTRE[1] + 2.4
bus_top_n = row_b - CAP_CENTRE[1] + 2.4
rect(top, "TopMetal2", -array_out + 0.3, bus_low, -SPINE, bus_top_p)
rect(top, "TopMetal2", SPINE, bus_low, array_out - 0.3, bus_top_n)
label("lna_outp", "TopMetal2", -SPINE, TOP - 1.0)
label("lna_outn", "TopMetal2", SPINE, TOP - 1.0)

# fixed tank caps under the spines
cap_y = 84.2
cmim(top, -6.6 - TANK_CAP_P, cap_y, TANK_CAP_P)
cmim(top, 6.6, cap_y, TANK_CAP_N)
for side, cap in ((-1, TANK_CAP_P), (1, TANK_CAP_N)):
    count = int((cap - 1.9) // 1.96)
    top_plate(top, side * SPINE, cap_y + cap / 2, rows=count, columns=1)
    centre = side * (6.6 + cap / 2)
    stack(top, centre, 82.3, "Metal2", "Metal5")
    vwire(top, "Metal5", centre, 82.0, cap_y, 0.4)

# vss and vdd lines between the devices and the tank caps
rect(top, "Metal2", -EDGE + 0.3, 81.8, EDGE - 0.3, 82.8)
for x_sign in (-1, 1):
    ring_tap(x_sign, 82.3, "Metal2")
hwire(top, "Metal4", -EDGE + 1.5, 34.5, 80.0, 1.0)
label("vdd", "Metal4", -EDGE + 1.7, 80.0)
label("vss", "Metal1", -EDGE + 0.5, 40.0)

# cg path: m1 with cascode m3
m1 = nmos(top, -8.4, 61.0, 42.5, 10)
m3 = nmos(top, -5.4, 68.0, 20, 4)
rect(top, "Metal2", m3["left"], m1["drain"][0], m3["right"], m3["source"][1])
rect(top, "Metal2", -9.2, m3["drain"][0], m3["left"], m3["drain"][1])

# cs path: m2 with cascode m4
m2 = nmos(top, 3.0, 61.0, 205, 40)
m4 = nmos(top, 3.0, 68.0, 102.5, 20)
# substrate tie below m1 and m2, held to vss by the sources of m2
place(top, pcell("ptap1", w="33u", l="0.8u"), -9.0, 59.6)
for i in range(0, 41, 2):
    x = 3.0 + 0.15 + 0.51 * i
    rect(top, "Metal1", x - 0.105, 60.0, x + 0.105, 61.0)
rect(top, "Metal2", m4["left"], m2["drain"][0], m4["right"], m4["source"][1])

# rfin: cg source, bottom plate of cin, topmetal2 at the bottom edge
rect(top, "Metal2", m1["left"], m1["source"][0], 1.2, m1["source"][1])
stack(top, 0.0, 62.1, "Metal2", "Metal4")
vwire(top, "Metal4", 0.0, 2.5, 62.4, 3.0)
stack(top, 0.0, 3.0, "Metal4", "TopMetal2")
rect(top, "TopMetal2", -3.0, 0.0, 3.0, 6.0)
label("rfin", "TopMetal2", 0.0, 1.0)
cmim(top, 6.6, 4.6, 52)
stack(top, 3.0, 30.0, "Metal4", "Metal5")
rect(top, "Metal4", 1.5, 29.65, 3.3, 30.35)
rect(top, "Metal5", 2.8, 29.6, 6.2, 30.4)

# m2 source to the ring
rect(top, "Metal2", m2["right"], m2["source"][0], EDGE - 0.3, m2["source"][1])
ring_tap(1, 62.2, "Metal2")

# cross-coupling cap: bottom plate on x2, top plate on g1
cmim(top, -34.6, 4.6, 25.5)
x2_tap = (5.0, 67.0)
stack(top, *x2_tap, "Metal2", "Metal5")
hwire(top, "Metal5", -12.4, x2_tap[0] + 0.35, x2_tap[1], 0.8)
vwire(top, "Metal5", -12.0, 30.0, x2_tap[1] + 0.4, 0.8)
top_plate(top, -21.85, 17.35)
vwire(top, "TopMetal2", -21.85, 17.35, 66.6, 2.0)
stack(top, -21.85, 65.6, "Metal3", "TopMetal2")

# g1: gate of m1, rg1, top of cc
rect(top, "Metal1", -14.3, m1["gate"][0], m1["left"] + 0.3, m1["gate"][1])
stack(top, -14.0, 65.6, "Metal1", "Metal3")
hwire(top, "Metal3", -37.0, -13.7, 65.6, 0.6)
rppd(top, -52.0, 62.25, 0.5, 15, orientation=db.DTrans.R270)
rect(top, "Metal1", -36.95, 61.77, -36.49, 65.9)
stack(top, -36.72, 65.6, "Metal1", "Metal3")

# ib_lna: mirror diode, rg1 and rg2
hwire(top, "Metal3", -EDGE + 1.5, 30.55, 58.5, 0.6)
label("ib_lna", "Metal3", -EDGE + 1.7, 58.5)
rect(top, "Metal1", -52.51, 58.2, -52.05, 62.23)
stack(top, -52.28, 58.5, "Metal1", "Metal3")
mb = nmos(top, -60.0, 60.0, 5, 1)
rect(top, "Metal2", mb["left"], mb["drain"][0], -57.5, mb["drain"][1])
rect(top, "Metal2", -57.9, 58.2, -57.5, 65.6)
stack(top, -57.7, 58.5, "Metal2", "Metal3")
rect(top, "Metal1", mb["left"] + 0.3, mb["gate"][0], -57.45, mb["gate"][1])
rect(top, "Via1", -57.795, 65.245, -57.605, 65.435)
rect(top, "Metal2", -EDGE + 0.3, mb["source"][0], mb["right"], mb["source"][1])
ring_tap(-1, 61.2, "Metal2")

# g2: gate of m2, rg2, top of cin
rect(top, "Metal1", m2["right"] - 0.3, m2["gate"][0], 26.3, m2["gate"][1])
stack(top, 26.0, 66.47, "Metal1", "Metal3")
hwire(top, "Metal3", 25.7, 40.3, 66.47, 0.6)
rppd(top, 30.0, 60.0, 0.5, 4)
rect(top, "Metal1", 30.02, 58.2, 30.48, 59.87)
stack(top, 30.25, 58.5, "Metal1", "Metal3")
rect(top, "Metal1", 30.02, 64.13, 30.48, 66.8)
stack(top, 30.25, 66.47, "Metal1", "Metal3")
top_plate(top, 40.0, 30.0)
vwire(top, "TopMetal2", 40.0, 30.0, 67.47, 2.0)
stack(top, 40.0, 66.47, "Metal3", "TopMetal2")

# g3: gate of m3, rg3 from vdd, cg3 near the ring
rect(top, "Metal1", -11.1, m3["gate"][0], m3["left"] + 0.3, m3["gate"][1])
stack(top, -10.8, 73.4, "Metal1", "Metal3")
hwire(top, "Metal3", -63.4, -10.5, 73.4, 0.6)
rppd(top, -40.0, 77.25, 0.5, 4, orientation=db.DTrans.R270)
rect(top, "Metal1", -40.51, 76.77, -40.05, 80.3)
stack(top, -40.28, 80.0, "Metal1", "Metal4")
rect(top, "Metal1", -35.95, 73.1, -35.49, 77.23)
stack(top, -35.72, 73.4, "Metal1", "Metal3")
cmim(top, -75.6, 4.6, 25)
rect(top, "Metal5", -EDGE + 0.3, 15.1, -76.0, 15.9)
ring_tap(-1, 15.5, "Metal5")
top_plate(top, -63.1, 17.1)
vwire(top, "TopMetal2", -63.1, 17.1, 74.4, 2.0)
stack(top, -63.1, 73.4, "Metal3", "TopMetal2")

# g4: gate of m4, rg4 from vdd, cg4 near the ring
rect(top, "Metal1", m4["right"] - 0.3, m4["gate"][0], 15.8, m4["gate"][1])
stack(top, 15.5, 73.47, "Metal1", "Metal3")
hwire(top, "Metal3", 15.2, 57.8, 73.47, 0.6)
rppd(top, 34.0, 74.5, 0.5, 4)
rect(top, "Metal1", 34.02, 73.12, 34.48, 74.37)
stack(top, 34.25, 73.47, "Metal1", "Metal3")
rect(top, "Metal1", 34.02, 78.63, 34.48, 80.3)
stack(top, 34.25, 80.0, "Metal1", "Metal4")
cmim(top, 39.5, cap_y, 36)
rect(top, "Metal5", 76.0, 100.1, EDGE - 0.3, 100.9)
ring_tap(1, 100.5, "Metal5")
top_plate(top, 57.5, 102.2)
vwire(top, "TopMetal2", 57.5, 72.47, 102.2, 2.0)
stack(top, 57.5, 73.47, "Metal3", "TopMetal2")

# cg tank load resistor from vdd
rppd(top, -22.0, 78.0, 2, 6, orientation=db.DTrans.R270)
rect(top, "Metal1", -22.43, 76.02, -22.13, 80.3)
stack(top, -22.28, 80.0, "Metal1", "Metal4")
stack(top, -15.72, 77.0, "Metal1", "TopMetal2")
rect(top, "TopMetal2", -16.7, 76.0, -SPINE, 78.0)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}")
