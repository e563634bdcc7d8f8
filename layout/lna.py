import json
import math
import os
import re

import klayout.db as db

SCHEMATIC = "spice/lna.spice"
OUT = "build/gds/lna.gds"
RATIO = 2

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "TopMetal2": (134, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "TopVia2": (133, 0), "MIM": (36, 0),
}
LABEL_PURPOSE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
GRID = 0.005

TECH = os.path.join(os.environ["PDK_ROOT"],
                    "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
RULE = {key: float(value) for key, value in json.load(open(TECH))["techParams"].items()
        if isinstance(value, (int, float))}
# the recommended rules are only in the drc deck's table
DECK_RULES = json.load(open(os.path.join(os.environ["PDK_ROOT"],
                                         "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")))
RULE.update({key: float(DECK_RULES["drc_rules"][key]) for key in ("TM2_bR", "TM2_bR_w", "TM2_bR_cr")})

# cut side, space in an array and in a line, enclosure below and above
CUTS = {
    "Cont": (RULE["Cnt_a"], RULE["Cnt_b"], RULE["Cnt_b"], RULE["Cnt_d"], RULE["M1_c1"]),
    "Via1": (RULE["V1_a"], RULE["V1_b1"], RULE["V1_b"], RULE["V1_c1"], RULE["Vn_c1"]),
    "Via2": (RULE["Vn_a"], RULE["Vn_b1"], RULE["Vn_b"], RULE["Vn_c1"], RULE["Vn_c1"]),
    "Via3": (RULE["Vn_a"], RULE["Vn_b1"], RULE["Vn_b"], RULE["Vn_c1"], RULE["Vn_c1"]),
    "Via4": (RULE["Vn_a"], RULE["Vn_b1"], RULE["Vn_b"], RULE["Vn_c1"], RULE["Vn_c1"]),
    "TopVia1": (RULE["TV1_a"], RULE["TV1_b"], RULE["TV1_b"], RULE["TV1_c"], RULE["TV1_d"]),
    "TopVia2": (RULE["TV2_a"], RULE["TV2_b"], RULE["TV2_b"], RULE["TV2_c"], RULE["TV2_d"]),
}
CUT_ABOVE = dict(zip(METALS[:-1], ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]))
WIDE_SPACE = RULE["Mn_f"]
LINE_SPACE = RULE["Mn_e"]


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


def every(model, *nets, circuit=CORE):
    return sorted(name for name, (nodes, kind, _) in circuit.items()
                  if kind == model and set(nets) <= set(nodes))


def one(model, *nets, circuit=CORE):
    found = every(model, *nets, circuit=circuit)
    if len(found) != 1:
        raise ValueError(f"{len(found)} {model} on {nets} in the schematic")
    return found[0]


def size(name, key="w", circuit=CORE):
    return um(circuit[name][2][key])


def mos(name):
    params = CORE[name][2]
    fingers = int(params.get("ng", "1"))
    return um(params["w"]) / fingers, fingers, um(params["l"])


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


def draw(cell, layer, area):
    area = box(area.left, area.bottom, area.right, area.top)
    cell.shapes(layout.layer(*LAYERS[layer])).insert(area)
    return area


def label(text, layer, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], LABEL_PURPOSE)).insert(db.DText(text, x, y))


def pcell(name, **values):
    values = {key: f"{value:.6g}u" if isinstance(value, float) else value for key, value in values.items()}
    key = (name, tuple(sorted(values.items())))
    if key not in variants:
        declaration = library.layout().pcell_declaration(name)
        params = {p.name: p.default for p in declaration.get_parameters()}
        params.update(values)
        variants[key] = layout.add_pcell_variant(library, declaration.id(), params)
    return variants[key]


def shapes(variant, layer, where=db.DTrans()):
    found = [where * shape.dbbox()
             for shape in layout.cell(variant).shapes(layout.layer(*LAYERS[layer])).each()
             if not shape.is_text()]
    return sorted(found, key=lambda b: (b.left, b.bottom))


def outline(variant, where=db.DTrans()):
    return layout.cell(variant).dbbox().transformed(where)


def place(cell, variant, where):
    cell.insert(db.DCellInstArray(variant, where))


# cuts

def cuts(cell, cut, area, space):
    side = CUTS[cut][0]
    count = [int(math.floor((length + space) / (side + space) + 1e-6)) for length in (area.width(), area.height())]
    if min(count) < 1:
        raise ValueError(f"no room for {cut} in {area}")
    pitch = snap(side + space + GRID / 2)
    x0 = snap(area.center().x - (count[0] * pitch - space) / 2)
    y0 = snap(area.center().y - (count[1] * pitch - space) / 2)
    for i in range(count[0]):
        for j in range(count[1]):
            draw(cell, cut, box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + side, y0 + j * pitch + side))


def field(cell, cut, area):
    side, space, line, below, above = CUTS[cut]
    margin = max(below, above)
    inner = area.enlarged(-margin, -margin)
    narrow = min(inner.width(), inner.height()) < 2 * side + space
    cuts(cell, cut, inner, line if narrow else space)


def column_cuts(cell, cut, x, y1, y2):
    side = CUTS[cut][0]
    cuts(cell, cut, box(x - side / 2, y1 + 0.05, x + side / 2, y2 - 0.05), CUTS[cut][2])


def spot(cell, cut, x, y):
    side = CUTS[cut][0]
    draw(cell, cut, box(x - side / 2, y - side / 2, x + side / 2, y + side / 2))


def stack(cell, area, lower, upper):
    span = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in span:
        draw(cell, metal, area)
    for metal in span[:-1]:
        field(cell, CUT_ABOVE[metal], area)
    return area


# taps and resistors

TAP = 0.8


def tap(cell, x1, y1, x2, y2):
    variant = pcell("ptap1", w=x2 - x1, l=y2 - y1)
    place(cell, variant, db.DTrans(x1, y1))
    return shapes(variant, "Metal1", db.DTrans(x1, y1))[0]


def rppd(name, circuit=CORE, turn=db.DTrans.R0):
    params = circuit[name][2]
    variant = pcell("rppd", w=um(params["w"]), l=um(params["l"]), b=params.get("b", "0"))
    return variant, outline(variant, db.DTrans(turn, 0, 0))


# placed by its outline's corner
def resistor(cell, name, x, y, turn=db.DTrans.R0, circuit=CORE):
    variant, body = rppd(name, circuit, turn)
    where = db.DTrans(turn, x - body.left, y - body.bottom)
    place(cell, variant, where)
    pads = shapes(variant, "Metal1", where)
    apart = pads[-1].center() - pads[0].center()
    along = (lambda b: b.left) if abs(apart.x) > abs(apart.y) else (lambda b: b.bottom)
    return sorted(pads, key=along), outline(variant, where)


# matched transistor, a dummy finger at each end
# the end strips take their neighbours' nets and the dummies' gates tie to them, so the dummies are
# shorted; drains leave upwards and sources downwards, no gate metal above metal2 crosses a drain,
# and the bars keep two microns from the gate rows, because that coupling costs noise figure

STRIP = RULE["V1_a"] + 2 * RULE["V1_c"]
STRAP = RULE["Mn_a"]
DRAIN = 0.3
FOOT = 1.0
ROW_GAP = LINE_SPACE
ROW = 3 * RULE["V1_a"] + 2 * RULE["V1_b1"] + 2 * RULE["V1_c1"]
BAR_GAP = 2.0
PLANE_GAP = 2.0
RISER = 2.0
SIDE = DRAIN / 2 + LINE_SPACE + 0.01 + RISER
HEAD = RULE["Cnt_a"] + 2 * RULE["Cnt_d"]
TAP_GAP = 0.9


def transistor(cell, name, x, y, plain_sources=False):
    finger, fingers, length = mos(name)
    count = fingers + 2
    variant = pcell("nmos", w=finger * count, l=length, ng=str(count))
    where = db.DTrans(x, y)
    place(cell, variant, where)
    centres = [strip.center().x for strip in shapes(variant, "Metal1", where)]
    polys = [poly.center().x for poly in shapes(variant, "GatPoly", where)]
    active = max(shapes(variant, "Activ", where), key=lambda b: b.area())
    role = ["S" if i % 2 else "D" for i in range(count + 1)]
    role[0], role[-1] = role[1], role[-2]
    rows = {"top": (active.top + ROW_GAP, active.top + ROW_GAP + ROW),
            "bottom": (active.bottom - ROW_GAP - ROW, active.bottom - ROW_GAP)}
    left, right = centres[0] - SIDE, centres[-1] + SIDE
    drain_reach = rows["top"][1] + BAR_GAP
    source_reach = rows["bottom"][0] - PLANE_GAP

    # strips
    for centre, net in zip(centres, role):
        draw(cell, "Metal1", box(centre - STRIP / 2, active.bottom, centre + STRIP / 2, active.top))
        column_cuts(cell, "Via1", centre, active.bottom, active.top)
        draw(cell, "Metal2", box(centre - STRAP / 2, active.bottom, centre + STRAP / 2, active.top))
        if net == "D":
            column_cuts(cell, "Via2", centre, active.bottom, active.top)
            draw(cell, "Metal3", box(centre - DRAIN / 2, active.bottom, centre + DRAIN / 2, active.top))
            draw(cell, "Metal3", box(centre - STRAP / 2, active.top, centre + STRAP / 2, drain_reach))
        elif plain_sources:
            draw(cell, "Metal2", box(centre - STRAP / 2, source_reach, centre + STRAP / 2, active.bottom))
        else:
            column_cuts(cell, "Via2", centre, active.bottom, active.bottom + FOOT)
            draw(cell, "Metal3", box(centre - STRAP / 2, source_reach, centre + STRAP / 2, active.bottom + FOOT))

    # gate rows
    frame = []
    bar = box(polys[1] - HEAD / 2, 0, polys[-2] + HEAD / 2, 1)
    for side, (low, high) in rows.items():
        edge = active.top if side == "top" else active.bottom
        outward = 1 if side == "top" else -1
        poly_edge = edge + outward * (RULE["Gat_d"] + 0.05)
        draw(cell, "GatPoly", box(bar.left, poly_edge, bar.right, high if side == "top" else low))
        contacts = box(bar.left, low, bar.right, high).enlarged(-RULE["Cnt_d"], -RULE["Cnt_d"])
        cuts(cell, "Cont", contacts, RULE["Cnt_b"])
        draw(cell, "Metal1", box(bar.left, low, bar.right, high))
        if side == "bottom" and plain_sources:
            # sources cross this row on metal2, so it rises through pads between them
            for centre, net in zip(centres, role):
                if net == "D" and bar.left + DRAIN / 2 <= centre <= bar.right - DRAIN / 2:
                    draw(cell, "Metal2", box(centre - DRAIN / 2, low, centre + DRAIN / 2, high))
                    for cut in ("Via1", "Via2"):
                        column_cuts(cell, cut, centre, low, high)
            draw(cell, "Metal3", box(left, low, right, high))
            strip = box(left + RISER, low, right - RISER, high)
            field(cell, "Via3", strip)
            frame.append(draw(cell, "Metal4", strip))
        else:
            field(cell, "Via1", box(bar.left, low, bar.right, high))
            draw(cell, "Metal2", box(left, low, right, high))

        # dummy heads tied to the end strips
        contact_low = low + RULE["M1_c1"] if side == "top" else high - RULE["M1_c1"] - RULE["Cnt_a"]
        tie_low, tie_high = contact_low - RULE["M1_c1"], contact_low + RULE["Cnt_a"] + RULE["M1_c1"]
        for poly, strip_x in ((polys[0], centres[0]), (polys[-1], centres[-1])):
            draw(cell, "GatPoly", box(poly - HEAD / 2, poly_edge, poly + HEAD / 2,
                                      tie_high + 0.02 if side == "top" else tie_low - 0.02))
            spot(cell, "Cont", poly, contact_low + RULE["Cnt_a"] / 2)
            pad = RULE["Cnt_a"] / 2 + RULE["M1_c1"]
            draw(cell, "Metal1", box(min(poly - pad, strip_x - STRIP / 2), tie_low,
                                     max(poly + pad, strip_x + STRIP / 2), tie_high))
            draw(cell, "Metal1", box(strip_x - STRIP / 2, edge, strip_x + STRIP / 2,
                                     tie_high if side == "top" else tie_low))

    # risers, and taps close enough to the active that their substrate regions merge, which is what
    # holds the body in the extraction
    low, high = rows["bottom"][0], rows["top"][1]
    risers = [stack(cell, box(x1, low, x1 + RISER, high), "Metal2", "Metal4") for x1 in (left, right - RISER)]
    taps = [tap(cell, x1, low + 0.15, x1 + TAP, high - 0.15)
            for x1 in (active.left - TAP_GAP - TAP, active.right + TAP_GAP)]

    return {"active": active, "rows": rows, "left": left, "right": right, "risers": risers, "taps": taps,
            "frame": risers + frame, "outline": box(left, low, right, high),
            "sources": [centre for centre, net in zip(centres, role) if net == "S"],
            "drains": [centre for centre, net in zip(centres, role) if net == "D"],
            "strips": box(centres[0] - DRAIN / 2, low, centres[-1] + DRAIN / 2, high),
            "source_reach": source_reach, "drain_reach": drain_reach}


# mim capacitors

def mim(cell, side, x, y, corner="bl"):
    variant = pcell("cmim", w=side, l=side)
    plate, origin = shapes(variant, "Metal5")[0], shapes(variant, "MIM")[0]
    dx = (plate.left if corner[1] == "l" else plate.right) - origin.left
    dy = (plate.bottom if corner[0] == "b" else plate.top) - origin.bottom
    where = db.DTrans(x - dx, y - dy)
    place(cell, variant, where)
    return {"bottom": shapes(variant, "Metal5", where)[0], "top": shapes(variant, "TopMetal1", where)[0]}


# strap clearance from the plate edge
def strap_clear():
    variant = pcell("cmim", w=10.0, l=10.0)
    inset = shapes(variant, "TopMetal1")[0].left - shapes(variant, "MIM")[0].left
    return max(RULE["Mim_c"], RULE["TM1_b"] - inset) - RULE["Mim_c"] + GRID


def strap_depth(rows, cut="TopVia1"):
    via, space, _, _, enclosure = CUTS[cut]
    return strap_clear() + rows * via + (rows - 1) * space + 2 * enclosure


# bottom plate strapped along one edge
def bottom_strap(cell, cap, side, rows, topmetal2=False):
    plate = cap["bottom"]
    clear, depth = strap_clear(), strap_depth(rows, "TopVia2" if topmetal2 else "TopVia1")
    outer = {"left": box(plate.left - depth, plate.bottom, plate.left, plate.top),
             "right": box(plate.right, plate.bottom, plate.right + depth, plate.top),
             "bottom": box(plate.left, plate.bottom - depth, plate.right, plate.bottom)}[side]
    strap = {"left": box(outer.left, outer.bottom, plate.left - clear, outer.top),
             "right": box(plate.right + clear, outer.bottom, outer.right, outer.top),
             "bottom": box(outer.left, outer.bottom, outer.right, plate.bottom - clear)}[side]
    draw(cell, "Metal5", outer)
    draw(cell, "TopMetal1", strap)
    field(cell, "TopVia1", strap)
    if topmetal2:
        draw(cell, "TopMetal2", strap)
        field(cell, "TopVia2", strap)
    return strap


# topmetal2 over 30 um wide needs slits, so it is drawn as stripes between closed slots
SLOT_PITCH = 26.0
SLOT_END = 3.0
# a 2 um slot beside stripes over 5 um wide may run 50 um at most (TM2.bR), so longer slots are cut by bridges
SLOT_RUN = RULE["TM2_bR_cr"] - 2.0
BRIDGE = 3.0


def plane(cell, area, plates):
    gap = RULE["TM2_b"]
    count = 1 if min(area.width(), area.height()) < 30.0 else math.ceil((area.width() + gap) / (SLOT_PITCH + gap))
    width = (area.width() - (count - 1) * gap) / count
    region = db.Region(area.to_itype(layout.dbu))
    stripes = []
    for k in range(count):
        x = area.left + k * (width + gap)
        stripes.append(box(x, area.bottom, x + width, area.top))
        if k:
            low, high = area.bottom + SLOT_END, area.top - SLOT_END
            pieces = math.ceil((high - low + BRIDGE) / (SLOT_RUN + BRIDGE))
            run = snap((high - low - (pieces - 1) * BRIDGE) / pieces)
            for piece in range(pieces):
                bottom = low + piece * (run + BRIDGE)
                top = high if piece == pieces - 1 else bottom + run
                region -= db.Region(box(x - gap, bottom, x, top).to_itype(layout.dbu))
    cell.shapes(layout.layer(*LAYERS["TopMetal2"])).insert(region)
    for plate in plates:
        for stripe in stripes:
            common = plate & stripe
            if not common.empty() and min(common.width(), common.height()) > 2.0:
                field(cell, "TopVia2", common)
    return stripes


# trim unit: switch and hold-down resistor under the mim

BIT_PITCH = 0.8
BIT_WIDTH = 0.4
UNIT_LANDING = 1.5


def build_unit():
    cell = layout.create_cell("lna_trim_unit")
    switch_name, resistor_name = one("sg13_lv_nmos", circuit=UNIT), one("rppd", circuit=UNIT)
    cap_side = size(one("cap_cmim", circuit=UNIT), circuit=UNIT)
    width = 2 * RULE["Mim_c"] + cap_side + LINE_SPACE + 0.06
    base = 1.2
    switch = pcell("nmos", w=size(switch_name, circuit=UNIT), l=size(switch_name, "l", circuit=UNIT),
                   ng=UNIT[switch_name][2]["ng"])
    where = db.DTrans(1.0, base)
    place(cell, switch, where)
    strips = shapes(switch, "Metal1", where)
    polys = shapes(switch, "GatPoly", where)
    active = max(shapes(switch, "Activ", where), key=lambda b: b.area())

    variant, body = rppd(resistor_name, UNIT)
    rise = max(pad.top for pad in shapes(variant, "Metal1")) - body.bottom
    pads, body = resistor(cell, resistor_name, active.right + 0.6, base - RULE["Mn_b"] - 0.1 - rise, circuit=UNIT)

    # sources into the tap strip, drain up on metal2
    drain_x = strips[1].center().x
    for i, strip in enumerate(strips):
        x = strip.center().x
        if i % 2 == 0:
            draw(cell, "Metal1", box(x - STRIP / 2, -TAP / 2, x + STRIP / 2, active.bottom))
        else:
            draw(cell, "Metal1", box(x - STRIP / 2, active.bottom, x + STRIP / 2, active.top))
            column_cuts(cell, "Via1", x, active.bottom, active.top)
    node_pad, vss_pad = pads[0], pads[-1]
    draw(cell, "Metal1", box(vss_pad.left, -TAP / 2, vss_pad.right, vss_pad.top))
    spot(cell, "Via1", node_pad.center().x, node_pad.center().y)
    draw(cell, "Metal2", box(drain_x - STRAP / 2, node_pad.bottom, node_pad.right, node_pad.top))

    # gate at the top, up to a riser at the left edge
    low, high = active.top + 0.21, active.top + 0.50
    middle = (low + high) / 2
    draw(cell, "GatPoly", box(polys[0].center().x - HEAD / 2, active.top + RULE["Gat_d"] + 0.05,
                              polys[-1].center().x + HEAD / 2, high + 0.02))
    for poly in polys:
        spot(cell, "Cont", poly.center().x, middle)
    riser = box(0.2, base + 1.0, 0.2 + 0.3, high)
    draw(cell, "Metal1", box(riser.left, low, polys[-1].center().x + RULE["Cnt_a"] / 2 + RULE["M1_c1"], high))
    draw(cell, "Metal2", box(riser.left, low, riser.right + 0.2, high))
    for cut in ("Via1", "Via2"):
        spot(cell, cut, riser.center().x, middle)
    draw(cell, "Metal3", riser)

    # drain strap and landing
    landing = box(riser.right + RULE["Mn_b"], high + LINE_SPACE, width - 0.35, high + LINE_SPACE + UNIT_LANDING)
    draw(cell, "Metal2", box(drain_x - STRAP / 2, node_pad.bottom, drain_x + STRAP / 2, landing.top))
    stack(cell, landing, "Metal2", "Metal5")
    cap = mim(cell, cap_side, (width - cap_side) / 2 - RULE["Mim_c"], landing.top + WIDE_SPACE)
    draw(cell, "Metal5", box(landing.left, landing.bottom, landing.right, cap["bottom"].bottom))
    assert body.right < width and riser.left > 0
    return {"cell": cell, "width": width, "height": cap["bottom"].top, "top": cap["top"],
            "riser": riser, "bits": [riser.bottom + 0.6 + k * BIT_PITCH for k in range(3)]}


UNIT_CELL = build_unit()


# decoupling block
# vdd joins the top plates on topmetal1, which leaves topmetal2 over the block to the tank spines

DECAPS = every("cap_cmim", "vdd", "vss")
decap_side = size(DECAPS[0])
MIM_GAP = 2.0
HALF = decap_side + RULE["Mim_c"] + MIM_GAP / 2
draw(top, "Metal5", box(-HALF, -2 * HALF, HALF, 0))
decaps = [mim(top, decap_side, -HALF if k < 2 else MIM_GAP / 2 - RULE["Mim_c"],
              -2 * HALF if k % 2 else -(decap_side + 2 * RULE["Mim_c"])) for k in range(len(DECAPS))]
plates = [cap["top"] for cap in decaps]
draw(top, "TopMetal1", box(-MIM_GAP, min(p.bottom for p in plates), MIM_GAP, max(p.top for p in plates)))
draw(top, "TopMetal1", box(min(p.left for p in plates), -HALF - MIM_GAP,
                           max(p.right for p in plates), -HALF + MIM_GAP))
block_bottom = -2 * HALF
lower_plate = plates[1]


# tank columns, the cg one mirrored to the left
# offsets run outward from the block's edge

TANKS = {"lna_outp": -1, "lna_outn": 1}
TRIM_ROWS = [[2, 1, 2, 0], [2, 1, 2, None]]
SLOTS = 4
STRAP_ROWS = 3
STACK = (WIDE_SPACE, WIDE_SPACE + 1.5)
BUSES = [STACK[1] + WIDE_SPACE + (k + 0.5) * BIT_PITCH for k in range(3)]
LOADS = {tank: one("rppd", tank, "vdd") for tank in TANKS}
LOAD = BUSES[-1] + BIT_WIDTH / 2 + WIDE_SPACE
UNITS = LOAD + max(rppd(name)[1].width() for name in LOADS.values()) + WIDE_SPACE + 0.3
FIXED_CAP = STACK[0] + strap_depth(STRAP_ROWS)
LOAD_LANDING = 2.4
columns = {}


def cap_stack(tank):
    names = every("cap_cmim", tank, "vss") + every("cap_cmim", tank, "vdd")
    return sum(size(name) + 2 * RULE["Mim_c"] for name in names) + (len(names) - 1) * WIDE_SPACE


# both columns' trim rows on one grid, so that the bit lines joined under the block meet only their own bits
FIRST_ROW = -max(cap_stack(tank) for tank in TANKS) - WIDE_SPACE - UNIT_CELL["height"]


def tank_column(tank, sign):
    fixed = one("cap_cmim", tank, "vdd")
    members = every("lna_trim_unit", tank)
    rows = TRIM_ROWS * (len(members) // 7)
    assert sum(bit is not None for line in rows for bit in line) == len(members)

    def at(offset):
        return sign * (HALF + offset)

    # caps to vss first at the pin, their bottom plates joined on metal5 to the block's vss plate
    y = 0
    returns = []
    for name in every("cap_cmim", tank, "vss"):
        extra = mim(top, size(name), at(FIXED_CAP), y, "tl" if sign > 0 else "tr")
        draw(top, "Metal5", box(at(-1.0), extra["bottom"].bottom, at(FIXED_CAP), extra["bottom"].top))
        returns.append(extra)
        y = extra["bottom"].bottom - WIDE_SPACE

    # fixed cap, its vdd strap carried up to the top edge on topmetal1 for the pin
    cap = mim(top, size(fixed), at(FIXED_CAP), y, "tl" if sign > 0 else "tr")
    strap = bottom_strap(top, cap, "left" if sign > 0 else "right", STRAP_ROWS)
    decap = max(plates, key=lambda p: (sign * p.center().x, p.top))
    draw(top, "TopMetal1", box(strap.right if sign > 0 else strap.left, strap.bottom,
                               decap.right - 2.0 if sign > 0 else decap.left + 2.0, 0))

    # trim rows
    unit = UNIT_CELL
    pitch = unit["height"] + TAP + 0.3
    first = FIRST_ROW
    outer = UNITS + SLOTS * unit["width"]
    tops = [cap["top"]] + [extra["top"] for extra in returns]
    row_y = []
    for r, line in enumerate(rows):
        y = first - r * pitch
        row_y.append(y)
        for j, bit in enumerate(line):
            if bit is None:
                continue
            where = db.DTrans(db.DTrans.R0 if sign > 0 else db.DTrans.M90, at(UNITS + j * unit["width"]), y)
            place(top, unit["cell"].cell_index(), where)
            tops.append(where * unit["top"])
            spot(top, "Via3", (where * unit["riser"]).center().x, y + unit["bits"][bit])
        tap_left, tap_right = sorted((at(UNITS - 0.3), at(outer)))
        tap(top, tap_left, y - TAP, tap_right, y)
        draw(top, "Metal2", box(at(STACK[0]), y - TAP + 0.1, at(outer), y - 0.1))
        field(top, "Via1", box(at(UNITS - 0.2), y - TAP + 0.1, at(outer - 0.1), y - 0.1))
        stack(top, box(at(STACK[0]), y - TAP - 0.35, at(STACK[1]), y + 0.25), "Metal2", "Metal5")
        draw(top, "Metal5", box(at(-1.0), y - TAP - 0.35, at(STACK[1]), y + 0.25))
        for k, bit_y in enumerate(unit["bits"]):
            draw(top, "Metal4", box(at(BUSES[k] - 0.2), y + bit_y - BIT_WIDTH / 2,
                                    at(outer), y + bit_y + BIT_WIDTH / 2))
            spot(top, "Via3", at(BUSES[k]), y + bit_y)
    bottom = row_y[-1] - TAP
    draw(top, "Metal5", box(at(STACK[0]), bottom - 0.35, at(STACK[1]), row_y[0] + 0.25))
    for k in range(3):
        draw(top, "Metal3", box(at(BUSES[k] - 0.2), row_y[-1] + unit["bits"][k] - 0.3,
                                at(BUSES[k] + 0.2), row_y[0] + unit["bits"][k] + 0.3))

    # load resistor down the lane
    body = rppd(LOADS[tank])[1]
    x = at(LOAD) if sign > 0 else at(LOAD) - body.width()
    pads, body = resistor(top, LOADS[tank], x, cap["bottom"].bottom - 1.2 - body.height())
    vdd_pad, tank_pad = pads[-1], pads[0]
    stack(top, box(vdd_pad.left, vdd_pad.bottom, vdd_pad.right, cap["bottom"].bottom + 0.5), "Metal1", "Metal5")
    landing_top = tank_pad.bottom - 0.3
    for y in row_y:
        if landing_top > y - TAP - 0.35 - WIDE_SPACE and landing_top - LOAD_LANDING < y + 0.25 + WIDE_SPACE:
            landing_top = y - TAP - 0.35 - WIDE_SPACE
    landing = box(tank_pad.center().x - LOAD_LANDING / 2, landing_top - LOAD_LANDING,
                  tank_pad.center().x + LOAD_LANDING / 2, landing_top)
    draw(top, "Metal1", box(tank_pad.left, landing.top - 0.5, tank_pad.right, tank_pad.top))
    stack(top, landing, "Metal1", "TopMetal2")
    bottom = min(bottom, landing.bottom)

    # tank sheet
    width = max([outer] + [FIXED_CAP + plate["bottom"].width() for plate in [cap] + returns])
    sheet = box(at(FIXED_CAP), bottom, at(width), 0)
    columns[tank] = {"strap": strap, "sheet": sheet, "stripes": plane(top, sheet, tops), "rows": row_y,
                     "width": width, "units_outer": outer}


for tank, sign in TANKS.items():
    tank_column(tank, sign)


# bottom section

LOWER = ["xm1", "xmb", "xm2"]
UPPER = {"xm3": "xm1", "xm4": "xm2"}
BAR = 1.6
DEVICE_GAP = 1.0
PLANE = 3.0
VSS_COLUMN = 5.0
DROP = 0.6
SPINE = 2.4
SPINE_LANDING = 2.2
JUMP_LANDING = 3.0


def footprint(name):
    finger, fingers, length = mos(name)
    strips = shapes(pcell("nmos", w=finger * (fingers + 2), l=length, ng=str(fingers + 2)), "Metal1")
    return strips[0].center().x - SIDE, strips[-1].center().x + SIDE


def plate(name):
    return size(name) + 2 * RULE["Mim_c"]


# gate feed from topmetal1
def feed(device):
    area, margin = device["outline"], RULE["TV1_d"] + 0.08
    for part in device["frame"]:
        draw(top, "Metal5", part)
        field(top, "Via4", part)
        inner = part.enlarged(-RULE["TV1_c"], -RULE["TV1_c"])
        cuts(top, "TopVia1", box(inner.left, inner.bottom, inner.right, min(inner.top, area.top - margin)),
             RULE["TV1_b"])
    return draw(top, "TopMetal1", box(area.left - margin, area.bottom - margin, area.right + margin, area.top))


cc_name, cin_name = one("cap_cmim", "g1", "x2"), one("cap_cmim", "rfin")
g3, g4 = (CORE[upper][0][1] for upper in UPPER)
cg3_name, cg4_name = one("cap_cmim", g3), one("cap_cmim", g4)
x_left = -(HALF + columns["lna_outp"]["width"])
x_right = HALF + columns["lna_outn"]["width"]

origin = {}
x = x_left + max(plate(cc_name), plate(cg3_name)) + WIDE_SPACE
for name in LOWER:
    start, end = footprint(name)
    origin[name] = x - start
    x += end - start + DEVICE_GAP
column_left = x - DEVICE_GAP + 1.5
for upper, lower in UPPER.items():
    middle = origin[lower] + sum(footprint(lower)) / 2
    origin[upper] = middle - sum(footprint(upper)) / 2

# input cap, its strap sets the floor
cin = mim(top, size(cin_name), column_left + VSS_COLUMN + 2.0, block_bottom - WIDE_SPACE, "tl")
rfin_strap = bottom_strap(top, cin, "bottom", 2, topmetal2=True)
floor = rfin_strap.bottom

# device band over the cross-coupling cap
rise = max(mos(name)[0] for name in LOWER) + 2 * (ROW_GAP + ROW) + BAR_GAP + PLANE_GAP + BAR
route_top = floor + 0.3 + plate(cc_name)
y_low = route_top + PLANE_GAP + ROW + ROW_GAP - rise
band = {name: transistor(top, name, origin[name], y_low, plain_sources=name != "xm1") for name in LOWER}
band.update({name: transistor(top, name, origin[name], y_low + rise) for name in UPPER})
m1, mb, m2, m3, m4 = (band[name] for name in ("xm1", "xmb", "xm2", "xm3", "xm4"))

# x1 and x2 bars
bars = {}
for upper, lower in UPPER.items():
    xs = band[lower]["drains"] + band[upper]["sources"]
    bars[lower] = stack(top, box(min(xs) - DRAIN / 2, band[lower]["drain_reach"],
                                 max(xs) + DRAIN / 2, band[upper]["source_reach"]), "Metal2", "Metal3")

# mirror diode
ib_bar = stack(top, box(mb["drains"][0] - DRAIN / 2, mb["drain_reach"], mb["right"], mb["drain_reach"] + BAR),
               "Metal2", "Metal3")
draw(top, "Metal3", box(mb["right"] - RISER, mb["rows"]["top"][1] - 0.5, mb["right"], ib_bar.top))

# x2 to the cross-coupling cap
x2_bar = bars["xm2"]
route = draw(top, "Metal5", box(x_left + plate(cc_name) - 1.0, x2_bar.bottom, x2_bar.right, route_top))
draw(top, "Metal4", route & x2_bar)
field(top, "Via3", route & x2_bar)
field(top, "Via4", route & x2_bar)
cc = mim(top, size(cc_name), x_left, route_top, "tl")
cg3 = mim(top, size(cg3_name), x_left, route_top + WIDE_SPACE, "bl")

# gate feeds
# cg4's goes round the input cap on topmetal2, since crossing it would load the cs gate
for device, cap in ((m1, cc), (m2, cin)):
    area = feed(device)
    low, high = max(area.bottom, cap["top"].bottom + 0.5), min(area.top, cap["top"].top - 0.5)
    draw(top, "TopMetal1", box(cap["top"].center().x, low, area.center().x, high))

# m3's feed reaches cg3's plate only through a topmetal2 jump, which is etched last, so the cumulative antenna
# ratio up to topmetal1 counts the feed without the plate, which alone is 220 times m3's gate area against 200
# a kit dantenna would clear it too, but its model stalls ngspice's power-up transient at 85 C
area, cg3_plate = feed(m3), cg3["top"]
if area.left - cg3_plate.right < RULE["TM1_b"]:
    raise ValueError(f"m3's gate feed is {area.left - cg3_plate.right:.2f} um from cg3's plate on topmetal1")
low, high = max(area.bottom, cg3_plate.bottom + 0.5), min(area.top, cg3_plate.top - 0.5)
jump = draw(top, "TopMetal2", box(cg3_plate.right - JUMP_LANDING, low, area.left + JUMP_LANDING, high))
field(top, "TopVia2", jump & cg3_plate)
field(top, "TopVia2", jump & area)

# cg4 keeps the topmetal1 spacing from the block's vdd column, however narrow the cs column
cg4_right = max(x_right, HALF + WIDE_SPACE + RULE["TM1_b"] + plate(cg4_name))
cg4 = mim(top, size(cg4_name), cg4_right, columns["lna_outn"]["sheet"].bottom - WIDE_SPACE, "tr")
area = feed(m4)
patch = box(area.left + 2.0, area.bottom + RULE["TV2_c"], area.right, area.top - 0.3)
riser = box(area.right + 1.5, patch.bottom, area.right + 4.5, block_bottom + 4.0)
over_cg4 = box(HALF - 4.0, cg4["top"].top - 16.0, HALF + 10.0, cg4["top"].top - 6.0)
for part in (box(patch.left, patch.bottom, riser.right, patch.top), riser,
             box(riser.left, riser.top - 3.0, HALF - 1.0, riser.top),
             box(HALF - 4.0, over_cg4.top, HALF - 1.0, riser.top), over_cg4):
    draw(top, "TopMetal2", part)
field(top, "TopVia2", patch)
field(top, "TopVia2", over_cg4 & cg4["top"])

# tank landings and spines
landings = {}
for name, tank in (("xm3", "lna_outp"), ("xm4", "lna_outn")):
    device = band[name]
    bar = stack(top, box(device["drains"][0] - DRAIN / 2, device["drain_reach"], device["drains"][-1] + DRAIN / 2,
                         device["drain_reach"] + 3.0 + SPINE_LANDING), "Metal2", "Metal3")
    landings[tank] = stack(top, box(device["left"] + 0.5, bar.top - SPINE_LANDING, device["right"] - 0.5, bar.top),
                           "Metal3", "TopMetal2")
sheet, middle = columns["lna_outp"]["sheet"], landings["lna_outp"].center().x
draw(top, "TopMetal2", box(middle - SPINE / 2, landings["lna_outp"].bottom,
                           middle + SPINE / 2, sheet.bottom + 3.0))
draw(top, "TopMetal2", box(sheet.right - 3.0, sheet.bottom, middle + SPINE / 2, sheet.bottom + 3.0))
sheet, middle, width = columns["lna_outn"]["sheet"], landings["lna_outn"].center().x, SPINE * RATIO
turn = max(block_bottom + 24.0, sheet.bottom + width + 3.0)
draw(top, "TopMetal2", box(middle - width / 2, landings["lna_outn"].bottom, middle + width / 2, turn))
draw(top, "TopMetal2", box(middle - width / 2, turn - width, sheet.left + 1.0, turn))

# source planes and the vss column
reach = min(band[name]["source_reach"] for name in LOWER)
rfin_plane = stack(top, box(m1["strips"].left, reach - PLANE, m1["strips"].right, reach), "Metal2", "Metal5")
vss_plane = stack(top, box(mb["strips"].left, reach - PLANE, m2["strips"].right, reach), "Metal2", "Metal5")
column = stack(top, box(column_left, floor, column_left + VSS_COLUMN, block_bottom + 1.0), "Metal2", "Metal5")
upper_column = box(column.left, m2["outline"].top + RULE["TM1_b"] + 0.1, column.right,
                   lower_plate.bottom - RULE["TM1_b"] - 0.1)
draw(top, "TopMetal1", upper_column)
field(top, "TopVia1", upper_column)
for metal in ("Metal2", "Metal4", "Metal5"):
    draw(top, metal, box(vss_plane.right - 0.5, vss_plane.bottom, column.left + 0.5, vss_plane.top))

# tap ties and the cascode rail
metal = tap(top, mb["taps"][0].left - 0.23, reach - PLANE, m2["taps"][1].right + 0.23, reach - PLANE + TAP)
field(top, "Via1", box(vss_plane.left, metal.bottom, vss_plane.right, metal.top))
for name in ("xmb", "xm2"):
    for side_tap in band[name]["taps"]:
        draw(top, "Metal1", box(side_tap.left, metal.top - 0.1, side_tap.right, side_tap.bottom + 0.1))
rail_low = max(band[name]["rows"]["top"][1] for name in UPPER) + 0.25
rail = draw(top, "Metal1", box(m1["taps"][0].left, rail_low, column.left + 3.0, rail_low + 0.3))
for name in ("xm1", "xm3", "xm4"):
    for side_tap in band[name]["taps"]:
        draw(top, "Metal1", box(side_tap.left, side_tap.top - 0.2, side_tap.right, rail.top))
field(top, "Via1", box(column.left, rail.bottom, column.left + 3.0, rail.top))

# rfin to the input cap's strap
rfin_stack = stack(top, box(m1["strips"].left, floor, m1["strips"].left + 4.5, rfin_plane.bottom),
                   "Metal2", "TopMetal2")
draw(top, "TopMetal2", box(rfin_stack.left, floor, rfin_strap.left + 1.0, rfin_strap.top))

# gate bias resistors between taps
drops = {"g1": m1["risers"][1], "ib_lna": mb["risers"][0], "g2": m2["risers"][1]}
rg1_name, rg2_name = one("rppd", "ib_lna", "g1"), one("rppd", "ib_lna", "g2")
rg2_body = rppd(rg2_name, turn=db.DTrans.R90)[1]
rg1_pads, rg1_body = resistor(top, rg1_name, drops["g1"].center().x - 0.45, reach - PLANE - WIDE_SPACE - 1.0,
                              db.DTrans.R90)
rg2_pads, rg2_body = resistor(top, rg2_name, drops["g2"].center().x + 0.45 - rg2_body.width(),
                              rg1_body.bottom - 0.7 - TAP - rg2_body.height(), db.DTrans.R90)
ends = {"g1": rg1_pads[0], "g2": rg2_pads[-1], "ib_lna": rg2_pads[0]}
for net, riser in drops.items():
    x = riser.center().x
    draw(top, "Metal3", box(x - DROP / 2, ends[net].bottom, x + DROP / 2, riser.bottom + 0.5))
for net, pad in (("g1", rg1_pads[0]), ("g2", rg2_pads[-1]), ("ib_lna", rg1_pads[-1]), ("ib_lna", rg2_pads[0])):
    stack(top, pad, "Metal1", "Metal2")
    x = drops[net].center().x
    draw(top, "Metal2", box(min(pad.left, x - DROP / 2), pad.bottom, max(pad.right, x + DROP / 2), pad.top))
    stack(top, box(x - DROP / 2, pad.bottom, x + DROP / 2, pad.top), "Metal2", "Metal3")
ib_line = box(min(drops["ib_lna"].center().x, rg2_pads[0].left), rg2_pads[0].bottom,
              rg2_pads[0].right, rg2_pads[0].top)
for y in (rg1_body.bottom - 0.35 - TAP, rg2_body.bottom - 0.35 - TAP):
    metal = tap(top, rg1_body.left - 0.5, y, column.left + 3.0, y + TAP)
    field(top, "Via1", box(column.left, metal.bottom, metal.right, metal.top))

# cascode gate filters
for name, device in (("xm3", m3), ("xm4", m4)):
    filter_name = one("rppd", "vdd", CORE[name][0][1])
    pads, body = resistor(top, filter_name, max(device["right"] + 2.5, -HALF + 3.0),
                          landings["lna_outp"].top + 1.0)
    gate_pad, vdd_pad = pads[0], pads[-1]
    island = box(vdd_pad.center().x - 1.25, block_bottom - WIDE_SPACE - 2.6, vdd_pad.center().x + 1.25,
                 block_bottom - WIDE_SPACE)
    draw(top, "TopMetal1", box(island.left, island.bottom, island.right, lower_plate.bottom + 1.0))
    draw(top, "Metal5", island)
    field(top, "TopVia1", island)
    stack(top, box(vdd_pad.left, vdd_pad.bottom, vdd_pad.right, island.top), "Metal1", "Metal5")
    stack(top, box(gate_pad.left, gate_pad.bottom - 0.3, gate_pad.right, gate_pad.top), "Metal1", "Metal3")
    for x1 in (body.left - 0.35 - TAP, body.right + 0.35):
        metal = tap(top, x1, body.bottom, x1 + TAP, body.top)
        draw(top, "Metal1", box(metal.left, rail.bottom, metal.right, metal.top))
    draw(top, "Metal3", box(gate_pad.left, device["rows"]["top"][1] - 0.5, gate_pad.right, gate_pad.top))
    draw(top, "Metal3", box(device["right"] - RISER, device["rows"]["top"][1] - 0.5,
                            gate_pad.right, device["rows"]["top"][1]))

# cascode gate caps into the block
foot = box(cg3["bottom"].right - 4.0, cg3["bottom"].top - 1.0, cg3["bottom"].right, block_bottom + 8.0)
draw(top, "Metal5", foot)
draw(top, "Metal5", box(foot.left, foot.top - 4.0, -HALF + 1.0, foot.top))
draw(top, "Metal5", box(HALF - 1.0, min(cg4["bottom"].top - 1.0, block_bottom), HALF + STACK[1] + 4.0,
                        max(cg4["bottom"].top, block_bottom + 1.0)))

# trim bit buses joined under the block
cg_rows = columns["lna_outp"]["rows"]
for k, bit_y in enumerate(UNIT_CELL["bits"]):
    y = cg_rows[-1] + bit_y
    draw(top, "Metal4", box(-(HALF + BUSES[k] + 0.2), y - BIT_WIDTH / 2, HALF + BUSES[k] + 0.2, y + BIT_WIDTH / 2))
    spot(top, "Via3", HALF + BUSES[k], y)

# ports; the extraction takes a net's first label as its pin
label("vss", "Metal5", column.center().x, floor + 0.5)
label("vss", "Metal5", 0, -0.5)
label("rfin", "TopMetal2", rfin_strap.center().x, floor + 1.0)
for tank in ("lna_outn", "lna_outp"):
    label("vdd", "TopMetal1", columns[tank]["strap"].center().x, -1.0)
    label(tank, "TopMetal2", columns[tank]["stripes"][-1 if TANKS[tank] > 0 else 0].center().x, -1.0)
label("ib_lna", "Metal2", ib_line.center().x, ib_line.center().y)
for k, bit_y in enumerate(UNIT_CELL["bits"]):
    label(f"trim{k}", "Metal4", -(HALF + columns["lna_outp"]["units_outer"]) + 0.3, cg_rows[0] + bit_y)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}")
