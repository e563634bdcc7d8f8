import json
import math
import os
import re

import klayout.db as db

SCHEMATIC = "spice/lna.spice"
OUT = "build/gds/lna.gds"
RATIO = 2

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "TopVia2": (133, 0), "MIM": (36, 0),
}
LABEL_PURPOSE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
GRID = 0.005

TECH = os.path.join(os.environ["PDK_ROOT"],
                    "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
RULE = {key: float(value) for key, value in json.load(open(TECH))["techParams"].items()
        if isinstance(value, (int, float))}

# cut size, spacing in a field, enclosure by the metal below and above
CUTS = {
    "Via1": (RULE["V1_a"], RULE["V1_b1"], RULE["V1_c1"], RULE["Vn_c1"]),
    "Via2": (RULE["Vn_a"], RULE["Vn_b1"], RULE["Vn_c1"], RULE["Vn_c1"]),
    "Via3": (RULE["Vn_a"], RULE["Vn_b1"], RULE["Vn_c1"], RULE["Vn_c1"]),
    "Via4": (RULE["Vn_a"], RULE["Vn_b1"], RULE["Vn_c1"], RULE["Vn_c1"]),
    "TopVia1": (RULE["TV1_a"], RULE["TV1_b"], RULE["TV1_c"], RULE["TV1_d"]),
    "TopVia2": (RULE["TV2_a"], RULE["TV2_b"], RULE["TV2_c"], RULE["TV2_d"]),
}
CUT_BETWEEN = dict(zip(METALS[:-1], ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]))
WIDTH = {"Metal1": RULE["M1_a"], "TopMetal1": RULE["TM1_a"], "TopMetal2": RULE["TM2_a"]}
SPACE = {"Metal1": RULE["M1_b"], "TopMetal1": RULE["TM1_b"], "TopMetal2": RULE["TM2_b"]}
WIDE_SPACE = RULE["Mn_f"]


# schematic

def um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_schematic(path):
    circuits, name = {}, None
    for line in open(path):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            circuits[name] = {}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].lower() == "x":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            circuits[name][words[0].lower()] = (plain[:-1], plain[-1], params)
    return circuits


CIRCUITS = read_schematic(SCHEMATIC)
CORE = CIRCUITS["lna"]
UNIT = CIRCUITS["lna_trim_unit"]


def size(circuit, name, key):
    return um(circuit[name][2][key])


def units(tank):
    return sorted((name for name, (nodes, model, _) in CORE.items()
                   if model == "lna_trim_unit" and nodes[0] == tank),
                  key=lambda name: CORE[name][0][1])


# layout primitives

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = db.Library.library_by_name("SG13_dev")
top = layout.create_cell("lna")
variants = {}


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def rect(cell, layer, x1, y1, x2, y2):
    shape = box(x1, y1, x2, y2)
    cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    return shape


def draw(cell, layer, shape):
    return rect(cell, layer, shape.left, shape.bottom, shape.right, shape.top)


def label(text, layer, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], LABEL_PURPOSE)).insert(db.DText(text, x, y))


def pcell(name, **values):
    key = (name, tuple(sorted(values.items())))
    if key not in variants:
        declaration = library.layout().pcell_declaration(name)
        params = {p.name: p.default for p in declaration.get_parameters()}
        params.update(values)
        variants[key] = layout.add_pcell_variant(library, declaration.id(), params)
    return variants[key]


def shapes(variant, layer, x=0.0, y=0.0, orientation=db.DTrans.R0):
    placement = db.DTrans(orientation, x, y)
    found = [placement * shape.dbbox()
             for shape in layout.cell(variant).shapes(layout.layer(*LAYERS[layer])).each()
             if not shape.is_text()]
    return sorted(found, key=lambda b: (b.left, b.bottom))


def place(cell, variant, x, y, orientation=db.DTrans.R0):
    cell.insert(db.DCellInstArray(variant, db.DTrans(orientation, x, y)))


def cuts(cell, cut, area, space=None, along=None):
    """Fill area with cuts, the enclosures already taken off by the caller."""
    side, pitch_space, *_ = CUTS[cut]
    space = pitch_space if space is None else space
    count = []
    for length in (area.width(), area.height()):
        n = int(math.floor((length + space) / (side + space) + 1e-6))
        count.append(n)
    if min(count) < 1:
        raise ValueError(f"no room for {cut} in {area}")
    pitch = snap(side + space + GRID / 2)
    x0 = snap(area.center().x - (count[0] * pitch - space) / 2)
    y0 = snap(area.center().y - (count[1] * pitch - space) / 2)
    for i in range(count[0]):
        for j in range(count[1]):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(cell, cut, x, y, x + side, y + side)
    return count[0] * count[1]


def field(cell, cut, area):
    """Cuts between two metals that both cover area."""
    margin = max(CUTS[cut][2], CUTS[cut][3])
    return cuts(cell, cut, area.enlarged(-margin, -margin))


def stack(cell, area, lower, upper, layers=None):
    """Metal on every layer from lower to upper over area, joined by full via fields."""
    span = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in span:
        if layers is None or metal in layers:
            draw(cell, metal, area)
    for metal in span[:-1]:
        field(cell, CUT_BETWEEN[metal], area)


def column(cell, cut, x, y1, y2):
    """One line of cuts centred on x between y1 and y2, the ends' enclosure taken off."""
    side, _, lower, upper = CUTS[cut]
    margin = max(lower, upper)
    cuts(cell, cut, box(x - side / 2, y1 + margin, x + side / 2, y2 - margin),
         space=RULE["V1_b"] if cut == "Via1" else RULE["Vn_b"])


def row(cell, cut, y, x1, x2):
    """The bar holds the cuts with the end enclosure across it, so along it the plain one will do."""
    side = CUTS[cut][0]
    margin = RULE["V1_c"] if cut == "Via1" else RULE["Vn_c"]
    cuts(cell, cut, box(x1 + margin, y - side / 2, x2 - margin, y + side / 2),
         space=RULE["V1_b"] if cut == "Via1" else RULE["Vn_b"])


# matched transistor with a dummy finger at each end
# diffusion strips alternate source and drain from the left; each end strip takes its
# neighbour's net, and the dummy's gate is tied to it, so the dummy is shorted
# sources leave downwards on metal2, drains upwards on metal3
# every gate finger is contacted at both ends: the top bar strapped on metal2, the bottom
# bar on metal3, the two joined by metal3 risers at the ends

STRAP = RULE["Mn_a"]
STRIP = RULE["V1_a"] + 2 * RULE["V1_c"]
GATE_ROW = RULE["M1_b"] + 0.03, RULE["M1_b"] + 0.03 + 2 * RULE["Vn_c1"] + RULE["V1_a"]
RISER = 0.3
PAD = 0.24, RULE["Mn_d"] / 0.24 + GRID
RISER_GAP = 0.3


def gate_rows(active):
    low, high = GATE_ROW
    return {"top": (active.top + low, active.top + high),
            "bottom": (active.bottom - high, active.bottom - low)}


def transistor(cell, x, y, finger, fingers, length):
    count = fingers + 2
    variant = pcell("nmos", w=f"{finger * count:.6g}u", l=f"{length:.6g}u", ng=str(count))
    place(cell, variant, x, y)
    strips = shapes(variant, "Metal1", x, y)
    polys = shapes(variant, "GatPoly", x, y)
    active = max(shapes(variant, "Activ", x, y), key=lambda b: b.area())
    role = ["S" if i % 2 else "D" for i in range(count + 1)]
    role[0], role[-1] = role[1], role[-2]
    centres = [strip.center().x for strip in strips]
    rows = gate_rows(active)
    cont = RULE["Cnt_a"]
    head = cont + 2 * RULE["Cnt_d"]

    for i, xc in enumerate(centres):
        rect(cell, "Metal1", xc - STRIP / 2, active.bottom, xc + STRIP / 2, active.top)
        column(cell, "Via1", xc, active.bottom, active.top)
        rect(cell, "Metal2", xc - STRAP / 2, active.bottom, xc + STRAP / 2, active.top)
        if role[i] == "D":
            column(cell, "Via2", xc, active.bottom, active.top)
            rect(cell, "Metal3", xc - STRAP / 2, active.bottom, xc + STRAP / 2, active.top)

    # gate bars, contacts on every active finger
    active_polys = polys[1:-1]
    for side, (low, high) in rows.items():
        if side == "top":
            poly_low, poly_high = active.top + RULE["Gat_d"] + 0.05, high + 0.02
        else:
            poly_low, poly_high = low - 0.02, active.bottom - RULE["Gat_d"] - 0.05
        middle = (low + high) / 2
        rect(cell, "GatPoly", active_polys[0].center().x - head / 2, poly_low,
             active_polys[-1].center().x + head / 2, poly_high)
        for poly in active_polys:
            xc = poly.center().x
            rect(cell, "Cont", xc - cont / 2, middle - cont / 2, xc + cont / 2, middle + cont / 2)
        bar_left = active_polys[0].center().x - cont / 2 - RULE["M1_c1"]
        bar_right = active_polys[-1].center().x + cont / 2 + RULE["M1_c1"]
        if (bar_right - bar_left) * (high - low) < RULE["M1_d"]:
            grow = (RULE["M1_d"] / (high - low) - (bar_right - bar_left)) / 2 + GRID
            bar_left, bar_right = bar_left - grow, bar_right + grow
        rect(cell, "Metal1", bar_left, low, bar_right, high)

        # dummies: poly head, contact and metal1 tied to the end strip
        for poly, strip in ((polys[0], centres[0]), (polys[-1], centres[-1])):
            xc = poly.center().x
            rect(cell, "GatPoly", xc - head / 2, poly_low, xc + head / 2, poly_high)
            rect(cell, "Cont", xc - cont / 2, middle - cont / 2, xc + cont / 2, middle + cont / 2)
            pad = cont / 2 + RULE["M1_c1"]
            rect(cell, "Metal1", min(xc - pad, strip - STRIP / 2), low, max(xc + pad, strip + STRIP / 2), high)
            edge = active.top if side == "top" else active.bottom
            rect(cell, "Metal1", strip - STRIP / 2, edge, strip + STRIP / 2, high if side == "top" else low)

        if side == "top":
            row(cell, "Via1", middle, bar_left, bar_right)
        else:
            for i, xc in enumerate(centres):
                if role[i] == "D" and bar_left + 0.15 < xc < bar_right - 0.15:
                    rect(cell, "Metal2", xc - PAD[0] / 2, high - PAD[1], xc + PAD[0] / 2, high)
                    for cut in ("Via1", "Via2"):
                        side_cut = CUTS[cut][0]
                        rect(cell, cut, xc - side_cut / 2, middle - side_cut / 2,
                             xc + side_cut / 2, middle + side_cut / 2)

    # risers at both ends join the metal2 top strap and the metal3 bottom strap
    left = centres[0] - STRIP / 2 - RISER_GAP - RISER
    right = centres[-1] + STRIP / 2 + RISER_GAP + RISER
    top_row, bottom_row = rows["top"], rows["bottom"]
    rect(cell, "Metal2", left, top_row[0], right, top_row[1])
    rect(cell, "Metal3", left, bottom_row[0], right, bottom_row[1])
    for x_riser in (left, right - RISER):
        rect(cell, "Metal3", x_riser, bottom_row[0], x_riser + RISER, top_row[1])
        side_cut = CUTS["Via2"][0]
        xc = x_riser + RISER / 2
        middle = (top_row[0] + top_row[1]) / 2
        rect(cell, "Via2", xc - side_cut / 2, middle - side_cut / 2, xc + side_cut / 2, middle + side_cut / 2)

    sources = [xc for xc, r in zip(centres, role) if r == "S"]
    drains = [xc for xc, r in zip(centres, role) if r == "D"]
    return {"active": active, "rows": rows, "left": left, "right": right,
            "sources": sources, "drains": drains, "centres": centres,
            "source_reach": bottom_row[1] - PAD[1] - RULE["Mn_e"],
            "drain_reach": top_row[1] + RULE["Mn_e"]}


def source_straps(cell, device, to_y):
    for xc in device["sources"]:
        rect(cell, "Metal2", xc - STRAP / 2, to_y, xc + STRAP / 2, device["active"].top)


def drain_straps(cell, device, to_y):
    for xc in device["drains"]:
        rect(cell, "Metal3", xc - STRAP / 2, device["active"].bottom, xc + STRAP / 2, to_y)



def tap(cell, x1, y1, x2, y2):
    place(cell, pcell("ptap1", w=f"{x2 - x1:.6g}u", l=f"{y2 - y1:.6g}u"), x1, y1)
    return shapes(pcell("ptap1", w=f"{x2 - x1:.6g}u", l=f"{y2 - y1:.6g}u"), "Metal1", x1, y1)[0]


# mim capacitors: the top plate is topmetal1, the bottom plate metal5

def mim(cell, side, x, y):
    variant = pcell("cmim", w=f"{side:.6g}u", l=f"{side:.6g}u")
    origin = shapes(variant, "MIM")[0]
    x, y = x - origin.left, y - origin.bottom
    place(cell, variant, x, y)
    return {"mim": shapes(variant, "MIM", x, y)[0], "bottom": shapes(variant, "Metal5", x, y)[0],
            "top": shapes(variant, "TopMetal1", x, y)[0]}


def mim_at(cell, side, x, y, anchor):
    """Place so that the bottom plate's corner named by anchor sits at (x, y)."""
    variant = pcell("cmim", w=f"{side:.6g}u", l=f"{side:.6g}u")
    plate, origin = shapes(variant, "Metal5")[0], shapes(variant, "MIM")[0]
    dx = {"l": plate.left, "r": plate.right}[anchor[1]] - origin.left
    dy = {"b": plate.bottom, "t": plate.top}[anchor[0]] - origin.bottom
    return mim(cell, side, x - dx, y - dy)


def top_to_topmetal2(cell, cap, area=None):
    """Topvia2 over the top plate, under the topmetal2 that the caller draws."""
    plate = cap["top"] if area is None else cap["top"] & area
    return field(cell, "TopVia2", plate)


def edge(cap, side, depth, start=0.0, stop=None):
    """Band of metal5 joined to the bottom plate along one side, depth wide."""
    plate = cap["bottom"]
    stop = 1.0 if stop is None else stop
    if side in ("left", "right"):
        y1 = plate.bottom + start * plate.height()
        y2 = plate.bottom + stop * plate.height()
        x = plate.left if side == "left" else plate.right
        return box(x - depth if side == "left" else x, y1, x if side == "left" else x + depth, y2)
    x1 = plate.left + start * plate.width()
    x2 = plate.left + stop * plate.width()
    y = plate.bottom if side == "bottom" else plate.top
    return box(x1, y - depth if side == "bottom" else y, x2, y if side == "bottom" else y + depth)


def bottom_strap(cell, cap, side, rows, start=0.0, stop=None):
    """Bottom plate strapped along a whole edge up to topmetal2: metal5 band, topvia1 field,
    topmetal1 band kept clear of the top plate, topvia2 rows. Returns the topmetal2 band."""
    mim_box, top_plate = cap["mim"], cap["top"]
    overhang = {"left": mim_box.left - top_plate.left, "right": top_plate.right - mim_box.right,
                "bottom": mim_box.bottom - top_plate.bottom, "top": top_plate.top - mim_box.top}[side]
    gap = overhang + RULE["TM1_b"] - RULE["Mim_c"]
    tv2, tv2_space, _, tv2_enclosure = CUTS["TopVia2"]
    band = rows * tv2 + (rows - 1) * tv2_space + 2 * tv2_enclosure
    metal5 = edge(cap, side, gap + band + RULE["TV1_c"], start, stop)
    outer = edge(cap, side, gap + band, start, stop)
    inner = edge(cap, side, gap, start, stop)
    strap = {"left": box(outer.left, outer.bottom, inner.left, inner.top),
             "right": box(inner.right, inner.bottom, outer.right, outer.top),
             "bottom": box(outer.left, outer.bottom, inner.right, inner.bottom),
             "top": box(inner.left, inner.top, outer.right, outer.top)}[side]
    draw(cell, "Metal5", metal5)
    draw(cell, "TopMetal1", strap)
    draw(cell, "TopMetal2", strap)
    field(cell, "TopVia1", strap)
    field(cell, "TopVia2", strap)
    return strap


def top_tongue(cell, cap, side, width, reach):
    """Top plate carried past its bottom plate on topmetal1, down to a metal5 island of its own.
    Returns the island."""
    plate, bottom = cap["top"], cap["bottom"]
    gap = WIDE_SPACE
    if side in ("left", "right"):
        yc = plate.center().y
        x0 = bottom.right + gap if side == "right" else bottom.left - gap
        x1 = x0 + reach if side == "right" else x0 - reach
        island = box(x0, yc - width / 2, x1, yc + width / 2)
        tongue = box(plate.right if side == "right" else plate.left, yc - width / 2, x1, yc + width / 2)
    else:
        xc = plate.center().x
        y0 = bottom.top + gap if side == "top" else bottom.bottom - gap
        y1 = y0 + reach if side == "top" else y0 - reach
        island = box(xc - width / 2, y0, xc + width / 2, y1)
        tongue = box(xc - width / 2, plate.top if side == "top" else plate.bottom, xc + width / 2, y1)
    draw(cell, "TopMetal1", tongue)
    draw(cell, "Metal5", island)
    field(cell, "TopVia1", island)
    return island


SLOT_PITCH = 26.0
SLOT_END = 3.0


def plane(cell, layer, area, plates=(), cut=None, pitch=SLOT_PITCH):
    """A plane wider than the slit rule allows, drawn as stripes between closed slots; the cuts to the
    plates below keep to the stripes."""
    gap = SPACE.get(layer, RULE["Mn_b"])
    count = max(1, math.ceil((area.width() + gap) / (pitch + gap)))
    if area.width() <= 30.0 - GRID or area.height() <= 30.0 - GRID:
        count = 1
    stripe = (area.width() - (count - 1) * gap) / count
    region = db.Region(db.Box.from_dbox(area.to_itype(layout.dbu)) if False else area.to_itype(layout.dbu))
    stripes = []
    for k in range(count):
        x = area.left + k * (stripe + gap)
        stripes.append(box(x, area.bottom, x + stripe, area.top))
        if k:
            slot = box(x - gap, area.bottom + SLOT_END, x, area.top - SLOT_END)
            region -= db.Region(slot.to_itype(layout.dbu))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(region)
    for plate in plates:
        for part in stripes:
            common = plate & part
            if not common.empty() and min(common.width(), common.height()) > 2.0:
                field(cell, cut, common)
    return stripes


# trim unit: switch and hold-down resistor side by side, the mim above them
# the switch's gate is contacted at its top and climbs on metal3 at the unit's left edge to the
# metal4 bit lines that cross the row; its sources drop on metal1 into the row's tap strip

TAP = 0.8
BIT_PITCH = 0.8
BIT_WIDTH = 0.4


def build_unit():
    cell = layout.create_cell("lna_trim_unit")
    cap_side = size(UNIT, "xc", "w")
    switch_w, switch_ng = size(UNIT, "xs", "w"), int(UNIT["xs"][2]["ng"])
    res_w, res_l, res_b = size(UNIT, "xr", "w"), size(UNIT, "xr", "l"), UNIT["xr"][2].get("b", "0")

    switch = pcell("nmos", w=f"{switch_w:.6g}u", l=f"{size(UNIT, 'xs', 'l'):.6g}u", ng=str(switch_ng))
    resistor = pcell("rppd", w=f"{res_w:.6g}u", l=f"{res_l:.6g}u", b=res_b)
    res_pads = shapes(resistor, "Metal1")
    res_box = layout.cell(resistor).dbbox()
    rise = 1.0
    base = 1.2
    sx = rise
    place(cell, switch, sx, base)
    strips = shapes(switch, "Metal1", sx, base)
    polys = shapes(switch, "GatPoly", sx, base)
    active = max(shapes(switch, "Activ", sx, base), key=lambda b: b.area())
    rx = active.right + 0.6 - res_box.left
    ry = base - RULE["Mn_b"] - 0.1 - max(pad.top for pad in res_pads)
    place(cell, resistor, rx, ry)
    pads = sorted(shapes(resistor, "Metal1", rx, ry), key=lambda b: b.left)
    body = layout.cell(resistor).dbbox().moved(db.DVector(rx, ry))

    # sources into the tap strip below the unit, drain on metal2
    for i, strip in enumerate(strips):
        xc = strip.center().x
        if i % 2 == 0:
            rect(cell, "Metal1", xc - STRIP / 2, -TAP / 2, xc + STRIP / 2, active.bottom)
        else:
            rect(cell, "Metal1", xc - STRIP / 2, active.bottom, xc + STRIP / 2, active.top)
            column(cell, "Via1", xc, active.bottom, active.top)
            drain_x = xc
    node_pad, vss_pad = pads[0], pads[-1]
    rect(cell, "Metal1", vss_pad.left, -TAP / 2, vss_pad.right, vss_pad.top)
    jog = box(drain_x - STRAP / 2, node_pad.bottom, node_pad.right, node_pad.top)
    rect(cell, "Via1", node_pad.center().x - 0.095, node_pad.center().y - 0.095,
         node_pad.center().x + 0.095, node_pad.center().y + 0.095)
    draw(cell, "Metal2", jog.enlarged(0, 0.0))

    # gate at the top
    low, high = gate_rows(active)["top"]
    middle = (low + high) / 2
    cont = RULE["Cnt_a"]
    head = cont + 2 * RULE["Cnt_d"]
    rect(cell, "GatPoly", polys[0].center().x - head / 2, active.top + RULE["Gat_d"] + 0.05,
         polys[-1].center().x + head / 2, high + 0.02)
    for poly in polys:
        xc = poly.center().x
        rect(cell, "Cont", xc - cont / 2, middle - cont / 2, xc + cont / 2, middle + cont / 2)
    riser = box(0.2, base + 1.0, 0.2 + RISER, high)
    rect(cell, "Metal1", riser.left, low, polys[-1].center().x + cont / 2 + RULE["M1_c1"], high)
    rect(cell, "Metal2", riser.left, low, riser.right + 0.2, high)
    for cut in ("Via1", "Via2"):
        side_cut = CUTS[cut][0]
        xc = riser.center().x
        rect(cell, cut, xc - side_cut / 2, middle - side_cut / 2, xc + side_cut / 2, middle + side_cut / 2)
    draw(cell, "Metal3", riser)

    # drain strap up past the gate to a stack that lands on the bottom plate
    landing = box(drain_x - 0.5, high + RULE["Mn_e"], drain_x + 0.5, high + RULE["Mn_e"] + 1.0)
    rect(cell, "Metal2", drain_x - STRAP / 2, node_pad.bottom, drain_x + STRAP / 2, landing.top)
    stack(cell, landing, "Metal2", "Metal5")

    width = 2 * RULE["Mim_c"] + cap_side + RULE["Mn_e"] + 0.06
    cap = mim_at(cell, cap_side, (width - cap_side - 2 * RULE["Mim_c"]) / 2,
                 landing.top + WIDE_SPACE, "bl")
    rect(cell, "Metal5", landing.left, landing.bottom, landing.right, cap["bottom"].bottom)
    top_to_topmetal2(cell, cap)
    assert body.right < width and riser.left > 0
    bits = [riser.bottom + 0.6 + k * BIT_PITCH for k in range(3)]
    return {"cell": cell, "width": width, "height": cap["bottom"].top, "top": cap["top"],
            "riser": riser, "bits": bits, "tap": -TAP / 2}


UNIT_CELL = build_unit()



def resistor(cell, name, x, y, orientation=db.DTrans.R0):
    """rppd from the schematic; returns its two metal1 pads, first the one nearer the origin."""
    params = CORE[name][2]
    variant = pcell("rppd", w=f"{um(params['w']):.6g}u", l=f"{um(params['l']):.6g}u",
                    b=params.get("b", "0"))
    place(cell, variant, x, y, orientation)
    return shapes(variant, "Metal1", x, y, orientation), layout.cell(variant).dbbox().transformed(
        db.DTrans(orientation, x, y))


def via_spot(cell, cut, x, y):
    side = CUTS[cut][0]
    rect(cell, cut, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


# decoupling block: the four decoupling mims on one metal5 sheet (vss), their top plates under
# one topmetal2 plane (vdd)

DECAP = [name for name, (nodes, model, _) in CORE.items()
         if model == "cap_cmim" and set(nodes) == {"vdd", "vss"}]
decap_side = size(CORE, DECAP[0], "w")
MIM_GAP = 2.0
HALF = decap_side + RULE["Mim_c"] + MIM_GAP / 2
block = box(-HALF, -2 * HALF, HALF, 0)
decaps = []
for k, name in enumerate(sorted(DECAP)):
    column_x = -1 if k < 2 else 1
    row_y = k % 2
    x = -MIM_GAP / 2 - decap_side if column_x < 0 else MIM_GAP / 2
    y = -decap_side - RULE["Mim_c"] - (row_y * (decap_side + MIM_GAP))
    decaps.append(mim(top, decap_side, x, y))
draw(top, "Metal5", block)


# tank columns, the cs one to the right, the cg one mirrored to the left
# each holds its fixed cap at the tank pin with the bottom plate strapped into vdd on the side
# towards the block, then the trim rows, with the load resistor, the row taps' vss stacks and the
# bit buses in the lane between the rows and the block

TANKS = {"lna_outp": -1, "lna_outn": 1}
TRIM_ROWS = [[2, 1, 2, 0], [2, 1, 2, None]]
STRAP_ROWS = 2
BUS = 3 * BIT_PITCH
LANE = {"bus": WIDE_SPACE, "stack": WIDE_SPACE + BUS + WIDE_SPACE}
STACK_WIDTH = 1.5
RESISTOR_LANE = 5.0


def strap_depth(rows):
    tv2, tv2_space, _, enclosure = CUTS["TopVia2"]
    return (RULE["Mim_c"] + RULE["TM1_b"] + 0.1 + rows * tv2 + (rows - 1) * tv2_space
            + 2 * enclosure + RULE["TV1_c"])


lane_width = (LANE["stack"] + STACK_WIDTH + WIDE_SPACE + RESISTOR_LANE + 0.4)
inner = HALF + max(lane_width, WIDE_SPACE + strap_depth(STRAP_ROWS * RATIO))
columns = {}


def mirror(sign, x1, x2):
    return (x1, x2) if sign > 0 else (-x2, -x1)


def tank_column(tank, sign):
    fixed = next(name for name, (nodes, model, _) in CORE.items()
                 if model == "cap_cmim" and nodes == [tank, "vdd"])
    load = next(name for name, (nodes, model, _) in CORE.items()
                if model == "rppd" and set(nodes[:2]) == {tank, "vdd"})
    members = units(tank)
    copies = len(members) // 7
    rows = TRIM_ROWS * copies if sign > 0 else TRIM_ROWS
    assert sum(bit is not None for line in rows for bit in line) == len(members)
    straps = STRAP_ROWS * (RATIO if sign > 0 else 1)

    cap = mim_at(top, size(CORE, fixed, "w"), sign * (inner - RULE["Mim_c"]), 0,
                 "tl" if sign > 0 else "tr")
    strap = bottom_strap(top, cap, "left" if sign > 0 else "right", straps)

    # trim rows
    unit = UNIT_CELL
    pitch = unit["height"] + TAP + 0.3
    first = cap["bottom"].bottom - WIDE_SPACE - unit["height"]
    slots = max(len(line) for line in rows)
    outer = inner + slots * unit["width"]
    bus_x = [HALF + LANE["bus"] + (k + 0.5) * BIT_PITCH for k in range(3)]
    stack_x = HALF + LANE["stack"]
    lane_x = stack_x + STACK_WIDTH + WIDE_SPACE
    row_y = []
    for r, line in enumerate(rows):
        y = first - r * pitch
        row_y.append(y)
        for j, bit in enumerate(line):
            if bit is None:
                continue
            x = sign * (inner + j * unit["width"])
            place(top, unit["cell"].cell_index(), x, y, db.DTrans.R0 if sign > 0 else db.DTrans.M90)
            riser = x + sign * unit["riser"].center().x
            via_spot(top, "Via3", riser, y + unit["bits"][bit])
        x1, x2 = mirror(sign, stack_x, outer)
        tx1, tx2 = mirror(sign, inner - 0.3, outer)
        tap(top, tx1, y - TAP, tx2, y)
        rail = box(x1, y - TAP + 0.1, x2, y - 0.1)
        draw(top, "Metal2", rail)
        vx1, vx2 = mirror(sign, inner - 0.2, outer - 0.1)
        field(top, "Via1", box(vx1, y - TAP + 0.1, vx2, y - 0.1))
        sx1, sx2 = mirror(sign, stack_x, stack_x + STACK_WIDTH)
        stack(top, box(sx1, y - TAP - 0.35, sx2, y + 0.25), "Metal2", "Metal5")
        gx1, gx2 = mirror(sign, HALF - 1.0, stack_x + STACK_WIDTH)
        tongue = box(gx1, y - TAP - 0.35, gx2, y + 0.25)
        draw(top, "Metal5", tongue)
        for k, bit_y in enumerate(unit["bits"]):
            bx1, bx2 = mirror(sign, bus_x[k] - 0.2, outer)
            rect(top, "Metal4", bx1, y + bit_y - BIT_WIDTH / 2, bx2, y + bit_y + BIT_WIDTH / 2)
            via_spot(top, "Via3", sign * bus_x[k], y + bit_y)
    bottom = row_y[-1] - TAP
    sx1, sx2 = mirror(sign, stack_x, stack_x + STACK_WIDTH)
    draw(top, "Metal5", box(sx1, row_y[-1] - TAP - 0.35, sx2, row_y[0] + 0.25))
    for k in range(3):
        bx1, bx2 = mirror(sign, bus_x[k] - 0.2, bus_x[k] + 0.2)
        rect(top, "Metal3", bx1, row_y[-1] + unit["bits"][k] - 0.3, bx2, row_y[0] + unit["bits"][k] + 0.3)

    # tank sheet over the fixed cap and the rows
    tank_inner = (strap.right if sign > 0 else strap.left) + sign * RULE["TM2_b"]
    sheet = box(tank_inner, bottom, sign * max(outer, abs(cap["bottom"].right if sign > 0 else cap["bottom"].left)), 0)
    plane(top, "TopMetal2", sheet, [cap["top"]], "TopVia2")
    label(tank, "TopMetal2", sheet.center().x, -1.0)
    label("vdd", "TopMetal2", strap.center().x, -1.0)

    # load resistor in the lane: vdd end up into the strap's metal5, tank end down to the sheet
    params = CORE[load][2]
    body = layout.cell(pcell("rppd", w=f"{um(params['w']):.6g}u", l=f"{um(params['l']):.6g}u",
                             b=params.get("b", "0"))).dbbox()
    rx = sign * (lane_x + RESISTOR_LANE / 2) - body.center().x
    ry = cap["bottom"].bottom - WIDE_SPACE - body.top - 0.6
    pads, placed = resistor(top, load, rx, ry)
    high, low = max(pads, key=lambda b: b.top), min(pads, key=lambda b: b.top)
    draw(top, "Metal1", box(high.left, high.bottom, high.right, high.top + 0.6))
    spot = box(high.left, high.top + 0.1, high.right, high.top + 0.6)
    stack(top, spot, "Metal1", "Metal5")
    draw(top, "Metal5", box(min(spot.left, strap.left), spot.bottom, max(spot.right, strap.right), strap.bottom + 1.0))
    end = min(bottom - 2.5, low.bottom - 0.5)
    draw(top, "Metal1", box(low.left, end, low.right, low.top))
    landing = box(low.center().x - 1.0, end - 2.0, low.center().x + 1.0, end)
    stack(top, landing, "Metal1", "TopMetal2")
    rect(top, "TopMetal2", landing.left if sign > 0 else tank_inner, landing.bottom,
         tank_inner if sign > 0 else landing.right, landing.top)
    draw(top, "TopMetal2", box(sheet.left, landing.bottom, sheet.right, sheet.bottom + 0.1))
    # cascode gate filter beside it, its vdd end on the same metal5
    cascode = next(name for name, (nodes, model, _) in CORE.items() if model == "sg13_lv_nmos" and nodes[0] == tank)
    gate = CORE[cascode][0][1]
    filt = next(name for name, (nodes, model, _) in CORE.items() if model == "rppd" and set(nodes[:2]) == {"vdd", gate})
    fparams = CORE[filt][2]
    fbody = layout.cell(pcell("rppd", w=f"{um(fparams['w']):.6g}u", l=f"{um(fparams['l']):.6g}u",
                              b=fparams.get("b", "0"))).dbbox()
    keep = RULE["Sal_b"] + 0.1
    fx = (placed.left - keep - fbody.right) if sign > 0 else (placed.right + keep - fbody.left)
    fpads, fb = resistor(top, filt, fx, ry + body.top - fbody.top)
    fhigh, flow = max(fpads, key=lambda b: b.top), min(fpads, key=lambda b: b.top)
    fspot = box(fhigh.left, fhigh.top + 0.1, fhigh.right, fhigh.top + 0.6)
    draw(top, "Metal1", box(fhigh.left, fhigh.bottom, fhigh.right, fspot.top))
    stack(top, fspot, "Metal1", "Metal5")
    draw(top, "Metal5", box(min(fspot.left, strap.left), fspot.bottom, max(fspot.right, strap.right), strap.bottom + 1.0))
    gate_end = box(flow.left, flow.bottom - 0.6, flow.right, flow.bottom - 0.1)
    draw(top, "Metal1", box(flow.left, gate_end.bottom, flow.right, flow.top))
    stack(top, gate_end, "Metal1", "Metal3")
    gate_exit = gate_end.center().x
    columns[tank] = {"gate": gate, "gate_x": gate_exit, "gate_y": gate_end.top,
                     "cap": cap, "strap": strap, "sheet": sheet, "bottom": min(bottom, landing.bottom),
                     "bus_x": bus_x, "rows": row_y, "outer": outer, "landing": landing}


for tank, sign in TANKS.items():
    tank_column(tank, sign)
# vdd plane over the block, its edge stripes narrow enough to take the bridges to the straps
plane(top, "TopMetal2", block, [cap["top"] for cap in decaps], "TopVia2", pitch=16.0)
for tank, sign in TANKS.items():
    strap = columns[tank]["strap"]
    draw(top, "TopMetal2", box(sign * HALF, strap.bottom, strap.left if sign > 0 else strap.right, strap.top))



# device band under the block: the cascodes' drains rise into the tank spines, which reach the
# columns along a channel above the band, the cs spine RATIO times as wide as the cg one

def mos(name):
    nodes, model, params = CORE[name]
    ng = int(params.get("ng", "1"))
    return um(params["w"]) / ng, ng, um(params["l"])


SPINE = 3.0
GAP = 1.0
channel_top = min(min(col["bottom"] for col in columns.values()), block.bottom - GAP)
stack_top = channel_top - RATIO * SPINE - RULE["TM2_b"]
stack_height = 3.0

order = ["xm1", "xmb", "xm2"]
widths = {}
for name in order + ["xm3", "xm4"]:
    finger, ng, _ = mos(name)
    widths[name] = 0.3 + 0.51 * (ng + 2) + 2 * (STRIP / 2 + RISER_GAP + RISER) - 0.3
total = sum(widths[name] for name in order) + GAP * (len(order) - 1)
x = -total / 2
origin = {}
for name in order:
    origin[name] = x
    x += widths[name] + GAP
origin["xm3"] = origin["xm1"] + (widths["xm1"] - widths["xm3"]) / 2
origin["xm4"] = origin["xm2"] + (widths["xm2"] - widths["xm4"]) / 2
pad_x = STRIP / 2 + RISER_GAP + RISER - 0.15

casc_top = stack_top - stack_height - (GATE_ROW[1] + RULE["Mn_e"])
device = {}
for name in ("xm3", "xm4"):
    finger, ng, length = mos(name)
    device[name] = transistor(top, origin[name] + pad_x, casc_top - finger, finger, ng, length)
bar = 1.2
row_top = min(device[n]["active"].bottom for n in ("xm3", "xm4")) - (GATE_ROW[1] + PAD[1] - GATE_ROW[0] + RULE["Mn_e"]) - bar - (GATE_ROW[1] + RULE["Mn_e"])
tallest = max(mos(n)[0] for n in order)
row_bottom = row_top - tallest
for name in order:
    finger, ng, length = mos(name)
    device[name] = transistor(top, origin[name] + pad_x, row_bottom, finger, ng, length)

# tank stacks and spines
for name, tank in (("xm3", "lna_outp"), ("xm4", "lna_outn")):
    d = device[name]
    drain_box = box(d["left"], stack_top - stack_height, d["right"], stack_top)
    drain_straps(top, d, drain_box.bottom + 0.1)
    stack(top, drain_box, "Metal3", "TopMetal2")
    sign = TANKS[tank]
    width = SPINE * (RATIO if sign > 0 else 1)
    col = columns[tank]
    far = col["sheet"].right if sign > 0 else col["sheet"].left
    rect(top, "TopMetal2", drain_box.center().x - width / 2, drain_box.bottom, drain_box.center().x + width / 2, channel_top)
    rect(top, "TopMetal2", drain_box.center().x, channel_top - width, far, channel_top)
    rect(top, "TopMetal2", far - sign * width, channel_top - width, far, col["sheet"].bottom + 0.1)

# x1 and x2 bars: drains of the input row up on metal3, cascode sources down on metal2
for low, high in (("xm1", "xm3"), ("xm2", "xm4")):
    a, b = device[low], device[high]
    y1 = a["active"].top + GATE_ROW[1] + RULE["Mn_e"]
    y2 = b["source_reach"]
    x1 = min(a["drains"][0], b["sources"][0]) - STRAP / 2
    x2 = max(a["drains"][-1], b["sources"][-1]) + STRAP / 2
    area = box(x1, y1, x2, y2)
    drain_straps(top, a, y1 + 0.1)
    source_straps(top, b, y2 - 0.1)
    draw(top, "Metal2", area)
    draw(top, "Metal3", area)
    field(top, "Via2", area)
    device[low]["bar"] = area

# mirror diode: drain bar, gate tied to it by the right riser
mb = device["xmb"]
ib_bar = box(mb["drains"][0] - STRAP / 2, mb["active"].top + GATE_ROW[1] + RULE["Mn_e"],
             mb["right"], mb["active"].top + GATE_ROW[1] + RULE["Mn_e"] + bar)
drain_straps(top, mb, ib_bar.bottom + 0.1)
draw(top, "Metal3", ib_bar)
rect(top, "Metal3", mb["right"] - RISER, mb["rows"]["top"][0], mb["right"], ib_bar.top)

# source planes over the tap strip: rfin under m1, vss under mb and m2
reach = min(device[n]["source_reach"] for n in order)
plane_height = 3.0
tap_strip = box(device["xm1"]["left"], reach - plane_height, device["xm2"]["right"], reach - plane_height + TAP)
tap_metal = tap(top, tap_strip.left, tap_strip.bottom, tap_strip.right, tap_strip.top)
rfin_plane = box(device["xm1"]["left"], reach - plane_height, device["xm1"]["right"], reach)
vss_plane = box(device["xmb"]["left"], reach - plane_height, device["xm2"]["right"] + 4.0, reach)
for area in (rfin_plane, vss_plane):
    draw(top, "Metal2", area)
    draw(top, "Metal3", area)
    field(top, "Via2", area)
field(top, "Via1", box(vss_plane.left, tap_metal.bottom, tap_metal.right, tap_metal.top))
for name in order:
    source_straps(top, device[name], reach - 0.1)



# input cap under the band: bottom plate (rfin) up into m1's source plane and down to the rfin
# pin, top plate (g2) up to a metal4 sheet that feeds m2's bottom gate strap along its length
m1, m2, m3, m4 = device["xm1"], device["xm2"], device["xm3"], device["xm4"]
cin_name = next(name for name, (nodes, model, _) in CORE.items() if model == "cap_cmim" and "rfin" in nodes)
cin_side = size(CORE, cin_name, "w")
RESISTOR_ROW = 3.0
cin = mim_at(top, cin_side, (m1["left"] + m2["right"]) / 2 - (cin_side / 2 + RULE["Mim_c"]),
             tap_strip.bottom - 0.3 - RESISTOR_ROW, "tl")
rfin_join = box(rfin_plane.left, cin["bottom"].top - 0.5, rfin_plane.right, rfin_plane.top)
draw(top, "Metal5", rfin_join)
stack(top, rfin_plane, "Metal3", "Metal5")
rfin_strap = bottom_strap(top, cin, "bottom", STRAP_ROWS)
label("rfin", "TopMetal2", rfin_strap.center().x, rfin_strap.center().y)

g2_sheet = box(m2["left"], vss_plane.bottom - 0.6 - 4.0, m2["right"] - 0.3, m2["rows"]["bottom"][1])
draw(top, "Metal4", g2_sheet)
row(top, "Via3", sum(m2["rows"]["bottom"]) / 2, m2["left"] + 0.3, m2["right"] - 0.3)
island_box = box(g2_sheet.left + 1.0, cin["bottom"].top + WIDE_SPACE, g2_sheet.right - 1.0, g2_sheet.top - 1.5)
tongue = box(island_box.left, cin["top"].top - 1.0, island_box.right, island_box.top)
draw(top, "TopMetal1", tongue)
draw(top, "Metal5", island_box)
field(top, "TopVia1", island_box)
field(top, "Via4", island_box)

# vss: source plane's far end up to the block's metal5
vss_reach = box(vss_plane.right, vss_plane.bottom, cin["bottom"].right, vss_plane.top)
for metal in ("Metal2", "Metal3"):
    draw(top, metal, vss_reach)
vss_stack = box(vss_plane.right + 0.3, vss_plane.bottom, cin["bottom"].right, vss_plane.top)
stack(top, vss_stack, "Metal2", "Metal5")
stack(top, box(m2["right"] + WIDE_SPACE, vss_plane.bottom, vss_plane.right - 0.3, vss_plane.top), "Metal3", "Metal5")
vss_riser = box(m2["right"] + WIDE_SPACE, vss_stack.bottom, vss_stack.right, block.bottom + 1.0)
for metal in ("Metal4", "Metal5"):
    draw(top, metal, vss_riser)
field(top, "Via4", box(vss_riser.left, vss_stack.top + 0.3, vss_riser.right, vss_riser.top))
label("vss", "Metal5", 0, -0.5)

# cross-coupling cap left of the band: top plate (g1) into m1's gate straps, bottom plate (x2)
# across the band on metal4 and metal5 to the x2 bar
cc_name = next(name for name, (nodes, model, _) in CORE.items() if model == "cap_cmim" and "x2" in nodes)
cc_side = size(CORE, cc_name, "w")
g1_y = sum(m1["rows"]["bottom"]) / 2
cc_island = box(m1["left"] - 1.0 - 2.5, g1_y - 1.25, m1["left"] - 1.0, g1_y + 1.25)
cc = mim_at(top, cc_side, min(cc_island.left, cin["bottom"].left) - WIDE_SPACE, stack_top, "tr")
draw(top, "TopMetal1", box(cc["top"].right - 1.0, cc_island.bottom, cc_island.right, cc_island.top))
stack(top, cc_island, "Metal3", "Metal5")
field(top, "TopVia1", cc_island)
rect(top, "Metal3", cc_island.right - 0.5, m1["rows"]["bottom"][0], m1["left"] + RISER, m1["rows"]["bottom"][1])

# m1's gate straps under a metal4 sheet, fed from the island over its whole height
g1_sheet = box(m1["left"], m1["rows"]["bottom"][0], m1["right"], m1["rows"]["top"][1])
draw(top, "Metal4", g1_sheet)
draw(top, "Metal4", box(cc_island.right - 0.5, m1["rows"]["bottom"][0], g1_sheet.left + 0.5, cc_island.top))
row(top, "Via3", sum(m1["rows"]["bottom"]) / 2, m1["left"] + 0.3, m1["right"] - 0.3)
for x_riser in (m1["left"] + RISER / 2, m1["right"] - RISER / 2):
    column(top, "Via3", x_riser, m1["rows"]["bottom"][1], m1["rows"]["top"][0])
x2_bar = device["xm2"]["bar"]
strap_top = min(m4["rows"]["top"][1], cc["bottom"].top)
x2_over = box(x2_bar.left, x2_bar.bottom, x2_bar.right, strap_top)
x2_across = box(cc["bottom"].right - 0.5, ib_bar.top + WIDE_SPACE, x2_bar.left, strap_top)
for area in (x2_over, x2_across):
    for metal in ("Metal4", "Metal5"):
        draw(top, metal, area)
    field(top, "Via4", area)
field(top, "Via3", x2_bar)

# gate resistors of the input pair in a row under the tap strip, the mirror's drain between them
ib_x = mb["drains"][0]
rg1_name = next(n for n, (nodes, model, _) in CORE.items() if model == "rppd" and set(nodes[:2]) == {"ib_lna", "g1"})
rg2_name = next(n for n, (nodes, model, _) in CORE.items() if model == "rppd" and set(nodes[:2]) == {"ib_lna", "g2"})
res_y = tap_strip.bottom - RESISTOR_ROW / 2


def lying(name, right_end_x=None, left_end_x=None):
    params = CORE[name][2]
    variant = pcell("rppd", w=f"{um(params['w']):.6g}u", l=f"{um(params['l']):.6g}u", b=params.get("b", "0"))
    body = layout.cell(variant).dbbox().transformed(db.DTrans(db.DTrans.R90, 0, 0))
    pads = shapes(variant, "Metal1", 0, 0, db.DTrans.R90)
    if right_end_x is not None:
        dx = right_end_x - max(p.right for p in pads)
    else:
        dx = left_end_x - min(p.left for p in pads)
    dy = res_y - body.center().y
    place(top, variant, dx, dy, db.DTrans.R90)
    return sorted(shapes(variant, "Metal1", dx, dy, db.DTrans.R90), key=lambda b: b.left)


rg1_pads = lying(rg1_name, right_end_x=ib_x - 0.8)
rg2_pads = lying(rg2_name, left_end_x=ib_x + 0.8)
ib_spot = box(rg1_pads[1].left, res_y - 0.6, rg2_pads[0].right, res_y + 0.6)
for pad in (rg1_pads[1], rg2_pads[0]):
    draw(top, "Metal1", box(pad.left, ib_spot.bottom, pad.right, ib_spot.top))
draw(top, "Metal2", ib_spot)
for pad in (rg1_pads[1], rg2_pads[0]):
    via_spot(top, "Via1", pad.center().x, res_y)
ib_riser = box(ib_x - 0.6, res_y - 0.4, ib_x + 0.6, ib_bar.top)
stack(top, box(ib_x - 0.3, res_y - 0.4, ib_x + 0.3, res_y + 0.4), "Metal2", "Metal4")
draw(top, "Metal4", ib_riser)
via_spot(top, "Via3", ib_x, ib_bar.center().y)
label("ib_lna", "Metal4", ib_x, res_y + 1.0)
g2_end = rg2_pads[1]
stack(top, box(g2_end.left, res_y - 0.4, g2_end.right, res_y + 0.4), "Metal1", "Metal4")
draw(top, "Metal4", box(g2_end.left, res_y - 0.4, g2_sheet.left + 0.5, res_y + 0.4))
g1_end = rg1_pads[0]
g1_drop = box(cc_island.left, res_y - 0.4, cc_island.right, cc_island.bottom + 0.1)
draw(top, "Metal3", g1_drop)
draw(top, "Metal1", box(cc_island.left, res_y - 0.4, g1_end.right, res_y + 0.4))
stack(top, box(cc_island.left, res_y - 0.4, cc_island.left + 1.2, res_y + 0.4), "Metal1", "Metal3")

# cascode gate caps: cg3 left of cc, cg4 right of the band; the filter resistors' gate ends come
# down the lanes
cg = {}
for tank, sign in TANKS.items():
    col = columns[tank]
    gate = col["gate"]
    name = next(n for n, (nodes, model, _) in CORE.items() if model == "cap_cmim" and nodes[0] == gate)
    side = size(CORE, name, "w")
    dev = m3 if sign < 0 else m4
    if sign < 0:
        cap = mim_at(top, side, cc["bottom"].left - WIDE_SPACE, cc["bottom"].top, "tr")
    else:
        cap = mim_at(top, side, max(vss_riser.right, cin["bottom"].right + WIDE_SPACE), m2["active"].top, "tl")
    island = top_tongue(top, cap, "top", 2.5, 2.5)
    stack(top, island, "Metal3", "Metal5")
    gate_y = sum(dev["rows"]["bottom"]) / 2
    riser_x = dev["left"] + RISER / 2 if sign < 0 else dev["right"] - RISER / 2
    rect(top, "Metal3", island.center().x - sign * 0.3, gate_y - 0.15, riser_x, gate_y + 0.15)
    if island.bottom > gate_y:
        rect(top, "Metal3", island.center().x - 0.3, gate_y - 0.15, island.center().x + 0.3, island.bottom + 0.1)
    else:
        rect(top, "Metal3", island.center().x - 0.3, island.top - 0.1, island.center().x + 0.3, gate_y + 0.15)
    # filter resistor's gate end down the lane
    lane = box(col["gate_x"] - 0.3, island.center().y - 0.3, col["gate_x"] + 0.3, col["gate_y"])
    draw(top, "Metal3", lane)
    draw(top, "Metal3", box(min(lane.left, island.center().x), island.center().y - 0.3,
                             max(lane.right, island.center().x), island.center().y + 0.3))
    cg[tank] = cap

# bottom plates of the cascode gate caps on vss
cap = cg["lna_outn"]
draw(top, "Metal5", box(vss_riser.left, max(cap["bottom"].bottom, cin["bottom"].top + WIDE_SPACE),
                        cap["bottom"].left + 0.5, vss_riser.top))
cap = cg["lna_outp"]
reach_up = box(cap["bottom"].left, cap["bottom"].top - 0.5, cap["bottom"].left + 6.0, block.bottom + 1.0)
draw(top, "Metal5", reach_up)
draw(top, "Metal5", box(reach_up.left, block.bottom - 5.0, block.left + 1.0, block.bottom + 1.0))

# trim bit buses joined under the block, pins at the cg rows' outer ends
cg_col, cs_col = columns["lna_outp"], columns["lna_outn"]
for k, bit_y in enumerate(UNIT_CELL["bits"]):
    y = cg_col["rows"][-1] + bit_y
    rect(top, "Metal4", -cg_col["bus_x"][k] - 0.2, y - BIT_WIDTH / 2, cs_col["bus_x"][k] + 0.2, y + BIT_WIDTH / 2)
    via_spot(top, "Via3", cs_col["bus_x"][k], y)
    label(f"trim{k}", "Metal4", -cg_col["outer"] + 0.3, y)
label("vss", "Metal1", -cg_col["outer"] + 0.3, cg_col["rows"][0] - TAP / 2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}")
