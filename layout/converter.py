# converter layout: klayout -zz -rd output=build/gds/converter.gds -r layout/converter.py
import os

import pya

OUTPUT = globals().get("output", "build/gds/converter.gds")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("converter")
library = pya.Library.library_by_name("SG13_dev")

M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0)]
POLY, CONT = (5, 0), (6, 0)


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hline(layer, x0, x1, y, width):
    box(layer, x0, y - width / 2, x1, y + width / 2)


def vline(layer, x, y0, y1, width):
    box(layer, x - width / 2, y0, x + width / 2, y1)


def via(x, y, low, high):
    for level in range(low, high + 1):
        box(METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for level in range(low, high):
        box(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def place(cell_index, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell_index, pya.DTrans(rotation, False, x, y)))


def pcell(name, **parameters):
    return layout.add_pcell_variant(library, library.layout().pcell_id(name), parameters)


# kit cells
kit_cells = pya.Layout()
kit_cells.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit_cells.cell("npn13G2"))
via_m5_tm1 = pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                   vt1_columns=1, vt1_rows=1)

# Horizontal Metal2 tracks in channels between the rows. Each track runs only as far as the
# stubs that land on it, so outp and outn share a height at opposite ends of the block.
PITCH = 5.8
ROW_LENGTH = 20
LAST = (ROW_LENGTH - 1) * PITCH
CENTER = LAST / 2
CASCODE_Y = 12.0
LOAD_BOTTOM = CASCODE_Y + 8.8
SHIFT_TOP = LOAD_BOTTOM + 11.4 + 0.28
TRACKS = {
    "mid": {"ca": 4.6, "cb": 6.0, "cbase": 7.4},
    "high": {"cp": CASCODE_Y + 4.6, "cn": CASCODE_Y + 7.0},
    "x": {"top": LOAD_BOTTOM + 4.5, "vcc": LOAD_BOTTOM + 5.9},
    "y": {"outp": SHIFT_TOP + 1.7, "outn": SHIFT_TOP + 1.7},
    "low": {"t": -4.4, "reff": -6.8, "tail": -9.2, "ep": -10.6, "en": -11.8, "gnd": -13.2},
}
MOS_TOP = -15.6
TAIL_FINGER = 405 / 20
TRACKS["z"] = {net: MOS_TOP - TAIL_FINGER - 2.0 - 1.2 * k for k, net in enumerate(["gnd", "ih", "ib", "ref"])}
WIDE = {"gnd": 1.0, "tail": 1.0, "top": 1.0, "vcc": 1.0}
taps = {}


def tap(channel, net, x, level):
    """A stub on metal index level that ends on the track gets its via stack to Metal2."""
    y = TRACKS[channel][net]
    taps.setdefault((channel, net), []).append(x)
    if level != 1:
        via(x, y, min(level, 1), max(level, 1))
    return y


# Tie bar across an npn's collector and base strips. It keeps 0.22 um from the cell's emitter
# strip, 0.7 um wide, as Metal1 must beside a line wider than 0.3 um over more than 1 um (M1.e).
TIE = 0.35 + 0.22


def tie_bar(x, y):
    box(M1, x + TIE, y - 1.2, x + TIE + 0.4, y + 1.2)


# npn row: followers, dummies and the pair drawn ABBA four times
# The followers are turned half a turn, so that their bases reach cp and cn above both rows.
ROW = ["qfp", "dummy"] + ["a", "b", "b", "a"] * 4 + ["dummy", "qfn"]
PAIR = {"a": ("ca", "t"), "b": ("cb", "reff")}  # collector, base
FOLLOWERS = {"qfp": ("cp", "ep"), "qfn": ("cn", "en")}  # base, emitter
emitter_xs = []

for index, kind in enumerate(ROW):
    x = index * PITCH
    if kind == "dummy":
        # collector, base and emitter on one net, so that LVS drops it
        place(npn.cell_index(), x, 0)
        tie_bar(x, 0)
        via(x + TIE + 0.2, 0, 0, 1)
        vline(M1, x - 0.5, tap("low", "gnd", x - 0.5, 0), -1.05, 0.4)
    elif kind in PAIR:
        collector, base = PAIR[kind]
        place(npn.cell_index(), x, 0)
        vline(M1, x - 0.5, 1.05, tap("mid", collector, x - 0.5, 0), 0.4)
        vline(M1, x - 0.5, tap("low", base, x - 0.5, 0), -1.05, 0.4)
        via(x + 0.5, 0, 1, 2)
        vline(M3, x + 0.5, tap("low", "tail", x + 0.5, 2), 0, 0.4)
        emitter_xs.append(x + 0.5)
    else:
        base, emitter = FOLLOWERS[kind]
        place(npn.cell_index(), x, 0, 2)
        vline(M1, x - 0.5, 1.05, tap("high", base, x - 0.5, 0), 0.4)
        via(x - 0.5, 0, 1, 2)
        vline(M3, x - 0.5, tap("low", emitter, x - 0.5, 2), 0, 0.4)
        # collector up to the shared load node on Metal4, over its own cell
        vline(M1, x + 0.5, -1.6, -1.05, 0.4)
        via(x + 0.5, -1.6, 0, 3)
        vline(M4, x + 0.5, -1.6, tap("x", "top", x + 0.5, 3), 0.6)


# cascode row above the pair, ABBA twice between dummies, then the multiplier of the cascode base
# The row sits half a pitch off the pair's, so that its dummies reach the ground track between
# the pair's cells.
CASCODE_ROW = ["dummy", "c", "d", "d", "c", "c", "d", "d", "c", "dummy", "qm", "qd"]
CASCODES = {"c": ("cp", "ca"), "d": ("cn", "cb")}  # collector, emitter
cascode_left = CENTER - 4.5 * PITCH + PITCH / 2
for index, kind in enumerate(CASCODE_ROW):
    x, y = cascode_left + index * PITCH, CASCODE_Y
    if kind == "dummy":
        place(npn.cell_index(), x, y)
        tie_bar(x, y)
        via(x + TIE + 0.2, y, 0, 1)
        vline(M1, x - 0.5, tap("low", "gnd", x - 0.5, 0), y - 1.05, 0.4)
    elif kind in CASCODES:
        collector, emitter = CASCODES[kind]
        place(npn.cell_index(), x, y)
        vline(M1, x - 0.5, y + 1.05, tap("high", collector, x - 0.5, 0), 0.4)
        vline(M1, x - 0.5, tap("mid", "cbase", x - 0.5, 0), y - 1.05, 0.4)
        via(x + 0.5, y, 1, 2)
        vline(M3, x + 0.5, tap("mid", emitter, x + 0.5, 2), y, 0.4)
    elif kind == "qm":
        # turned like the followers: base up, collector down to the diode's emitter on Metal3,
        # emitter down to the tail
        place(npn.cell_index(), x, y, 2)
        vline(M1, x + 0.5, y - 2.0, y - 1.05, 0.4)
        via(x + 0.5, y - 2.0, 0, 2)
        hline(M3, x + 0.3, x + PITCH + 0.7, y - 2.0, 0.4)
        via(x - 0.5, y, 1, 2)
        vline(M3, x - 0.5, tap("low", "tail", x - 0.5, 2), y, 0.4)
        emitter_xs.append(x - 0.5)
        multiplier_x = x
        vline(M1, x - 0.5, y + 1.05, y + 2.0, 0.4)
    else:
        # the diode above the multiplier: collector and base joined beside the emitter, down to
        # cbase, emitter down to the multiplier's collector on Metal3
        place(npn.cell_index(), x, y)
        tie_bar(x, y)
        vline(M1, x - 0.5, tap("mid", "cbase", x - 0.5, 0), y - 1.05, 0.4)
        via(x + 0.5, y, 1, 2)
        vline(M3, x + 0.5, y - 2.0, y, 0.4)
        diode_x = x

# multiplier resistors, lying right of the cascode row: rmb from bm to the tail, rma from bm to
# cbase, and rcb from cbase up to vcc
def lying(x, y, width, length):
    """An rppd along x from x, centred on y; returns its two head positions."""
    place(pcell("rppd", w=f"{width:g}u", l=f"{length:g}u"), x, y + width / 2, 3)
    return (x - 0.28, y), (x + length + 0.28, y)


RES_LEFT = diode_x + 6.0
(rmb_left, rmb_right) = lying(RES_LEFT, CASCODE_Y, 1.0, 46.0)
(rma_left, rma_right) = lying(RES_LEFT, CASCODE_Y + 2.6, 1.0, 32.0)
for head in (rmb_left, rmb_right, rma_left, rma_right):
    via(head[0], head[1], 0, 0)
vline(M1, rmb_left[0], rmb_left[1], rma_left[1], 0.4)
hline(M1, multiplier_x - 0.7, rma_left[0] + 0.2, CASCODE_Y + 1.8, 0.4)
via(rmb_right[0], rmb_right[1], 0, 2)
vline(M3, rmb_right[0], tap("low", "tail", rmb_right[0], 2), rmb_right[1], 0.4)
via(rma_right[0], rma_right[1], 0, 2)
vline(M3, rma_right[0], tap("mid", "cbase", rma_right[0], 2), rma_right[1], 0.4)
rcb_x, rcb_bottom = rma_right[0] + 3.0, CASCODE_Y + 2.0
place(pcell("rppd", w="1u", l="1.6u"), rcb_x - 0.5, rcb_bottom)
hline(M1, rma_right[0], rcb_x + 0.2, rma_right[1], 0.4)
vline(M1, rcb_x, rcb_bottom - 0.28, rma_right[1], 0.4)
via(rcb_x, rcb_bottom - 0.28, 0, 0)
via(rcb_x, rcb_bottom + 1.6 + 0.28, 0, 3)


def terminal(x, y, width):
    """Via stacks to Metal4 across a wide resistor's head, joined on Metal4."""
    span = max(0.0, width / 2 - 1.0)
    for dx in (-span, 0.0, span) if span else (0.0,):
        via(x + dx, y, 0, 3)
    hline(M4, x - span - 0.2, x + span + 0.2, y, 0.4)


# load row
# Each load is drawn as bars 5 um wide, the two collector loads interdigitated and the shared
# load split round them.
LOADS = {"rcm": (2.93, "top", "vcc"), "rlp": (1.255, "cp", "top"), "rln": (1.255, "cn", "top")}
LOAD_ROW = ["rcm", "rlp", "rln", "rcm", "rcm", "rln", "rlp", "rcm"]
BAR = 5.0
for index, kind in enumerate(LOAD_ROW):
    length, bottom_net, top_net = LOADS[kind]
    x = CENTER + (index - (len(LOAD_ROW) - 1) / 2) * (BAR + 1.0)
    place(pcell("rppd", w=f"{BAR:g}u", l=f"{length:g}u"), x - BAR / 2, LOAD_BOTTOM)
    bottom_terminal, top_terminal = LOAD_BOTTOM - 0.28, LOAD_BOTTOM + length + 0.28
    terminal(x, bottom_terminal, BAR)
    if kind == "rcm":
        vline(M4, x - 1.5, bottom_terminal, tap("x", bottom_net, x - 1.5, 3), 0.6)
    else:
        vline(M4, x, tap("high", bottom_net, x, 3), bottom_terminal, 0.6)
    vline(M1, x + 1.0, top_terminal, tap("x", top_net, x + 1.0, 0), 0.6)

vline(M4, rcb_x, rcb_bottom + 1.6 + 0.28, tap("x", "vcc", rcb_x, 3), 0.6)

# level shift dividers, outside the follower ends
# Each upper leg goes down to its collector track, each lower leg down past the npn row to its
# follower's emitter track.
SHIFT = [  # x, length, bottom net and channel, top net
    (-8.0, 11.4, ("cp", "high"), "outp"), (-5.0, 3.5, ("ep", "low"), "outp"),
    (LAST + 8.0, 11.4, ("cn", "high"), "outn"), (LAST + 5.0, 3.5, ("en", "low"), "outn"),
]
for x, length, (bottom_net, channel), top_net in SHIFT:
    place(pcell("rppd", w="2u", l=f"{length:g}u"), x - 1.0, LOAD_BOTTOM)
    bottom_terminal, top_terminal = LOAD_BOTTOM - 0.28, LOAD_BOTTOM + length + 0.28
    via(x, bottom_terminal, 0, 3)
    vline(M4, x, tap(channel, bottom_net, x, 3), bottom_terminal, 0.4)
    vline(M1, x, top_terminal, tap("y", top_net, x, 0), 0.4)

# reference filter resistor, left of the MOS row
rf_x, rf_bottom = -20.0, MOS_TOP - 8.0
place(pcell("rppd", w="10u", l="3.2u"), rf_x - 5.0, rf_bottom)
vline(M1, rf_x, rf_bottom + 3.2 + 0.28, tap("low", "reff", rf_x, 0), 0.6)
vline(M1, rf_x, tap("z", "ref", rf_x, 0), rf_bottom - 0.28, 0.6)

# MOS row: follower sinks, bias diodes and the tail
# Drains on nets of channel low go up on Metal4; the others, gates and sources go down.
MOS = [  # x, width, fingers, drain, gate
    (1.0, 32, 4, "ep", "ib"), (7.0, 5, 1, "ih", "ih"), (10.0, 1.12, 1, "ih", "ib"), (13.0, 4, 1, "ib", "ib"),
    (CENTER - 8.88, 405, 20, "tail", "ih"), (LAST - 3.0, 32, 4, "en", "ib"),
]
for x, width, fingers, drain, gate in MOS:
    height = width / fingers
    bottom = MOS_TOP - height
    place(pcell("nmosHV", w=f"{width:g}u", l="0.5u", ng=str(fingers)), x, bottom)
    strips = [x + 0.15 + 0.88 * k for k in range(fingers + 1)]
    gates_right = x + 0.34 + 0.88 * (fingers - 1) + 0.5
    box(POLY, x + 0.34, bottom - 0.6, gates_right, bottom - 0.1)
    for k in range(fingers):
        gate_x = x + 0.59 + 0.88 * k
        box(CONT, gate_x - 0.08, bottom - 0.43, gate_x + 0.08, bottom - 0.27)
    box(M1, x + 0.34, bottom - 0.5, gates_right, bottom - 0.2)
    vline(M1, x + 0.59, tap("z", gate, x + 0.59, 0), bottom - 0.3, 0.3)

    source_y, drain_y = bottom + 0.4, MOS_TOP - 0.4
    sources, drains = strips[0::2], strips[1::2]
    for strip in sources:
        via(strip, source_y, 0, 1)
    for strip in drains:
        via(strip, drain_y, 0, 1)
    hline(M2, sources[0] - 0.2, sources[-1] + 0.2, source_y, 0.4)
    hline(M2, drains[0] - 0.2, drains[-1] + 0.2, drain_y, 0.4)
    for strip in sources[::4]:
        via(strip, source_y, 1, 2)
        vline(M3, strip, tap("z", "gnd", strip, 2), source_y, 0.4)
    if drain in TRACKS["low"]:
        # The tail's links to its track keep clear of the emitter stubs that land there.
        links = [s for s in drains if min(abs(s - e) for e in emitter_xs) > 0.8][::2] or drains[:1]
        for strip in links:
            via(strip, drain_y, 1, 3)
            vline(M4, strip, drain_y, tap("low", drain, strip, 3), 0.4)
    else:
        via(drains[0], drain_y, 1, 2)
        vline(M3, drains[0], tap("z", drain, drains[0], 2), drain_y, 0.4)


def strap(plate, top_channel, top_net, x):
    """TopMetal1 from a capacitor's top plate to a Metal2 track."""
    y = tap(top_channel, top_net, x, 4)
    place(via_m5_tm1, x, y)
    if y < plate.bottom:
        vline(TM1, x, y - 0.82, plate.bottom + 1.0, 1.64)
    else:
        vline(TM1, x, plate.top - 1.0, y + 0.82, 1.64)


def feed(left, bottom, side, channel, net, x):
    """Metal4 from a track to the edge of a capacitor's Metal5 plate."""
    y = TRACKS[channel][net]
    edge = bottom - 0.3 if y < bottom else bottom + side + 0.3
    vline(M4, x, tap(channel, net, x, 3), edge, 0.6)
    via(x, edge, 3, 4)


def capacitor(left, bottom, side):
    cell = pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    place(cell, left, bottom)
    return layout.cell(cell).dbbox_per_layer(layout.layer(*TM1)).moved(left, bottom)


# level shift capacitors above the dividers, top plates on the collectors
SHIFT_SIDE = 36.5
shift_bottom = TRACKS["y"]["outp"] + 2.6
for left, net, collector, strap_x, feed_x in [
    (-10.0, "outp", "cp", -2.0, -6.5),
    (2 * CENTER + 10.0 - SHIFT_SIDE, "outn", "cn", 2 * CENTER + 2.0, 2 * CENTER + 6.5),
]:
    plate = capacitor(left, shift_bottom, SHIFT_SIDE)
    feed(left, shift_bottom, SHIFT_SIDE, "y", net, feed_x)
    strap(plate, "high", collector, strap_x)

# reference filter capacitors below channel z, one Metal5 plate and joined top plates
FILTER_SIDE = 51.6
FILTER_PITCH = 54.0
filter_left, filter_top = -14.0, TRACKS["z"]["ref"] - 3.0
plates = []
for column in range(2):
    for row in range(2):
        plates.append(capacitor(filter_left + column * FILTER_PITCH,
                                filter_top - FILTER_SIDE - row * FILTER_PITCH, FILTER_SIDE))
box(M5, filter_left - 0.6, filter_top - FILTER_SIDE - FILTER_PITCH - 0.6,
    filter_left + FILTER_PITCH + FILTER_SIDE + 0.6, filter_top + 0.6)
for row in range(2):
    y = filter_top - FILTER_SIDE / 2 - row * FILTER_PITCH
    hline(TM1, filter_left + FILTER_SIDE - 1.0, filter_left + FILTER_PITCH + 1.0, y, 4.0)
vline(TM1, filter_left + FILTER_SIDE / 2, filter_top - FILTER_PITCH - 1.0, filter_top - FILTER_SIDE + 1.0, 4.0)
strap(plates[0], "low", "reff", filter_left + 0.82)
for x in (18.0, 44.0, 56.0):
    feed(filter_left, filter_top - FILTER_SIDE - FILTER_PITCH, FILTER_SIDE + FILTER_PITCH, "z", "gnd", x)

# bias capacitors right of the MOS row
for left, net in [(CENTER + 15.0, "ih"), (CENTER + 27.0, "ib")]:
    bottom = MOS_TOP - 12.0
    plate = capacitor(left, bottom, 10.0)
    strap(plate, "z", net, plate.left + 0.82)
    feed(left, bottom, 10.0, "z", "gnd", left + 7.0)

# cascode base capacitor, right of the multiplier resistors
CBASE_SIDE = 20.0
cbase_left = rmb_right[0] + 4.0
plate = capacitor(cbase_left, TRACKS["mid"]["cbase"] + 2.6, CBASE_SIDE)
strap(plate, "mid", "cbase", plate.left + 0.82)
feed(cbase_left, TRACKS["mid"]["cbase"] + 2.6, CBASE_SIDE, "low", "gnd", cbase_left + 12.0)

# ground between channels low and z, beside the tail's sink
vline(M4, LAST + 2.5, tap("z", "gnd", LAST + 2.5, 3), tap("low", "gnd", LAST + 2.5, 3), 0.6)

# substrate taps under the ground tracks
# The one below the tail's middle keeps every part of the tail's N+ Activ within 20 um of a tie
# (LU.b); the npn rows' own substrate rings cover only its upper part.
for channel, x in [("low", 3.0), ("low", LAST - 2 * PITCH + 3.0), ("z", -2.0), ("z", CENTER),
                   ("z", 2 * CENTER)]:
    y = TRACKS[channel]["gnd"]
    place(pcell("ptap1", w="1u", l="1u"), x - 0.5, y - 0.5)
    via(x, y, 0, 1)
    taps[(channel, "gnd")].append(x)

# tracks
for (channel, net), xs in taps.items():
    hline(M2, min(xs) - 0.4, max(xs) + 0.4, TRACKS[channel][net], WIDE.get(net, 0.6))

# pins
PINS = [("t", "low"), ("ref", "z"), ("cp", "high"), ("cn", "high"), ("outp", "y"), ("outn", "y"),
        ("vcc", "x"), ("gnd", "z"), ("ih", "z"), ("ib", "z")]
for net, channel in PINS:
    x, y = min(taps[(channel, net)]), TRACKS[channel][net]
    box((M2[0], 2), x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    top.shapes(layout.layer(M2[0], 25)).insert(pya.DText(net, x, y))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)

# picture for the documentation: klayout -zz -rd png=doc/converter-layout.png -r layout/converter.py
if globals().get("png"):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(OUTPUT, "sg13g2")
    view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
    shown = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 800, 1000, 0, 0, 0, pya.DBox(), False)
