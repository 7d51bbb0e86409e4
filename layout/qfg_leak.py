# tahr-gain QFG leak cell
import sys

import pya

# device sizes, um (w is the total width over all fingers)
GATE_PAIR = dict(w=0.15, l=20.0, ng=1)      # XL1, XL2
OUT_PAIR = dict(w=0.15, l=20.0, ng=1)       # XL3, XL4
SWITCH = dict(w=0.15, l=20.0, ng=1)         # XF1, XF2
DIODE = dict(w=2.4, l=2.0, ng=16)           # XD1
SINK = dict(w=4.0, l=2.0, ng=2)             # XS1
SINK_CELL = "nmosHV"                        # XS1: nmosHV for sg13_hv_nmos, nmos for sg13_lv_nmos

# take the output path from -rd out=...
out = globals().get("out", "build/gds/qfg_leak.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("qfg_leak")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
METAL1_PIN = layout.layer(8, 2)
METAL1_TEXT = layout.layer(8, 25)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
NWELL = layout.layer(31, 0)
THICKOX = layout.layer(44, 0)
PSD = layout.layer(14, 0)


def fail(text):
    print(f"qfg_leak: error: {text}", file=sys.stderr)
    sys.exit(1)


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))


class Device:
    """A placed PCell: its contact columns, gates and Activ, in the cell's um."""

    def __init__(self, cell, x, y):
        dbu = layout.dbu
        columns = {s.bbox().center().x for s in cell.shapes(CONT).each()}
        self.contacts = sorted(x + c * dbu for c in columns)
        boxes = {s.bbox() for s in cell.shapes(POLY).each()}
        self.gates = sorted((x + b.left * dbu, y + b.bottom * dbu, x + b.right * dbu, y + b.top * dbu) for b in boxes)
        active = cell.bbox_per_layer(ACTIV)
        self.left, self.right = x + active.left * dbu, x + active.right * dbu
        self.bottom, self.top = y + active.bottom * dbu, y + active.top * dbu
        implant = cell.bbox_per_layer(PSD)
        self.psd = (x + implant.left * dbu, y + implant.bottom * dbu, x + implant.right * dbu, y + implant.top * dbu)


def pcell(name, **params):
    params = {key: f"{value:g}u" if isinstance(value, float) else value for key, value in params.items()}
    return layout.create_cell(name, "SG13_dev", params)


def place(name, x, y, rotate=False, **params):
    cell = pcell(name, **params)
    turn = 1 if rotate else 0
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(turn, False, um(x), um(y))))
    print(f"qfg_leak: placed {name} {params} at ({x:g}, {y:g})")
    return Device(cell, x, y)


def strip(name, x1, x2, y):
    # lay a tap strip along x, 1 um high, from its lower left corner
    place(name, x2, y, rotate=True, w="1u", l=f"{x2 - x1:g}u")


def gate_tab(gate, up, x=None):
    # contact a gate poly beyond its end, by default at its centre
    x = (gate[0] + gate[2]) / 2 if x is None else x
    if up:
        edge = gate[3]
        rect(POLY, x - 0.18, edge - 0.01, x + 0.18, edge + 0.355)
        rect(CONT, x - 0.08, edge + 0.125, x + 0.08, edge + 0.285)
        rect(METAL1, x - 0.25, edge + 0.075, x + 0.25, edge + 0.335)
        return x, edge + 0.075, edge + 0.335
    edge = gate[1]
    rect(POLY, x - 0.18, edge - 0.205, x + 0.18, edge + 0.01)
    rect(CONT, x - 0.08, edge - 0.135, x + 0.08, edge + 0.025)
    rect(METAL1, x - 0.25, edge - 0.185, x + 0.25, edge + 0.075)
    return x, edge - 0.185, edge + 0.075


def clear_x(gate, tabs, spots):
    # a place on the gate for a tab whose poly keeps 0.18 um from the others
    centre = (gate[0] + gate[2]) / 2
    for x in [centre] + sorted(spots, key=lambda spot: abs(spot - centre)):
        if gate[0] + 0.25 <= x <= gate[2] - 0.25 and all(abs(x - tab) >= 0.54 for tab in tabs):
            return x
    fail("no room for an output-side gate tab between the diode's")


def widen(x, y):
    # bring a lone contact's Metal1 to the minimum area
    rect(METAL1, x - 0.2, y + 0.02, x + 0.2, y + 0.28)


def via1(x, y):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(name, x, y):
    rect(METAL1_PIN, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top.shapes(METAL1_TEXT).insert(pya.Text(name, pya.Trans(um(x), um(y))))


# place the gate-side pair in the vcm well: g, XL1, s1, XL2, s2
xl1 = place("pmos", 0, 0, **GATE_PAIR)
SHARED = xl1.contacts[-1] - xl1.contacts[0]   # pitch of two leak devices sharing one diffusion
xl2 = place("pmos", SHARED, 0, **GATE_PAIR)
ROW = xl2.right                               # right end of a leak pair's Activ
x1, tab_bottom, tab_top = gate_tab(xl1.gates[0], up=True)
x2, _, _ = gate_tab(xl2.gates[0], up=True)
rect(METAL1, x1 - 0.25, tab_bottom, x2 + 0.25, tab_top)
VBL_X, VBL_Y = (x1 + x2) / 2, (tab_bottom + tab_top) / 2
widen(xl2.contacts[0], 0)

# tie the gate-side well to vcm, clear of the g line at the row's left end
Y_VCM = -1.6
strip("ntap1", 0.6, ROW - 1.18, Y_VCM)
rect(NWELL, -0.31, Y_VCM - 0.24, ROW + 0.31, xl1.top + 0.31)

# place the output-side pair in the o well: o, XL4, s3, XL3, s2
Y_OUT = xl1.top + 2.7                         # wells 2.08 um apart
xl4 = place("pmos", 0, Y_OUT, **OUT_PAIR)
xl3 = place("pmos", xl4.contacts[-1] - xl4.contacts[0], Y_OUT, **OUT_PAIR)
widen(xl3.contacts[0], Y_OUT)

# tab the output-side gates up to the vbo bar, between the diode's gate tabs
diode = Device(pcell("pmos", **DIODE), 0, 0)
diode_tabs = [(gate[0] + gate[2]) / 2 for gate in diode.gates]
for gate in (xl4.gates[0], xl3.gates[0]):
    _, vbo_bottom, vbo_top = gate_tab(gate, up=True, x=clear_x(gate, diode_tabs, diode.contacts))

# place the bias diode XD1 in the o well, its gate tabs 0.17 um over the vbo bar
Y_DIODE = vbo_top + 0.355 - diode.gates[0][1]
xd1 = place("pmos", 0, Y_DIODE, **DIODE)

# merge the pSD of the output-side pair and the diode (pSD.b)
rect(PSD, xd1.psd[0], xl3.psd[3] - 0.01, min(xl3.psd[2], xd1.psd[2]), xd1.psd[1] + 0.01)

# join the diode: gates and drains down to the vbo bar, sources up to the o bar
for gate in xd1.gates:
    x, _, tab = gate_tab(gate, up=False)
    rect(METAL1, x - 0.25, vbo_top, x + 0.25, tab)
for index, x in enumerate(xd1.contacts):
    if index % 2:
        rect(METAL1, x - 0.08, vbo_bottom, x + 0.08, xd1.top - 0.02)
    else:
        rect(METAL1, x - 0.08, Y_DIODE + 0.02, x + 0.08, xd1.top + 0.68)

# join s2 between the pairs, jogging between the wells where the rows differ
x1, x2 = xl2.contacts[-1], xl3.contacts[-1]
Y_JOG = xl1.top + 1.17
rect(METAL1, x1 - 0.08, 0.02, x1 + 0.08, Y_JOG + 0.26)
rect(METAL1, min(x1, x2) - 0.08, Y_JOG, max(x1, x2) + 0.08, Y_JOG + 0.26)
rect(METAL1, x2 - 0.08, Y_JOG, x2 + 0.08, Y_OUT + 0.28)

# join g: gate-side pair end, reset switches
# The ntap1 PCell draws nBuLay, which keeps 1 um from N+ Activ of other nets (NBL.e).
Y_RSF = Y_VCM - 0.24 - 1.0 - 0.3
Y_TIE = Y_RSF - 1.4
Y_RSFB = Y_RSF - 2.4
rect(METAL1, 0.07, Y_RSFB + 0.02, 0.23, 0.28)

# place the reset switch NMOS, gate rsf
xf1 = place("nmos", 0, Y_RSF, **SWITCH)
rsf_x, rsf_bottom, rsf_top = gate_tab(xf1.gates[0], up=False)

# tie the substrate between the switches
TIE = xf1.right - 0.84                        # right end of the switch tie strips
strip("ptap1", 0.6, TIE, Y_TIE)

# place the reset switch PMOS in its vdd well, gate rsfb
xf2 = place("pmos", 0, Y_RSFB, **SWITCH)
rsfb_x, rsfb_bottom, rsfb_top = gate_tab(xf2.gates[0], up=False)
Y_VDD = Y_RSFB - 1.55
strip("ntap1", 0.6, TIE, Y_VDD)
rect(NWELL, -0.31, Y_VDD - 0.24, xf2.right + 0.31, Y_RSFB + 0.61)

# run o from both switches up to the o bar on Metal2
X_O = xf1.contacts[-1] + 0.91
Y_OBAR = xd1.top + 0.48                       # o bar over the diode
x = xf1.contacts[-1]
rect(METAL1, x - 0.08, Y_RSFB + 0.02, x + 0.08, Y_RSF + 0.28)
rect(METAL1, x - 0.08, Y_RSF + 0.02, X_O + 0.3, Y_RSF + 0.28)
via1(X_O, Y_RSF + 0.15)
via1(X_O, Y_OBAR + 0.21)
rect(METAL2, X_O - 0.2, Y_RSF - 0.05, X_O + 0.2, Y_OBAR + 0.41)

# join o: output-side pair end, diode sources, o tap within 15 um of every P+ (LU.a)
O_RIGHT = max(xd1.contacts[-1] + 0.16, xl3.right - 15.0, X_O + 0.35)   # right end of the o bar
rect(METAL1, 0.07, Y_OUT + 0.02, 0.23, Y_DIODE + 0.28)
rect(METAL1, 0.07, Y_OBAR, O_RIGHT, Y_OBAR + 0.42)
Y_OTAP = xd1.top + 0.55
strip("ntap1", 0, O_RIGHT + 0.65, Y_OTAP)
O_WELL = max(xl3.right, xd1.right)
rect(NWELL, -0.31, Y_OUT - 0.31, O_WELL + 0.31, Y_OTAP + 1.24)

# place the vbo riser beside the wells and the sink
X_SINK = X_O + 2.5
sink = Device(pcell(SINK_CELL, **SINK), X_SINK, 0)
X_VBO = max(ROW, O_WELL, sink.right + 0.94 - 0.21) + 1.32

# join vbo: output-side gates, diode gates and drains
rect(METAL1, 1.12, vbo_bottom, X_VBO + 0.3, vbo_top)

# place the vbo sink XS1 below the vcm well and the vss line
Y_SINK = min(Y_VCM - 0.24 - 1.16 - 0.42 - sink.gates[0][3], Y_TIE - 0.61)
xs1 = place(SINK_CELL, X_SINK, Y_SINK, **SINK)
# join the sink gates with a poly bar at their centres
poly_top = xs1.gates[0][3]
centres = [(gate[0] + gate[2]) / 2 for gate in xs1.gates]
rect(POLY, centres[0] - 0.18, poly_top - 0.01, centres[-1] + 0.18, poly_top + 0.42)
nbl_x = (centres[0] + centres[-1]) / 2
rect(CONT, nbl_x - 0.08, poly_top + 0.13, nbl_x + 0.08, poly_top + 0.29)
rect(METAL1, nbl_x - 0.25, poly_top + 0.08, nbl_x + 0.25, poly_top + 0.34)
if SINK_CELL == "nmosHV":
    rect(THICKOX, X_SINK - 0.27, Y_SINK - 0.52, xs1.right + 0.27, poly_top + 0.72)

# run the sink drains to the vbo riser on Metal2
drains = xs1.contacts[1::2]
for x in drains:
    via1(x, Y_SINK + 0.5)
rect(METAL2, drains[0] - 0.2, Y_SINK + 0.3, X_VBO + 0.2, Y_SINK + 0.7)
Y_VBO = (vbo_bottom + vbo_top) / 2
rect(METAL2, X_VBO - 0.2, Y_SINK + 0.3, X_VBO + 0.2, Y_VBO + 0.2)
via1(X_VBO, Y_VBO)

# tie the sink sources to the substrate and to the switch tie strip
X_STAP = xs1.right + 0.94
place("ptap1", X_STAP, Y_SINK, w="1u", l="2u")
for x in xs1.contacts[0::2]:
    rect(METAL1, x - 0.08, Y_SINK - 0.5, x + 0.08, xs1.top)
rect(METAL1, X_SINK + 0.07, Y_SINK - 0.5, X_STAP + 0.92, Y_SINK - 0.24)
rect(METAL1, X_STAP + 0.08, Y_SINK - 0.5, X_STAP + 0.92, Y_SINK + 0.5)
via1(TIE - 0.5, Y_TIE + 0.5)
via1(X_STAP + 0.5, Y_SINK + 1.5)
rect(METAL2, TIE - 0.7, Y_TIE + 0.3, X_STAP + 0.7, Y_TIE + 0.7)
rect(METAL2, X_STAP + 0.3, Y_SINK + 1.5, X_STAP + 0.7, Y_TIE + 0.5)

# ring the cell with substrate ties
X_RING = X_VBO + 0.8
Y_RING = min(Y_VDD, Y_SINK - 0.52) - 1.85
Y_TOP = Y_OTAP + 1.55
place("ptap1", -2.0, Y_RING, w="1u", l=f"{Y_TOP + 1.0 - Y_RING:g}u")
place("ptap1", X_RING, Y_RING, w="1u", l=f"{Y_TOP + 1.0 - Y_RING:g}u")
strip("ptap1", -0.7, X_RING - 0.3, Y_RING)
strip("ptap1", -0.7, X_RING - 0.3, Y_TOP)
rect(METAL1, -1.92, Y_RING + 0.08, X_RING + 0.92, Y_RING + 0.92)
rect(METAL1, -1.92, Y_TOP + 0.08, X_RING + 0.92, Y_TOP + 0.92)

# merge the ring's pSD across the corner gaps
rect(PSD, -2.03, Y_RING - 0.03, X_RING + 1.03, Y_RING + 1.03)
rect(PSD, -2.03, Y_TOP - 0.03, X_RING + 1.03, Y_TOP + 1.03)

# join the sink tie to the ring
rect(METAL1, X_STAP + 0.08, Y_RING + 0.9, X_STAP + 0.92, Y_SINK - 0.24)

# label the ports
label("g", 0.15, -1.0)
label("o", 10.0, Y_OBAR + 0.21)
label("vbl", VBL_X, VBL_Y)
label("vcm", 10.0, Y_VCM + 0.5)
label("nbl", nbl_x, poly_top + 0.21)
label("rsf", rsf_x, (rsf_bottom + rsf_top) / 2)
label("rsfb", rsfb_x, (rsfb_bottom + rsfb_top) / 2)
label("vdd", 10.0, Y_VDD + 0.5)
label("vss", 10.0, Y_TIE + 0.5)

# write the cell
layout.write(out)
print(f"qfg_leak: wrote {out}")
print(f"qfg_leak: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
