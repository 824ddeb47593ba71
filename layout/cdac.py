# Layout of the differential CDAC (subcircuit cdac in spice/cdac.spice) from the kit's PCells
import os

import klayout.db as db

OUT = "build/layout/cdac.gds"

# unit grid and driver row, in um
PITCH = 15.0
X0 = 10.0
BRIDGE_L = 10.09
ROWS, COLS = 12, 10
Y_PMOS = -20.0
Y_NMOS = -25.2
Y_LAND = Y_PMOS - 0.15
VREF_RAIL = (-19.0, -18.0)
VSS_RAIL = (-28.2, -27.2)
TS_Y = -22.9
GLIFT_Y = -23.6
HOLD_Y = -24.3
MSB_X = 3.0
LSB_X = X0 + PITCH + 5.0

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("cdac")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
TEXT = {name: ly.layer(spec[0], 25) for name, spec in LAYERS.items() if name.startswith(("Metal", "Top"))}

pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return pcells[key]


# mirror-aware drawing
# Every side is drawn in its own coordinates with x growing away from the centre line, and sign
# maps them to the left (P, -1) or right (N, +1) half.

def box(name, x1, y1, x2, y2, sign=1):
    xa, xb = sorted((sign * x1, sign * x2))
    top.shapes(layer[name]).insert(db.DBox(xa, min(y1, y2), xb, max(y1, y2)))


def place(cell, x, y, sign=1):
    if sign > 0:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    else:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(-x, y))))


def label(name, text, x, y, sign=1):
    top.shapes(TEXT[name]).insert(db.DText(text, db.DTrans(db.DVector(sign * x, y))))


STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


def vias(x, y, low, high, sign=1):
    """Single-cut vias with 0.4 um landing pads from metal low up to metal high."""
    start, stop = STACK.index(low), STACK.index(high)
    for index in range(start, stop + 1):
        name = STACK[index]
        half = 0.095 if name.startswith("Via") else 0.2
        box(name, x - half, y - half, x + half, y + half, sign)


def top_via1(x, y, sign=1):
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21, sign)


def top_via2(x, y, sign=1):
    box("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45, sign)
    box("TopMetal1", x - 1.0, y - 1.0, x + 1.0, y + 1.0, sign)
    box("TopMetal2", x - 1.0, y - 1.0, x + 1.0, y + 1.0, sign)


# floorplan of one side
# Rows 1 to 4 hold the LSB sub-array, rows 6 to 10 the MSB sub-array in common centroid about
# the centre of row 8, and the rest is a ring of dummies around both. "x" is a dummy tied to VSS.
# The unit under the bridge is a dummy on the LSB node ("xl"): an LSB plate there would face the
# bridge's bottom plate, which is the MSB node, and add weight to the LSB sub-array directly.
MSB = [
    "x b9 b8 b9 b9 b8 b9 lift",
    "lift b9 b8 b7 b6 b9 b9 lift",
    "b9 b8 b7 b5 bs b7 b8 b9",
    "x b9 b9 b6 b7 b8 b9 lift",
    "lift b9 b8 b9 b9 b8 b9 x",
]
LSB = [
    "l4 l4 l4 l4 l4 l4 l4 l4",
    "l4 l4 l4 l4 l4 l4 l4 l4",
    "l3 l3 l3 l3 l3 l3 l3 l3",
    "l2 xl l2 l2 l2 l1 l1 l0",
]
BRIDGE = (5, 2)


def plan():
    grid = [["x"] * COLS for _ in range(ROWS)]
    for index, row in enumerate(LSB):
        grid[1 + index][1:9] = row.split()
    for index, row in enumerate(MSB):
        grid[6 + index][1:9] = row.split()
    grid[BRIDGE[0]][BRIDGE[1]] = "bridge"
    return grid


GRID = plan()
MSB_ROWS = range(6, 11)
LSB_ROWS = range(1, 5)

# bottom-plate tracks on Metal3 under each row, by offset from the row's origin
# The VSS track sits under the top-plate strap, so the strap crosses no bit track in the gaps.
TRACK = {"b9": 0, "b8": 1, "b7": 2, "b6": 3, "b5": 4, "bs": 5, "lift": 6,
         "l4": 0, "l3": 1, "l2": 2, "l1": 3, "l0": 4}
TRACK_Y = [-0.25, 0.65, 1.55, 2.45, 7.55, 8.45, 9.35, 10.25]
SPINES = ["b9", "b8", "b7", "b6", "b5", "bs", "lift", "l4", "l3", "l2", "l1", "l0", "x"]


def x0(column):
    return X0 + column * PITCH


def y0(row):
    return row * PITCH


def spine_x(net):
    return x0(COLS - 1) + 12.5 + 1.2 * SPINES.index(net)


def bus_y(net):
    return -2.0 - 1.2 * SPINES.index(net)


def draw_array(sign, names):
    unit = pcell("cmim", w="10u", l="10u")
    bridge = pcell("cmim", w="10u", l=f"{BRIDGE_L:g}u")
    for row in range(ROWS):
        for column in range(COLS):
            net = GRID[row][column]
            x, y = x0(column), y0(row)
            place(bridge if net == "bridge" else unit, x, y, sign)
            if net in ("x", "xl"):
                # dummy: both plates shorted through a tab on the right
                box("Metal5", x + 10.6, y + 4.0, x + 12.2, y + 6.0, sign)
                box("TopMetal1", x + 10.04, y + 4.0, x + 12.4, y + 6.0, sign)
                top_via1(x + 11.61, y + 5.0, sign)
            if net == "x":
                vias(x - 0.3, y + 5.0, "Metal3", "Metal5", sign)
            elif net in TRACK:
                vias(x - 0.3, y + TRACK_Y[TRACK[net]], "Metal3", "Metal5", sign)

        # tracks, each from the inner ring column out to its spine
        nets = {net for net in GRID[row] if net in TRACK} | {"x"}
        for net in nets:
            if net == "x":
                box("Metal3", x0(0) - 0.8, y0(row) + 3.5, spine_x(net) + 0.3, y0(row) + 6.5, sign)
                vias(spine_x(net), y0(row) + 5.0, "Metal3", "Metal4", sign)
            else:
                ty = y0(row) + TRACK_Y[TRACK[net]]
                box("Metal3", x0(0) - 0.8, ty - 0.25, spine_x(net) + 0.3, ty + 0.25, sign)
                vias(spine_x(net), ty, "Metal3", "Metal4", sign)

        # Metal4 shields over the tracks between columns, tied to the VSS track
        # Without them the strap and the plate edges couple to the bit tracks in every gap, and a
        # one-unit bit, whose track runs a whole row, gains weight against the LSB sub-array.
        for column in range(COLS - 1):
            left, right = x0(column) + 10.8, x0(column + 1) - 0.8
            box("Metal4", left, y0(row) - 0.6, right, y0(row) + 10.6, sign)
            vias((left + right) / 2, y0(row) + 5.0, "Metal3", "Metal4", sign)

        # top-plate strap over the row's active units
        active = [column for column in range(COLS) if GRID[row][column] not in ("x", "bridge")]
        if active:
            box("TopMetal1", x0(active[0]), y0(row) + 4.0, x0(active[-1]) + 10.0, y0(row) + 6.0, sign)

    # spines down to the bus
    for net in SPINES:
        rows = [row for row in range(ROWS) if net in GRID[row] or net == "x"]
        top_y = y0(max(rows)) + (5.0 if net == "x" else TRACK_Y[TRACK[net]]) + 0.3
        bottom_y = VSS_RAIL[0] + 0.2 if net == "x" else bus_y(net) - 0.3
        box("Metal4", spine_x(net) - 0.3, bottom_y, spine_x(net) + 0.3, top_y, sign)

    # rows joined by short TopMetal1 stubs
    for row in list(MSB_ROWS)[:-1]:
        box("TopMetal1", x0(2) + 4.0, y0(row) + 9.0, x0(2) + 6.0, y0(row + 1) + 1.0, sign)
    for row in list(LSB_ROWS)[:-1]:
        box("TopMetal1", x0(1) + 4.0, y0(row) + 9.0, x0(1) + 6.0, y0(row + 1) + 1.0, sign)

    # bridge: top plate joined to the LSB row below, bottom plate to the MSB row above
    row, column = BRIDGE
    x, y = x0(column), y0(row)
    box("TopMetal1", x + 4.0, y - 5.0, x + 6.0, y + 1.0, sign)
    box("Metal5", x + 3.0, y + BRIDGE_L + 0.6, x + 7.0, y + 13.6, sign)
    box("TopMetal1", x + 3.5, y + 11.9, x + 6.5, y + PITCH, sign)
    top_via1(x + 4.5, y + 12.81, sign)
    top_via1(x + 5.5, y + 12.81, sign)

    # top nodes on TopMetal2 down to their switches
    # The MSB node crosses the ring to the centre channel; the LSB node drops straight from its
    # lowest row, far from the MSB node, so the two top nodes do not couple along the way.
    msb_y = y0(6) + 5.0
    top_via2(x0(2) + 5.0, msb_y, sign)
    box("TopMetal2", MSB_X - 1.0, msb_y - 1.0, x0(2) + 6.0, msb_y + 1.0, sign)
    box("TopMetal2", MSB_X - 1.0, Y_LAND - 1.0, MSB_X + 1.0, msb_y + 1.0, sign)
    lsb_y = y0(1) + 5.0
    top_via2(LSB_X, lsb_y, sign)
    box("TopMetal2", LSB_X - 1.0, Y_LAND - 1.0, LSB_X + 1.0, lsb_y + 1.0, sign)
    for x in (MSB_X, LSB_X):
        place(pcell("via_stack", b_layer="Metal2", t_layer="TopMetal2", vn_columns=2, vn_rows=2), x, Y_LAND, sign)

    label("TopMetal1", names["top"], x0(4) + 5.0, y0(8) + 5.0, sign)
    for net in ("b9", "b8", "b7", "b6", "b5", "bs"):
        label("Metal4", names[net], spine_x(net), bus_y(net) + 1.0, sign)


# driver row
# Each slot puts a PMOS under the VREF rail and an NMOS over the VSS rail, both with their gate
# fingers joined by a poly bar on the side facing the middle, contacted left of the active area.
# Drains go up through a Metal2 riser at the slot's right edge, where the plate's bus drops in.

def fingers(ng):
    return [0.15 + 0.51 * k for k in range(ng + 1)]


def mos(kind, w, ng, xa, sign, gate_below):
    ws = w / ng
    ya = Y_PMOS - ws if kind == "pmos" else Y_NMOS - ws
    params = dict(w=f"{w:g}u", l="0.13u", ng=str(ng))
    place(pcell(kind, **params), xa, ya, sign)
    last_gate = xa + 0.47 + 0.51 * (ng - 1)
    if gate_below:
        gy = (ya - 0.5, ya - 0.2)
    else:
        gy = (ya + ws + 0.2, ya + ws + 0.5)
    box("GatPoly", xa - 0.48, gy[0], last_gate, gy[1], sign)
    for k in range(ng):
        gx = xa + 0.34 + 0.51 * k
        if gate_below:
            box("GatPoly", gx, gy[1], gx + 0.13, ya, sign)
        else:
            box("GatPoly", gx, ya + ws, gx + 0.13, gy[0], sign)
    cy = (gy[0] + gy[1]) / 2
    box("Cont", xa - 0.41, cy - 0.08, xa - 0.25, cy + 0.08, sign)
    box("Metal1", xa - 0.7, gy[0] + 0.02, xa - 0.2, gy[1] - 0.02, sign)
    return ya, ws, (xa - 0.7, gy[0] + 0.02, xa - 0.2, gy[1] - 0.02)


def drains(xa, ng, via_y, riser_x, sign):
    strips = fingers(ng)
    for k in range(1, ng + 1, 2):
        cx = xa + strips[k]
        box("Metal1", cx - 0.16, via_y - 0.15, cx + 0.16, via_y + 0.15, sign)
        box("Via1", cx - 0.095, via_y - 0.095, cx + 0.095, via_y + 0.095, sign)
    last = ng if ng % 2 else ng - 1
    left = min(xa + strips[1] - 0.15, riser_x - 0.2)
    right = max(xa + strips[last] + 0.15, riser_x + 0.2)
    box("Metal2", left, via_y - 0.15, right, via_y + 0.15, sign)


def sources(xa, ng, ya, ws, rail, sign):
    for k in range(0, ng + 1, 2):
        cx = xa + fingers(ng)[k]
        if rail > ya:
            box("Metal1", cx - 0.08, ya + ws, cx + 0.08, rail, sign)
        else:
            box("Metal1", cx - 0.08, rail, cx + 0.08, ya, sign)


def slot_width(p, n):
    return max(0.81 + 0.51 * (ng - 1) for _, ng in (p, n) if ng)


def switch(xa, w, ng, riser, gate_y, sign):
    """NMOS top-plate switch: source on the vcm line, drain up a riser, gate up to its Metal3 line."""
    ya, ws, pad = mos("nmos", w, ng, xa, sign, gate_below=False)
    drains(xa, ng, Y_NMOS - 0.15, riser, sign)
    box("Metal2", riser - 0.2, Y_NMOS - 0.3, riser + 0.2, Y_LAND, sign)
    for k in range(0, ng + 1, 2):
        vias(xa + fingers(ng)[k], ya + 0.15, "Metal1", "Metal3", sign)
    box("Metal1", pad[0], pad[3], pad[0] + 0.4, gate_y + 0.2, sign)
    vias(pad[0] + 0.2, gate_y, "Metal1", "Metal3", sign)
    return pad[0] + 0.2


def draw_drivers(sign, names):
    devices = [
        ("lift", "glift", (16, 8), (1.5, 1)),
        ("b5", (names["pg5"], names["ng5"]), (1, 1), (0.4, 1)),
        ("b6", (names["pg6"], names["ng6"]), (2, 1), (0.75, 1)),
        "lsb switch",
        ("b7", (names["pg7"], names["ng7"]), (4, 2), (1.5, 1)),
        ("b8", (names["pg8"], names["ng8"]), (8, 4), (3, 2)),
        ("b9", (names["pg9"], names["ng9"]), (16, 8), (6, 4)),
        ("l0", names["g0"], (1, 1), (0.4, 1)),
        ("l1", names["g1"], (2, 1), (0.75, 1)),
        ("l2", names["g2"], (4, 2), (1.5, 1)),
        ("l3", names["g3"], (8, 4), (3, 2)),
        ("l4", names["g4"], (16, 8), (6, 4)),
    ]
    ends = {}

    # MSB top-plate switch under the centre channel's descent
    switch(1.0, 9, 6, MSB_X, TS_Y, sign)

    # sampling unit's hold switch
    xa = 7.0
    ya, ws, pad = mos("nmos", 0.3, 1, xa, sign, gate_below=False)
    sources(xa, 1, ya, ws, VSS_RAIL[1], sign)
    riser = xa + 1.25
    drains(xa, 1, Y_NMOS - 0.15, riser, sign)
    box("Metal2", riser - 0.2, Y_NMOS - 0.3, riser + 0.2, Y_LAND, sign)
    box("Metal1", pad[0], pad[3], pad[0] + 0.4, HOLD_Y + 0.2, sign)
    vias(pad[0] + 0.2, HOLD_Y, "Metal1", "Metal3", sign)
    ends["hold"] = pad[0] + 0.2
    drop(sign, "bs", riser)

    xa = riser + 2.5
    for entry in devices:
        if entry == "lsb switch":
            # LSB top-plate switch right under the LSB node's descent
            assert xa <= LSB_X - 1.2
            ends["vcm"] = LSB_X - 1.05
            ends["ts"] = switch(LSB_X - 1.2, 1.5, 1, LSB_X, TS_Y, sign)
            xa = LSB_X + 2.5
            continue
        net, gate, (wp, ngp), (wn, ngn) = entry
        yp, wsp, ppad = mos("pmos", wp, ngp, xa, sign, gate_below=True)
        yn, wsn, npad = mos("nmos", wn, ngn, xa, sign, gate_below=False)
        riser = xa + slot_width((wp, ngp), (wn, ngn)) + 0.45
        sources(xa, ngp, yp, wsp, VREF_RAIL[0], sign)
        sources(xa, ngn, yn, wsn, VSS_RAIL[1], sign)
        drains(xa, ngp, Y_PMOS - 0.15, riser, sign)
        drains(xa, ngn, Y_NMOS - 0.15, riser, sign)
        box("Metal2", riser - 0.2, Y_NMOS - 0.3, riser + 0.2, Y_PMOS, sign)
        if isinstance(gate, tuple):
            label("Metal1", gate[0], (ppad[0] + ppad[2]) / 2, (ppad[1] + ppad[3]) / 2, sign)
            label("Metal1", gate[1], (npad[0] + npad[2]) / 2, (npad[1] + npad[3]) / 2, sign)
        else:
            box("Metal1", ppad[0], npad[3], ppad[0] + 0.25, ppad[1], sign)
            if gate == "glift":
                vias(ppad[0] + 0.2, GLIFT_Y, "Metal1", "Metal3", sign)
                ends["glift"] = ppad[0] + 0.2
            else:
                label("Metal1", gate, (npad[0] + npad[2]) / 2, (npad[1] + npad[3]) / 2, sign)
        drop(sign, net, riser)
        xa = riser + 2.5

    # well and substrate ties along the rails
    x = 2.0
    while x < xa:
        place(pcell("ntap1", w="1u", l="1u"), x, VREF_RAIL[0], sign)
        place(pcell("ptap1", w="1u", l="1u"), x, VSS_RAIL[0], sign)
        x += 6.0
    return xa, ends


def drop(sign, net, x):
    """Bus from the net's spine along Metal3, then down Metal4 to the driver's riser."""
    y = bus_y(net)
    box("Metal3", x - 0.3, y - 0.3, spine_x(net) + 0.3, y + 0.3, sign)
    vias(spine_x(net), y, "Metal3", "Metal4", sign)
    vias(x, y, "Metal3", "Metal4", sign)
    box("Metal4", x - 0.3, Y_LAND - 0.2, x + 0.3, y + 0.3, sign)
    vias(x, Y_LAND, "Metal2", "Metal4", sign)


def side_names(side):
    names = {"top": f"top{side}"}
    for bit in (9, 8, 7, 6, 5):
        names[f"b{bit}"] = f"{side}{bit}"
        names[f"pg{bit}"] = f"pg{side}{bit}"
        names[f"ng{bit}"] = f"ng{side}{bit}"
    names["bs"] = f"{side}s"
    for bit in range(5):
        names[f"g{bit}"] = f"g{side}{bit}"
    return names


for sign, side in ((-1, "p"), (1, "n")):
    draw_array(sign, side_names(side))
    width, ends = draw_drivers(sign, side_names(side))

# shared rails, well and gate lines across both sides
edge = spine_x("x") + 0.3
box("Metal1", -edge, VREF_RAIL[0], edge, VREF_RAIL[1])
box("Metal1", -edge, VSS_RAIL[0], edge, VSS_RAIL[1])
box("NWell", -width, -17.6, width, -22.7)
for sign in (-1, 1):
    vias(spine_x("x"), (VSS_RAIL[0] + VSS_RAIL[1]) / 2, "Metal1", "Metal4", sign)
for name, y in (("ts", TS_Y), ("glift", GLIFT_Y), ("hold", HOLD_Y)):
    box("Metal3", -ends[name] - 0.2, y - 0.2, ends[name] + 0.2, y + 0.2)
    label("Metal3", name, 0.0, y)
box("Metal3", -ends["vcm"] - 0.25, Y_NMOS - 1.5, ends["vcm"] + 0.25, Y_NMOS - 1.2)

label("Metal1", "vref", 0.0, sum(VREF_RAIL) / 2)
label("Metal1", "vss", 0.0, sum(VSS_RAIL) / 2)
label("Metal3", "vcm", 0.0, Y_NMOS - 1.35)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
