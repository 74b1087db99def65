# ecl_div2 layout

import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
OUTPUT = globals().get("output") or "build/gds/ecl_div2.gds"

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m1_pin": (8, 2), "m2_pin": (10, 2),
}

# stop early without the PCells, which load only with KLAYOUT_PATH at the PDK's klayout folder
if pya.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("no SG13_dev PCell library; set KLAYOUT_PATH to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ecl_div2")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


# drawing primitives
def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(name, x1, x2, y, width):
    rect(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width):
    rect(name, x - width / 2, y1, x + width / 2, y2)


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(x, y, low, high):
    """Via stack from metal low to metal high, each metal a 0.4 um pad."""
    for level in range(low, high + 1):
        square(f"m{level}", x, y, 0.4)
    for level in range(low, high):
        square(f"via{level}", x, y, 0.19)


def label(name, text, x, y):
    square(name, x, y, 0.4)
    square(name + "_pin", x, y, 0.4)
    top.shapes(layer[name + "_pin"]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def place(cell, x, y, mirror=False):
    transform = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))


# kit cells, each PCell variant made once
layout.read(LIBRARY)
npn = layout.cell("npn13G2")
pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", parameters)
    return pcells[key]


# floorplan (um)
PITCH = 5.8                  # npn13G2 cells share their substrate rings at this pitch
X0 = 6.0
Y_CLOCK = 43.0
Y_UPPER = 51.2
Y_BUS = {"master_p": 56.0, "slave_p": 57.6, "slave_n": 59.2, "master_n": 60.8}
Y_RES = 62.3
Y_CLK = {"clkp": 37.6, "clkn": 39.2}
RAIL = (-1.2, 0.8)
Y_VG, Y_TAIL = 1.35, 2.0
SOURCE_BAR = 22.8
Y_ENB, Y_SWITCH = 23.55, 24.4
Y_EN, Y_VCC, Y_NODE = 35.05, 35.8, 36.6
X_VCC = 1.5
RING = -2.88                 # centre of an npn13G2 cell's lower substrate ring


def slot(k):
    return X0 + k * PITCH


# npn13G2 terminals: a collector and a base track in every cell
def npn_tap(x, y):
    """Via1 and via2 on a 0.24 um wide collector or base strip; the narrow M2 pad keeps clear of the emitter."""
    square("via1", x, y, 0.19)
    square("via2", x, y, 0.19)
    rect("m2", x - 0.4, y - 0.1, x + 0.4, y + 0.1)
    rect("m3", x - 0.15, y - 0.2, x + 0.15, y + 0.2)


def collector(x, y):
    return x - 0.5, y + 1.14


def base(x, y):
    return x + 0.5, y - 1.13


def riser(x, y_from, y_to):
    """M3 from an npn tap to a via2 on an M2 line."""
    vline("m3", x, min(y_from, y_to) - 0.2, max(y_from, y_to) + 0.2, 0.3)
    square("via2", x, y_to, 0.19)


# latch pairs in the order master hold, master data, slave data, slave hold, each device as two mirrored npn13G2 cells
UPPER = [
    ("master_n", "master_p"), ("master_n", "master_p"), ("master_p", "master_n"), ("master_p", "master_n"),
    ("master_n", "slave_n"), ("master_n", "slave_n"), ("master_p", "slave_p"), ("master_p", "slave_p"),
    ("slave_n", "master_p"), ("slave_n", "master_p"), ("slave_p", "master_n"), ("slave_p", "master_n"),
    ("slave_n", "slave_p"), ("slave_n", "slave_p"), ("slave_p", "slave_n"), ("slave_p", "slave_n"),
    ("vcc", "slave_p"), ("vcc", "slave_n"),
]
for k, (collector_net, base_net) in enumerate(UPPER):
    x = slot(k)
    place(npn, x, Y_UPPER, mirror=k < 16 and k % 2 == 1)
    cx, cy = collector(x, Y_UPPER)
    npn_tap(cx, cy)
    if collector_net == "vcc":
        vline("m3", cx, cy - 0.2, Y_RES + 1.7, 0.3)
        via(cx, Y_RES + 1.7, 1, 3)
    else:
        riser(cx, cy, Y_BUS[collector_net])
    bx, by = base(x, Y_UPPER)
    npn_tap(bx, by)
    riser(bx, by, Y_BUS[base_net])

# emitter lines of the upper pairs
for first in (0, 4, 8, 12):
    hline("m2", slot(first) - 0.9, slot(first + 3) + 0.9, Y_UPPER, 1.0)

# clock pairs centred under their latches
CLOCK = {2: "clkn", 3: "clkn", 4: "clkp", 5: "clkp", 10: "clkn", 11: "clkn", 12: "clkp", 13: "clkp"}
for k, clock_net in CLOCK.items():
    x = slot(k)
    place(npn, x, Y_CLOCK, mirror=k % 2 == 1)
    cx, cy = collector(x, Y_CLOCK)
    npn_tap(cx, cy)
    riser(cx, cy, Y_UPPER)
    bx, by = base(x, Y_CLOCK)
    npn_tap(bx, by)
    riser(bx, by, Y_CLK[clock_net])
for first in (2, 10):
    hline("m2", slot(first) - 0.9, slot(first + 3) + 0.9, Y_CLOCK, 1.0)
for net, y in Y_CLK.items():
    hline("m2", slot(2) - 1.0, slot(13) + 1.0, y, 0.4)
    label("m2", net, slot(2) - 0.8, y)


# substrate ring taps along the bottom of each npn row
def ring_tap(first, last, y):
    hline("m1", slot(first) - 3.1, slot(last) + 3.1, y + RING, 0.4)
    x = slot(first) - 2.9
    while x < slot(last) + 3.0:
        square("cont", x, y + RING, 0.16)
        x += 1.0


ring_tap(0, 17, Y_UPPER)
for first in (2, 10):
    ring_tap(first, first + 3, Y_CLOCK)
    vline("m1", slot(first) - 2.9, Y_CLOCK + RING - 0.2, Y_UPPER + RING + 0.2, 0.4)

# collector lines, each pair as long as the taps of both and in mirrored order, to load p and n alike
RESISTORS = list(zip((-5.5, -2.5, 0.5, 3.5), ("master_p", "slave_p", "master_n", "slave_n")))
centre = (slot(7) + slot(8)) / 2
for latch in ("master", "slave"):
    nets = (latch + "_p", latch + "_n")
    xs = [slot(k) + dx for k, pair in enumerate(UPPER) for dx, name in zip((-0.5, 0.5), pair) if name in nets]
    xs += [centre + offset + 1.0 for offset, name in RESISTORS if name in nets]
    for net in nets:
        hline("m2", min(xs) - 0.3, max(xs) + 0.3, Y_BUS[net], 0.4)

# loads interleaved between the latches: R1, R3, R2, R4
rppd = pcell("rppd", w="2u", l="0.9u", b="0")
for offset, net in RESISTORS:
    x = centre + offset
    top.insert(pya.DCellInstArray(rppd.cell_index(), pya.DTrans(pya.DVector(x, Y_RES))))
    via(x + 1.0, Y_RES - 0.28, 1, 3)
    riser(x + 1.0, Y_RES - 0.28, Y_BUS[net])

# supply rails
x_end = slot(17) + 9.0
rect("m1", X_VCC - 0.5, Y_RES + 1.03, x_end, Y_RES + 2.3)
label("m1", "vcc", X_VCC, Y_RES + 1.7)
via(X_VCC, Y_RES + 1.7, 1, 3)
vline("m3", X_VCC, Y_VCC - 0.2, Y_RES + 1.9, 0.4)
via(X_VCC, Y_VCC, 2, 3)
hline("m2", X_VCC - 0.2, x_end, Y_VCC, 0.4)
rect("m1", X_VCC - 0.5, RAIL[0], x_end, RAIL[1])
label("m1", "vss", X_VCC, (RAIL[0] + RAIL[1]) / 2)
for net, y in (("vg", Y_VG), ("enb", Y_ENB), ("en", Y_EN)):
    hline("m2", X_VCC - 0.2, x_end, y, 0.4)
    label("m2", net, X_VCC, y)

# substrate taps under the ground rail
ptap = pcell("ptap1", w="1u", l="1u")
x = X_VCC
while x < x_end - 1.0:
    top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(x, RAIL[0] + 0.2))))
    x += 6.0


# hv NMOS groups: tail mirror, signal switch and dump switch
def span(ng, length):
    return 0.3 + (0.38 + length) * ng


def strips(x, ng, length):
    return [x + 0.15 + (0.38 + length) * k for k in range(ng + 1)]


def gates(x, ng, length):
    return [x + 0.34 + length / 2 + (0.38 + length) * k for k in range(ng)]


def mos(x, y, width, ng, length):
    cell = pcell("nmosHV", w=f"{width * ng:g}u", l=f"{length:g}u", ng=str(ng))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def gate_bar(x, ng, length, y_activ, width, y_bar):
    """Join the fingers' poly at y_bar and contact it left of the device."""
    end = y_activ - 0.18 if y_bar < y_activ else y_activ + width + 0.18
    for g in gates(x, ng, length):
        vline("poly", g, min(end, y_bar), max(end, y_bar), length)
    hline("poly", x - 0.78, gates(x, ng, length)[-1] + length / 2, y_bar, 0.3)
    square("poly", x - 0.6, y_bar, 0.36)
    square("cont", x - 0.6, y_bar, 0.16)
    square("m1", x - 0.6, y_bar, 0.36)
    square("via1", x - 0.6, y_bar, 0.19)
    square("m2", x - 0.6, y_bar, 0.4)


def extend(xs, y1, y2):
    for s in xs:
        vline("m1", s, min(y1, y2), max(y1, y2), 0.16)


def group(centre, switch_ng, tail_ng, drop_x, ring):
    switch_x = centre - 1.0 - span(switch_ng, 0.45)
    dump_x = centre + 1.0
    tail_x = centre - span(tail_ng, 1.0) / 2
    left = min(switch_x, tail_x)
    right = max(dump_x + span(switch_ng, 0.45), tail_x + span(tail_ng, 1.0))

    # tail: sources to the ground rail, drains up to the source bar
    mos(tail_x, Y_TAIL, 20, tail_ng, 1.0)
    gate_bar(tail_x, tail_ng, 1.0, Y_TAIL, 20, Y_VG)
    extend(strips(tail_x, tail_ng, 1.0)[0::2], RAIL[1] - 0.1, Y_TAIL + 0.1)
    extend(strips(tail_x, tail_ng, 1.0)[1::2], Y_TAIL + 19.9, SOURCE_BAR)

    # switch and dump share the source bar
    for x in (switch_x, dump_x):
        mos(x, Y_SWITCH, 10, switch_ng, 0.45)
        extend(strips(x, switch_ng, 0.45)[0::2], SOURCE_BAR, Y_SWITCH + 0.1)
    hline("m1", left + 0.07, right - 0.07, SOURCE_BAR, 0.4)
    gate_bar(switch_x, switch_ng, 0.45, Y_SWITCH, 10, Y_EN)
    gate_bar(dump_x, switch_ng, 0.45, Y_SWITCH, 10, Y_ENB)

    # dump drains to vcc, switch drains to the tail node
    dump_drains = strips(dump_x, switch_ng, 0.45)[1::2]
    extend(dump_drains, Y_SWITCH + 9.9, Y_VCC + 0.2)
    hline("m1", dump_drains[0] - 0.3, dump_drains[-1] + 0.3, Y_VCC, 0.4)
    for s in dump_drains:
        square("via1", s, Y_VCC, 0.19)
    switch_drains = strips(switch_x, switch_ng, 0.45)[1::2]
    extend(switch_drains, Y_SWITCH + 9.9, Y_NODE + 0.2)
    hline("m1", min(switch_drains[0] - 0.08, drop_x - 0.2), max(switch_drains[-1] + 0.08, drop_x + 0.2), Y_NODE, 0.4)

    # thick gate oxide over the whole group, gate bars included
    rect("tgo", left - 1.1, Y_VG - 0.45, right + 0.3, Y_EN + 0.45)

    # substrate taps beside the group, joined to the clock row's ring where there is one
    column = left - 3.0
    rect("m1", column, RAIL[1] - 0.1, column + 1.0, Y_CLOCK + RING if ring else Y_EN - 3.0)
    for y in (8.0, 16.0, 24.0, Y_EN - 4.0):
        top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(column, y))))


master_centre = slot(3) + PITCH / 2
slave_centre = slot(11) + PITCH / 2
group(master_centre, 4, 8, master_centre, ring=True)
group(slave_centre, 4, 8, slave_centre, ring=True)
group(slot(16) - 4.0, 2, 4, slot(16) - 0.5, ring=False)
group(slot(17) + 1.0, 2, 4, slot(17) - 0.5, ring=False)


# keep-alives: one narrow hv NMOS from vg on each switched node, its source to the rail and its drain up to the node line
def keep_alive(x, width, node_x):
    mos(x, Y_TAIL, width, 1, 1.0)
    gate_bar(x, 1, 1.0, Y_TAIL, width, Y_VG)
    source, drain = strips(x, 1, 1.0)
    extend([source], RAIL[1] - 0.1, Y_TAIL + 0.1)
    extend([drain], Y_TAIL + width - 0.1, Y_NODE + 0.2)
    hline("m1", min(drain, node_x) - 0.08, max(drain, node_x) + 0.08, Y_NODE, 0.4)
    rect("tgo", x - 1.7, Y_VG - 0.45, x + span(1, 1.0) + 0.3, Y_TAIL + width + 0.45)


# Each sits 1.8 um right of its tail mirror, clear of the mirror's last source
# strip. outp's sits left of its group's substrate column, where there is room.
keep_alive(master_centre + span(8, 1.0) / 2 + 1.8, 4, master_centre)
keep_alive(slave_centre + span(8, 1.0) / 2 + 1.8, 4, slave_centre)
keep_alive(slot(14) - 2.2, 2, slot(16) - 4.0)
keep_alive(slot(17) + 1.0 + span(4, 1.0) / 2 + 1.8, 2, slot(17) - 0.5)

# tail nodes up to the clock pairs' emitters
via(master_centre, Y_NODE, 1, 3)
riser(master_centre, Y_NODE, Y_CLOCK)
via(slave_centre, Y_NODE, 1, 3)
riser(slave_centre, Y_NODE, Y_CLOCK)

# follower emitters down to their switches
for k, net in ((16, "outp"), (17, "outn")):
    x = slot(k) - 0.5
    via(x, Y_NODE, 1, 3)
    riser(x, Y_NODE, Y_UPPER)
    label("m2", net, slot(k) + 0.5, Y_UPPER)

# write the top cell and what it calls
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(OUTPUT, options)
print(f"ecl_div2.py: wrote {OUTPUT}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")

# picture for the documents, with -rd png=FILE
if globals().get("png"):
    view = pya.LayoutView()
    view.set_config("text-visible", "false")
    view.load_layout(OUTPUT, True)
    view.load_layer_props(os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 620)
