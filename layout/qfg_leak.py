# tahr-gain QFG leak cell
import pya

# take the output path from -rd out=...
out = globals().get("out", "build/gds/qfg_leak.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("qfg_leak")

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


def um(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))


def place(name, x, y, rotate=False, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    turn = 1 if rotate else 0
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(turn, False, um(x), um(y))))
    print(f"qfg_leak: placed {name} {params} at ({x}, {y})")


def strip(name, x1, x2, y):
    # lay a tap strip along x, 1 um high, from its lower left corner
    place(name, x2, y, rotate=True, w="1u", l=f"{x2 - x1:g}u")


def gate_tab(x, y0, up):
    # contact the gate poly above or below a 0.15 um wide device whose Activ starts at y0
    if up:
        rect(POLY, x - 0.18, y0 + 0.395, x + 0.18, y0 + 0.76)
        rect(CONT, x - 0.08, y0 + 0.53, x + 0.08, y0 + 0.69)
        rect(METAL1, x - 0.25, y0 + 0.48, x + 0.25, y0 + 0.74)
    else:
        rect(POLY, x - 0.18, y0 - 0.31, x + 0.18, y0 - 0.095)
        rect(CONT, x - 0.08, y0 - 0.24, x + 0.08, y0 - 0.08)
        rect(METAL1, x - 0.25, y0 - 0.29, x + 0.25, y0 - 0.03)


def via1(x, y):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(name, x, y):
    rect(METAL1_PIN, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top.shapes(METAL1_TEXT).insert(pya.Text(name, pya.Trans(um(x), um(y))))


LEAK = dict(w="0.15u", l="20u", ng=1)
SHARED = 20.44          # pitch of two leak devices sharing one diffusion
FINGER = 2.44           # finger pitch of the bias diode

# place the gate-side pair in the g well: g, XL1, s1, XL2, s2
place("pmos", 0, 0, **LEAK)
place("pmos", SHARED, 0, **LEAK)
gate_tab(10.37, 0, up=True)
gate_tab(SHARED + 10.37, 0, up=True)
rect(METAL1, 10.12, 0.48, SHARED + 10.62, 0.74)
strip("ntap1", 0, 40, -1.6)
rect(NWELL, -0.31, -1.84, 41.49, 0.61)

# widen the shared contact's Metal1 to the minimum area
rect(METAL1, SHARED - 0.05, 0.02, SHARED + 0.35, 0.28)

# place the output-side pair in the o well: o, XL4, s3, XL3, s2
Y_OUT = 3.0
place("pmos", 0, Y_OUT, **LEAK)
place("pmos", SHARED, Y_OUT, **LEAK)
gate_tab(10.37, Y_OUT, up=True)
gate_tab(30.0, Y_OUT, up=True)
rect(METAL1, SHARED - 0.05, Y_OUT + 0.02, SHARED + 0.35, Y_OUT + 0.28)

# place the bias diode XD1 in the o well: sources o, drains and gates vbo
Y_DIODE = 4.2
place("pmos", 0, Y_DIODE, w="2.4u", l="2u", ng=16)
for finger in range(16):
    x = 1.37 + FINGER * finger
    gate_tab(x, Y_DIODE, up=False)
    rect(METAL1, x - 0.25, Y_DIODE - 0.46, x + 0.25, Y_DIODE - 0.29)
for contact in range(17):
    x = 0.07 + FINGER * contact
    if contact % 2:
        rect(METAL1, x, Y_OUT + 0.48, x + 0.16, Y_DIODE + 0.28)
    else:
        rect(METAL1, x, Y_DIODE + 0.02, x + 0.16, Y_DIODE + 0.98)
strip("ntap1", 0, 40, Y_DIODE + 0.85)
rect(NWELL, -0.31, Y_OUT - 0.31, 41.49, Y_DIODE + 2.09)

# join vbo: output-side gates, diode gates and drains
rect(METAL1, 1.12, Y_OUT + 0.48, 42.8, Y_OUT + 0.74)

# join o: output-side pair end, diode sources, o tap
rect(METAL1, 0.07, Y_OUT + 0.02, 0.23, Y_DIODE + 0.28)
rect(METAL1, 0.07, Y_DIODE + 0.78, 39.35, Y_DIODE + 1.2)

# join s2 between the pairs
rect(METAL1, 40.95, 0.02, 41.11, Y_OUT + 0.28)

# join g: gate-side pair end, g tap, reset switches
rect(METAL1, 0.07, -4.98, 0.23, 0.28)

# place the reset switch NMOS, gate rsf
Y_RSF = -2.6
place("nmos", 0, Y_RSF, **LEAK)
gate_tab(10.37, Y_RSF, up=False)

# tie the substrate between the switches
strip("ptap1", 0.6, 19.9, -4.0)

# place the reset switch PMOS in its vdd well, gate rsfb
Y_RSFB = -5.0
place("pmos", 0, Y_RSFB, **LEAK)
gate_tab(10.37, Y_RSFB, up=False)
strip("ntap1", 0.6, 19.9, -6.55)
rect(NWELL, -0.31, -6.79, 21.05, Y_RSFB + 0.61)

# run o from both switches up to the o bar on Metal2
rect(METAL1, 20.51, Y_RSFB + 0.02, 20.67, Y_RSF + 0.28)
rect(METAL1, 20.51, Y_RSF + 0.02, 21.8, Y_RSF + 0.28)
via1(21.5, Y_RSF + 0.15)
via1(21.5, Y_DIODE + 0.99)
rect(METAL2, 21.3, Y_RSF - 0.05, 21.7, Y_DIODE + 1.19)

# place the vbo sink XS1 and join its gates with a poly bar
X_SINK = 24.0
Y_SINK = -5.6
place("nmosHV", X_SINK, Y_SINK, w="4u", l="2u", ng=2)
rect(POLY, X_SINK + 0.34, Y_SINK + 2.18, X_SINK + 4.72, Y_SINK + 2.6)
rect(CONT, X_SINK + 2.45, Y_SINK + 2.31, X_SINK + 2.61, Y_SINK + 2.47)
rect(METAL1, X_SINK + 2.28, Y_SINK + 2.26, X_SINK + 2.78, Y_SINK + 2.52)
rect(THICKOX, X_SINK - 0.27, Y_SINK - 0.52, X_SINK + 5.33, Y_SINK + 2.9)

# run the sink drain to the vbo bar on Metal2
via1(X_SINK + 2.53, Y_SINK + 0.5)
rect(METAL2, X_SINK + 2.33, Y_SINK + 0.3, 42.7, Y_SINK + 0.7)
rect(METAL2, 42.3, Y_SINK + 0.3, 42.7, Y_OUT + 0.81)
via1(42.5, Y_OUT + 0.61)

# tie the sink sources to the substrate and to the switch tie strip
place("ptap1", X_SINK + 6.0, Y_SINK, w="1u", l="2u")
rect(METAL1, X_SINK + 0.07, Y_SINK - 0.5, X_SINK + 0.23, Y_SINK + 2.0)
rect(METAL1, X_SINK + 4.83, Y_SINK - 0.5, X_SINK + 4.99, Y_SINK + 2.0)
rect(METAL1, X_SINK + 0.07, Y_SINK - 0.5, X_SINK + 6.92, Y_SINK - 0.24)
rect(METAL1, X_SINK + 6.08, Y_SINK - 0.5, X_SINK + 6.92, Y_SINK + 0.5)
via1(19.4, -3.5)
via1(X_SINK + 6.5, Y_SINK + 1.5)
rect(METAL2, 19.2, -3.7, X_SINK + 6.7, -3.3)
rect(METAL2, X_SINK + 6.3, Y_SINK + 1.3, X_SINK + 6.7, -3.3)

# ring the cell with substrate ties
place("ptap1", -2.0, -8.4, w="1u", l="16u")
place("ptap1", 43.3, -8.4, w="1u", l="16u")
strip("ptap1", -0.7, 43.0, -8.4)
strip("ptap1", -0.7, 43.0, 6.6)
rect(METAL1, -1.92, -8.32, 44.22, -7.48)
rect(METAL1, -1.92, 6.68, 44.22, 7.52)

# merge the ring's pSD across the corner gaps
rect(PSD, -2.03, -8.43, 44.33, -7.37)
rect(PSD, -2.03, 6.57, 44.33, 7.63)
rect(METAL1, X_SINK + 6.08, -7.5, X_SINK + 6.92, Y_SINK - 0.24)

# label the ports
label("g", 0.15, -1.0)
label("o", 10.0, Y_DIODE + 0.99)
label("vbl", 20.0, 0.61)
label("nbl", X_SINK + 2.53, Y_SINK + 2.39)
label("rsf", 10.37, Y_RSF - 0.16)
label("rsfb", 10.37, Y_RSFB - 0.16)
label("vdd", 10.0, -6.05)
label("vss", 10.0, -3.5)

# write the cell
layout.write(out)
print(f"qfg_leak: wrote {out}")
