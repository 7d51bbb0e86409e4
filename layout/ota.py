# tahr-gain OTA layout
import pya

GRID = 0.005

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("ota")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "pSD": (14, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
layer = {name: ly.layer(*number) for name, number in LAYERS.items()}
label_layer = {"Metal1": ly.layer(8, 25), "Metal2": ly.layer(10, 25), "Metal3": ly.layer(30, 25)}


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer[name]).insert(box)


def label(name, text, x, y):
    top.shapes(label_layer[name]).insert(pya.DText(text, snap(x), snap(y)))


# vias between Metal n and n+1, pads 0.32 um square
def via(n, x, y, pad=0.32):
    rect("Via%d" % n, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal%d" % n, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    rect("Metal%d" % (n + 1), x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


# stacked pads of 0.4 um meet the minimum metal area
def stack(low, high, x, y):
    for n in range(low, high):
        via(n, x, y, 0.4)


# Metal5 to TopMetal1, two cuts
def topvia(x, y):
    for dx in (-0.45, 0.45):
        rect("TopVia1", x + dx - 0.21, y - 0.21, x + dx + 0.21, y + 0.21)
    rect("Metal5", x - 0.8, y - 0.36, x + 0.8, y + 0.36)
    rect("TopMetal1", x - 1.25, y - 0.82, x + 1.25, y + 0.82)


def pcell(name, params, x, y, mirror=False):
    cell = ly.create_cell(name, "SG13_dev", params)
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(snap(x), snap(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, name):
    boxes = {(b.left, b.bottom, b.right, b.top) for b in
             (s.dbbox().transformed(trans) for s in cell.shapes(layer[name]).each() if s.is_box())}
    return sorted(pya.DBox(*b) for b in boxes)


# one MOS unit: source/drain columns and gate stripes in absolute place
def mos(kind, w, l, ng, x, y, mirror=False):
    cell, trans = pcell(kind, {"w": w, "l": l, "ng": str(ng)}, x, y, mirror)
    active = max(shapes_of(cell, trans, "Activ"), key=lambda b: b.area())
    columns = sorted({snap(b.center().x) for b in shapes_of(cell, trans, "Metal1")})
    gates = sorted({(b.left, b.right) for b in shapes_of(cell, trans, "GatPoly")})
    return {"x0": active.left, "x1": active.right, "y0": active.bottom, "y1": active.top,
            "columns": columns, "gates": gates}


def width_of(kind, w, l, ng):
    cell = ly.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
    return max((s.dbbox() for s in cell.shapes(layer["Activ"]).each()), key=lambda b: b.area()).width()


# gate contacts below (side -1) or above (side +1) the active; returns the strip's centre y
def gate_bar(unit, side):
    edge = unit["y0"] if side < 0 else unit["y1"]
    inner, outer = edge + side * 0.18, edge + side * 0.56
    centre = edge + side * 0.37
    for left, right in unit["gates"]:
        rect("GatPoly", left, inner, right, outer)
        middle = (left + right) / 2
        rect("Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
        rect("Metal1", min(left, middle - 0.13), centre - 0.13, max(right, middle + 0.13), centre + 0.13)
    return centre


def gate_strip(x1, x2, centre):
    rect("Metal1", x1, centre - 0.13, x2, centre + 0.13)


def track(x1, x2, y, width=0.3):
    rect("Metal2", x1, y - width / 2, x2, y + width / 2)


def vias(xs, y):
    for x in xs:
        via(1, x, y)


# substrate or well ties: strips of ptap1 or ntap1, 1 um wide, joined on Metal1
def tie(kind, x1, y1, x2, y2):
    w, l = x2 - x1, y2 - y1
    pcell(kind, {"w": "%gu" % snap(w), "l": "%gu" % snap(l)}, x1, y1)


def tie_ring(kind, x1, y1, x2, y2, middles=()):
    tie(kind, x1, y1, x1 + 1, y2)
    tie(kind, x2 - 1, y1, x2, y2)
    for y in (y1,) + tuple(middles) + (y2 - 1,):
        tie(kind, x1 + 1.3, y, x2 - 1.3, y + 1)
        rect("Metal1", x1 + 0.5, y + 0.2, x1 + 1.6, y + 0.8)
        rect("Metal1", x2 - 1.6, y + 0.2, x2 - 0.5, y + 0.8)
        if kind == "ptap1":
            rect("pSD", x1 + 0.9, y - 0.03, x1 + 1.4, y + 1.03)
            rect("pSD", x2 - 1.4, y - 0.03, x2 - 0.9, y + 1.03)


# units left to right about x = centre, those right of it mirrored
def row(units, gap, y, centre=0.0):
    widths = [width_of(*u[:4]) for u in units]
    total = sum(widths) + gap * (len(units) - 1)
    x = centre - total / 2
    placed = []
    for unit, width in zip(units, widths):
        mirror = x + width / 2 > centre
        placed.append(mos(*unit[:4], x + width if mirror else x, y, mirror))
        x += width + gap
    return placed


RING = 28.7          # outer half-width of both tie rings
CH_X1, CH_OUT, CH_PB = 30.0, 31.0, 32.0   # channel verticals, left side negative

# ---------------------------------------------------------------- row A: sinks, tail, pb sink
YA = 0.0
NA = ("nmos", "12u", "4u", 2)            # XM7 / XM8 unit, half a device
row_a = row([NA, NA, NA, NA], 1.0, YA)
sink_a = [row_a[0], row_a[3]]            # XM7, outp
sink_b = [row_a[1], row_a[2]]            # XM8, outn
xm9 = mos("nmos", "2u", "2u", 1, row_a[0]["x0"] - 1.0 - width_of("nmos", "2u", "2u", 1), YA)
xm0 = mos("nmos", "8u", "2u", 2, row_a[3]["x1"] + 1.0, YA)

nb_y = min(gate_bar(u, -1) for u in row_a + [xm9, xm0])
gate_strip(xm9["x0"] - 0.2, xm0["x1"] + 0.2, nb_y)
label("Metal1", "nb", 0.0, nb_y)

VSS_A, PB_A, OUTP_A, OUTN_A = YA + 0.7, YA + 1.6, YA + 2.6, YA + 3.6
track(-RING + 0.5, RING - 0.5, VSS_A, 0.5)
for u in row_a + [xm0]:
    vias(u["columns"][0::2], VSS_A)
vias([xm9["columns"][0]], VSS_A)
for x in (-RING + 0.5, RING - 0.5):
    via(1, x, VSS_A)
track(-CH_PB, xm9["columns"][1], PB_A)
via(1, xm9["columns"][1], PB_A)
track(-CH_OUT, sink_a[1]["columns"][1], OUTP_A)
for u in sink_a:
    via(1, u["columns"][1], OUTP_A)
track(sink_b[0]["columns"][1], CH_OUT, OUTN_A)
for u in sink_b:
    via(1, u["columns"][1], OUTN_A)
TS_X = xm0["x0"] - 0.5
track(TS_X, xm0["columns"][1], OUTP_A)
via(1, xm0["columns"][1], OUTP_A)
via(2, TS_X, OUTP_A)

# ---------------------------------------------------------------- row B: input pair with dummies
YB = 9.2
PAIR = ("nmos", "6u", "1u", 2)           # XM1 / XM2 unit, half a device
DUMMY = ("nmos", "3u", "1u", 1)
row_b = row([DUMMY, PAIR, PAIR, PAIR, PAIR, DUMMY], 0.6, YB)
dummies = [row_b[0], row_b[5]]
pair_a = [row_b[1], row_b[4]]            # XM1: gp, x1
pair_b = [row_b[2], row_b[3]]            # XM2: gn, x2

gp_y = min(gate_bar(u, -1) for u in pair_a)
gate_strip(pair_a[0]["x0"] - 0.1, pair_a[1]["x1"] + 0.1, gp_y)
label("Metal1", "gp", 0.0, gp_y)
gn_y = max(gate_bar(u, +1) for u in pair_b)
gate_strip(pair_b[0]["x0"] - 0.1, pair_b[1]["x1"] + 0.1, gn_y)
label("Metal1", "gn", 0.0, gn_y)

VSS_B, TS_B, X1_B, X2_B = YB + 0.5, YB + 1.2, YB + 1.9, YB + 2.6
track(-RING + 0.5, RING - 0.5, VSS_B)
for x in (-RING + 0.5, RING - 0.5):
    via(1, x, VSS_B)
for u in dummies:
    y = gate_bar(u, -1)
    gate_strip(u["x0"], u["x1"], y)
    for x in u["columns"]:
        rect("Metal1", x - 0.08, y, x + 0.08, u["y0"] + 0.1)
        via(1, x, VSS_B)
track(pair_a[0]["columns"][0], TS_X, TS_B)
for u in pair_a + pair_b:
    vias(u["columns"][0::2], TS_B)
via(2, TS_X, TS_B)
rect("Metal3", TS_X - 0.2, OUTP_A, TS_X + 0.2, TS_B)
track(-CH_X1, pair_a[1]["columns"][1], X1_B)
for u in pair_a:
    via(1, u["columns"][1], X1_B)
track(pair_b[0]["columns"][1], CH_X1, X2_B)
for u in pair_b:
    via(1, u["columns"][1], X2_B)

tie_ring("ptap1", -RING, YA - 2.2, RING, YB + 5.2, middles=(YA + 7.0,))

# ---------------------------------------------------------------- row C: first-stage loads
YC = 18.2
LOAD = ("pmos", "4u", "2u", 1)           # one finger of XM3A, XM3B, XM4A, XM4B or XM10
order_c = ["10", "3A", "4A", "3B", "4B", "4B", "3B", "4A", "3A", "10"]
row_c = row([LOAD] * len(order_c), 0.8, YC)

PB_C, X1_C, X2_C, VDD_C = YC + 0.5, YC + 1.4, YC + 2.3, YC + 3.4
drains = {"10": PB_C, "3A": X1_C, "3B": X1_C, "4A": X2_C, "4B": X2_C}
pb_units = [u for u, name in zip(row_c, order_c) if name in ("10", "3A", "4A")]
cmc_units = [u for u, name in zip(row_c, order_c) if name in ("3B", "4B")]
pb_y = min(gate_bar(u, -1) for u in pb_units)
gate_strip(row_c[0]["x0"] - 0.1, row_c[-1]["x1"] + 0.1, pb_y)
cmc_y = max(gate_bar(u, +1) for u in cmc_units)
gate_strip(cmc_units[0]["x0"] - 0.1, cmc_units[-1]["x1"] + 0.1, cmc_y)
label("Metal1", "cmc", 0.0, cmc_y)

track(-CH_PB, row_c[-1]["x1"], PB_C)
track(-CH_X1, row_c[-2]["x1"], X1_C)
track(row_c[1]["x0"], CH_X1, X2_C)
track(-RING + 0.5, RING - 0.5, VDD_C, 0.4)
for x in (-RING + 0.5, RING - 0.5):
    via(1, x, VDD_C)
for u, name in zip(row_c, order_c):
    left = u["x0"] + u["x1"] < 0
    source, drain = (u["columns"][0], u["columns"][1]) if left else (u["columns"][1], u["columns"][0])
    via(1, source, VDD_C)
    via(1, drain, drains[name])
    if name == "10":
        middle = (u["columns"][0] + u["columns"][1]) / 2
        rect("Metal2", middle - 0.15, pb_y, middle + 0.15, PB_C)
        via(1, middle, pb_y)

# ---------------------------------------------------------------- row D: second stage
YD = 25.6
OUT = ("pmos", "40u", "1u", 4)           # a quarter of XM5 or XM6
order_d = "ABBAABBA"
row_d = row([OUT] * len(order_d), 0.8, YD)
out_a = [u for u, name in zip(row_d, order_d) if name == "A"]     # XM5: x1, outp
out_b = [u for u, name in zip(row_d, order_d) if name == "B"]     # XM6: x2, outn

x1_y = min(gate_bar(u, -1) for u in out_a)
gate_strip(row_d[0]["x0"] - 0.6, row_d[-1]["x1"] + 0.1, x1_y)
via(1, row_d[0]["x0"] - 0.45, x1_y)
track(-CH_X1, row_d[0]["x0"] - 0.45, x1_y)
x2_y = max(gate_bar(u, +1) for u in out_b)
gate_strip(row_d[0]["x0"] - 0.1, row_d[-1]["x1"] + 0.6, x2_y)
via(1, row_d[-1]["x1"] + 0.45, x2_y)
track(row_d[-1]["x1"] + 0.45, CH_X1, x2_y)

VDD_D, OUTP_D, OUTN_D = YD + 1.0, YD + 4.0, YD + 7.0
track(-RING + 0.5, RING - 0.5, VDD_D, 0.8)
for x in (-RING + 0.5, RING - 0.5):
    via(1, x, VDD_D)
track(-CH_OUT, out_a[-1]["columns"][3], OUTP_D, 0.5)
track(out_b[0]["columns"][1], CH_OUT, OUTN_D, 0.5)
for u in row_d:
    vias(u["columns"][0::2], VDD_D)
for u in out_a:
    vias(u["columns"][1::2], OUTP_D)
for u in out_b:
    vias(u["columns"][1::2], OUTN_D)

rect("NWell", -RING - 0.3, YC - 2.8, RING + 0.3, YD + 13.3)
tie_ring("ntap1", -RING, YC - 2.2, RING, YD + 12.6, middles=(YD - 2.2,))
label("Metal1", "vdd", -RING + 0.5, YD + 12.1)
label("Metal1", "vss", -RING + 0.5, YA - 1.7)

# ---------------------------------------------------------------- channel verticals
for side in (-1, 1):
    x1_x, out_x = side * CH_X1, side * CH_OUT
    ys_x1 = [X1_B if side < 0 else X2_B, X1_C if side < 0 else X2_C, x1_y if side < 0 else x2_y]
    for y in ys_x1:
        via(2, x1_x, y)
    rect("Metal3", x1_x - 0.2, min(ys_x1), x1_x + 0.2, max(ys_x1))
    ys_out = [OUTP_A if side < 0 else OUTN_A, OUTP_D if side < 0 else OUTN_D]
    for y in ys_out:
        via(2, out_x, y)
    rect("Metal3", out_x - 0.2, min(ys_out), out_x + 0.2, max(ys_out) + 1.0)
    label("Metal3", "outp" if side < 0 else "outn", out_x, max(ys_out))
for y in (PB_A, PB_C):
    via(2, -CH_PB, y)
rect("Metal3", -CH_PB - 0.2, PB_A, -CH_PB + 0.2, PB_C)

# ---------------------------------------------------------------- Miller compensation, mirrored about x = 0
RZ_X = 35.5            # resistor centre
CC_X = 39.0            # capacitor's inner MIM edge
CC_Y = YA + 3.0
for side in (-1, 1):
    # the rppd body lies on x = 0 to 1 um of its cell
    rz_cell, rz_trans = pcell("rppd", {"w": "1u", "l": "15u"}, side * (RZ_X + 0.5), X1_C - 15.28, mirror=side > 0)
    pads = shapes_of(rz_cell, rz_trans, "Metal1")
    bottom, upper = pads[0], pads[-1]
    x = bottom.center().x

    # x1 or x2 end to its channel vertical
    via(1, x, upper.center().y)
    track(x, side * CH_X1, upper.center().y)
    via(2, side * CH_X1, upper.center().y)

    # z end up to the capacitor's top plate
    z_y = bottom.center().y
    stack(1, 5, x, z_y)
    topvia(x, z_y)
    pcell("cmim", {"w": "30u", "l": "30u"}, side * (CC_X + 30.0), CC_Y, mirror=side > 0)
    rect("TopMetal1", x, z_y - 0.82, side * (CC_X + 1.5), z_y + 0.82)

    # bottom plate to the output vertical
    out_y = OUTP_D
    rect("Metal5", side * (CC_X - 0.3), out_y - 0.5, side * (CC_X - 1.7), out_y + 0.5)
    via(4, side * (CC_X - 1.4), out_y)
    rect("Metal4", side * (CC_X - 1.4), out_y - 0.25, side * CH_OUT, out_y + 0.25)
    via(3, side * CH_OUT, out_y)

ly.write(out)
print("layout: wrote %s" % out)
