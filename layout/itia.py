# itia layout: klayout -zz -rd output=build/gds/itia.gds -r layout/itia.py
import os

import pya

# The kit's PCells load only inside KLayout, which passes -rd values in as globals.
OUTPUT = globals().get("output", "build/gds/itia.gds")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("itia")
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
    """Cuts and 0.4 um pads from metal index low to high (0 is Metal1)."""
    for level in range(low, high + 1):
        box(METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for level in range(low, high):
        box(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def place(cell_index, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell_index, pya.DTrans(rotation, False, x, y)))


def pcell(name, **parameters):
    return layout.add_pcell_variant(library, library.layout().pcell_id(name), parameters)


def label(layer, x, y, text):
    box((layer[0], 2), x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    top.shapes(layout.layer(layer[0], 25)).insert(pya.DText(text, x, y))


# the kit's fixed one-emitter npn13G2
kit_cells = pya.Layout()
kit_cells.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit_cells.cell("npn13G2"))
via_m5_tm1 = pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                   vt1_columns=1, vt1_rows=1)

# floorplan, from the bottom up
# z: ground, bias and feedback tracks; the sink and RF band; a: below the input row;
# input row; upper: between the two npn rows; second row; w: below the load resistors;
# load resistor row; x: above it.
PITCH = 5.8
# IN, T and the tap take the track next to their row, with an empty track beside them.
TRACKS = {  # first track, pitch, nets
    "a": (-4.4, -1.2, ["in", "", "gnd", "inr", "tap", "f", "tapr", "fr"]),
    "upper": (4.6, 1.4, ["tap", "", "tapr", "c1", "f", "c1r", "fr", "vcas", "c6", "c6r"]),
}


def last_track(channel):
    start, pitch, nets = TRACKS[channel]
    return start + pitch * (len(nets) - 1)


FEEDBACK_TOP = MOS_TOP = last_track("a") - 2.4
TRACKS["z"] = (MOS_TOP - 8.0, -1.2, ["gnd", "ih", "fb", "fbr"])
ROW2_Y = last_track("upper") + 4.6
TRACKS["w"] = (ROW2_Y + 4.4, 1.2, ["t", "", "ref", "c6", "c6r", "gnd"])
LOAD_BOTTOM = last_track("w") + 1.5
TRACKS["x"] = (LOAD_BOTTOM + 6.7, 1.2, ["lt", "tap", "tapr", "vcc", "ltr"])
WIDE = {"gnd": 1.0, "f": 0.9, "c6": 0.9, "vcc": 0.8}
taps = {}


def track_y(channel, net):
    start, pitch, nets = TRACKS[channel]
    return start + pitch * nets.index(net)


def tap(channel, net, x, level):
    """A stub on metal index level that ends on the track gets its via stack to Metal2."""
    y = track_y(channel, net)
    taps.setdefault((channel, net), []).append(x)
    if level != 1:
        via(x, y, min(level, 1), max(level, 1))
    return y


def dummy_tie(x, y):
    """Collector, base and emitter of a dummy npn on one net, so that LVS drops it.

    The Metal1 bar starts 0.22 um right of the cell's 0.7 um wide emitter strip, the space that
    Metal1 needs beside a line wider than 0.3 um over a run of more than 1 um (M1.e). The via
    from the emitter's Metal2 lies in the bar.
    """
    box(M1, x + 0.57, y - 1.2, x + 0.97, y + 1.2)
    via(x + 0.77, y, 0, 1)


# input row
# The stage's units sit in the middle, so that IN and the tap stay short, and the replica's units
# are split between both ends, mirrored, so that both sets share one centroid. Every unit's
# emitter goes down to ground.
STAGE_ROW1 = ["q5", "q1", "q5", "q1", "q3", "q4", "q4", "q3", "q1", "q5", "q1", "q5"]
REPLICA_ROW1 = ["r5", "r1", "r3", "r5", "r1", "r3"]
ROW1 = ["dummy"] + REPLICA_ROW1 + STAGE_ROW1 + REPLICA_ROW1[::-1] + ["dummy"]
ROW1_NETS = {  # collector, base
    "q1": ("c1", "in"), "q3": ("tap", "in"), "q4": ("tap", "in"), "q5": ("f", "in"),
    "r1": ("c1r", "inr"), "r3": ("tapr", "inr"), "r5": ("fr", "inr"),
}
CENTER = PITCH * (len(ROW1) - 1) / 2

for index, kind in enumerate(ROW1):
    x = index * PITCH
    place(npn.cell_index(), x, 0)
    if kind == "dummy":
        dummy_tie(x, 0)
        vline(M1, x - 0.5, tap("a", "gnd", x - 0.5, 0), -1.05, 0.4)
        continue
    collector, base = ROW1_NETS[kind]
    vline(M1, x - 0.5, 1.05, tap("upper", collector, x - 0.5, 0), 0.4)
    vline(M1, x - 0.5, tap("a", base, x - 0.5, 0), -1.05, 0.4)
    via(x + 0.5, 0, 1, 2)
    vline(M3, x + 0.5, tap("a", "gnd", x + 0.5, 2), 0, 0.4)

# second row: cascodes and followers
# The followers are turned half a turn, so that every net on T (Q2 collectors, Q6 bases) sits
# above the row and T stays in one short track.
REPLICA_ROW2 = ["r6", "r2", "r6", "r2"]
ROW2 = ["dummy"] + REPLICA_ROW2 + ["q6", "q2", "q6", "q2", "q2", "q6", "q2", "q6"] + REPLICA_ROW2[::-1] + ["dummy"]
ROW2_NETS = {  # net above the row, net below the row, emitter; turned
    "q2": ("t", "vcas", "c1", False), "r2": ("ref", "vcas", "c1r", False),
    "q6": ("t", "c6", "f", True), "r6": ("ref", "c6r", "fr", True),
}
for index, kind in enumerate(ROW2):
    x = CENTER + (index - (len(ROW2) - 1) / 2) * PITCH
    if kind == "dummy":
        place(npn.cell_index(), x, ROW2_Y)
        dummy_tie(x, ROW2_Y)
        vline(M1, x - 0.5, ROW2_Y + 1.05, tap("w", "gnd", x - 0.5, 0), 0.4)
        continue
    above, below, emitter, turned = ROW2_NETS[kind]
    place(npn.cell_index(), x, ROW2_Y, 2 if turned else 0)
    vline(M1, x - 0.5, ROW2_Y + 1.05, tap("w", above, x - 0.5, 0), 0.4)
    vline(M1, x - 0.5, tap("upper", below, x - 0.5, 0), ROW2_Y - 1.05, 0.4)
    via(x + 0.5, ROW2_Y, 1, 2)
    vline(M3, x + 0.5, tap("upper", emitter, x + 0.5, 2), ROW2_Y, 0.4)

# load resistor row
# The stage's loads in the middle, the replica's at both ends, as in the npn rows.
LOADS = {  # width, length, bottom net, top net
    "rl1": (2.0, 5.04, "t", "lt"), "rl2": (1.0, 3.12, "t", "tap"), "rc6": (1.0, 2.93, "c6", "vcc"),
    "rl1r": (2.0, 5.04, "ref", "ltr"), "rl2r": (1.0, 3.12, "ref", "tapr"), "rc6r": (1.0, 2.93, "c6r", "vcc"),
    "dummy": (2.0, 5.04, "gnd", "gnd"),
}
STAGE_LOADS = ["rl1", "rl2", "rc6", "rl1", "rl2", "rc6"]
REPLICA_LOADS = ["rl1r", "rl2r", "rc6r", "rl1r", "rl2r", "rc6r"]
LOAD_ROW = (["dummy"] + REPLICA_LOADS + STAGE_LOADS + STAGE_LOADS[::-1] + REPLICA_LOADS[::-1] + ["dummy"])
RESISTOR_PITCH = 3.4
# The strap from T to the bypass's top plate comes down between two load bars.
TAP_BYPASS_LEFT = CENTER - 10.0 - RESISTOR_PITCH / 2

for index, kind in enumerate(LOAD_ROW):
    width, length, bottom_net, top_net = LOADS[kind]
    x = CENTER + (index - (len(LOAD_ROW) - 1) / 2) * RESISTOR_PITCH
    place(pcell("rppd", w=f"{width:g}u", l=f"{length:g}u"), x - width / 2, LOAD_BOTTOM)
    bottom_terminal, top_terminal = LOAD_BOTTOM - 0.28, LOAD_BOTTOM + length + 0.28
    via(x, bottom_terminal, 0, 3)
    vline(M4, x, tap("w", bottom_net, x, 3), bottom_terminal, 0.4)
    if kind == "dummy":
        box(M1, x - width / 2 + 0.02, bottom_terminal, x + width / 2 - 0.02, top_terminal)
    else:
        vline(M1, x, top_terminal, tap("x", top_net, x, 0), 0.3)

# replica supply resistor, above channel x and left of the tap bypass
# It carries the stage's whole current, so each terminal gets three feeds.
RLR_WIDTH = 32.0
rlr_x, rlr_bottom = TAP_BYPASS_LEFT - 3.0 - RLR_WIDTH, last_track("x") + 2.4
place(pcell("rsil", w=f"{RLR_WIDTH:g}u", l="3.1u"), rlr_x, rlr_bottom)
for offset in (1.0, 7.0, 13.0):
    vline(M1, rlr_x + offset, tap("x", "ltr", rlr_x + offset, 0), rlr_bottom - 0.2, 0.3)
for offset in (7.0, 19.0, 31.0):
    via(rlr_x + offset, rlr_bottom + 3.3, 0, 2)
    vline(M3, rlr_x + offset, tap("x", "vcc", rlr_x + offset, 2), rlr_bottom + 3.3, 0.4)

# feedback resistors, below the IN devices
FEEDBACK = {"rf": (0.5, 2.0, "in", "fb"), "rfr": (0.5, 2.0, "inr", "fbr"), "dummy": (0.5, 2.0, "gnd", "gnd")}
FEEDBACK_ROW = ["dummy", "rfr", "rfr", "rf", "rf", "rf", "rf", "rfr", "rfr", "dummy"]
# The row is centred on an emitter stub of the input row, and its 2.2 um pitch keeps the RF via
# stacks on IN at least 1.1 um from every emitter stub crossing IN.
FEEDBACK_PITCH = 2.2
FEEDBACK_CENTER = CENTER + PITCH / 2 + 0.5
for index, kind in enumerate(FEEDBACK_ROW):
    width, length, top_net, bottom_net = FEEDBACK[kind]
    x = FEEDBACK_CENTER + (index - (len(FEEDBACK_ROW) - 1) / 2) * FEEDBACK_PITCH
    place(pcell("rppd", w=f"{width:g}u", l=f"{length:g}u"), x - width / 2, FEEDBACK_TOP - length)
    top_terminal, bottom_terminal = FEEDBACK_TOP + 0.28, FEEDBACK_TOP - length - 0.28
    vline(M1, x, tap("z", bottom_net, x, 0), bottom_terminal, 0.3)
    if kind == "dummy":
        box(M1, x - width / 2 + 0.02, bottom_terminal, x + width / 2 - 0.02, top_terminal)
    else:
        via(x, top_terminal, 0, 3)
        vline(M4, x, top_terminal, tap("a", top_net, x, 3), 0.4)

# current sinks, diode and tap resistors beside the feedback resistors, the stage's on the left
# and the replica's on the right, each tap resistor nearest the middle
# Drains and the resistors' tops go up to channel a on Metal4; gates, sources and the resistors'
# bottoms go down to channel z.
STAGE_SINKS_X = CENTER - 30.0
TAP_RESISTOR = (1.0, 7.3)  # width, length
SINK_GROUPS = [  # first x, then width, fingers, drain, gate of each sink, or the net of a tap resistor
    (STAGE_SINKS_X, [(4, 1, "ih", "ih"), (20, 4, "f", "ih"), "tap"]),
    (FEEDBACK_CENTER + 12.5, ["tapr", (20, 4, "fr", "ih")]),
]
for x, group in SINK_GROUPS:
    for entry in group:
        if isinstance(entry, str):
            width, length = TAP_RESISTOR
            middle = x + width / 2
            place(pcell("rppd", w=f"{width:g}u", l=f"{length:g}u"), x, MOS_TOP - length)
            top_terminal, bottom_terminal = MOS_TOP + 0.28, MOS_TOP - length - 0.28
            via(middle, top_terminal, 0, 3)
            vline(M4, middle, top_terminal, tap("a", entry, middle, 3), 0.4)
            box(M1, x + 0.02, tap("z", "gnd", middle, 0), x + width - 0.02, bottom_terminal)
            x += width + 3.0
            continue
        width, fingers, drain, gate = entry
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
        for k, strip in enumerate(strips):
            via(strip, source_y if k % 2 == 0 else drain_y, 0, 1)
        hline(M2, strips[0] - 0.2, strips[-1 if fingers % 2 == 0 else -2] + 0.2, source_y, 0.4)
        hline(M2, strips[1] - 0.2, strips[-1 if fingers % 2 == 1 else -2] + 0.2, drain_y, 0.4)
        via(strips[0], source_y, 1, 2)
        vline(M3, strips[0], tap("z", "gnd", strips[0], 2), source_y, 0.4)
        if drain == gate:
            via(strips[1], drain_y, 1, 2)
            vline(M3, strips[1], tap("z", drain, strips[1], 2), drain_y, 0.4)
        else:
            via(strips[1], drain_y, 1, 3)
            vline(M4, strips[1], drain_y, tap("a", drain, strips[1], 3), 0.4)
        x += 0.88 * fingers + 0.3 + 3.0

# MIM capacitors, top plate first as in the schematic
# The tap bypass sits above channel x, its top plate strapped down across the load row to T in
# channel w. The bias capacitors sit below channel z.
CAPACITORS = [  # left, bottom, side, top net and channel, bottom net and channel
    (TAP_BYPASS_LEFT, last_track("x") + 2.0, 20.0, ("t", "w"), ("tap", "x")),
    (STAGE_SINKS_X - 11.0, last_track("z") - 12.2, 10.0, ("ih", "z"), ("gnd", "z")),
]
for left, bottom, side, (top_net, top_channel), (bottom_net, bottom_channel) in CAPACITORS:
    capacitor = pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    place(capacitor, left, bottom)
    plate = layout.cell(capacitor).dbbox_per_layer(layout.layer(*TM1)).moved(left, bottom)
    feed_x = left + 0.7 * side
    feed_y = track_y(bottom_channel, bottom_net)
    if bottom <= feed_y <= bottom + side:
        tap(bottom_channel, bottom_net, feed_x, 4)
    else:
        edge = bottom - 0.3 if feed_y < bottom else bottom + side + 0.3
        vline(M4, feed_x, tap(bottom_channel, bottom_net, feed_x, 3), edge, 0.6)
        via(feed_x, edge, 3, 4)
    strap_x = plate.left + 0.82
    strap_y = tap(top_channel, top_net, strap_x, 4)
    place(via_m5_tm1, strap_x, strap_y)
    if strap_y < plate.bottom:
        vline(TM1, strap_x, strap_y - 0.82, plate.bottom + 1.0, 1.64)
    else:
        vline(TM1, strap_x, plate.top - 1.0, strap_y + 0.82, 1.64)

# feedback capacitor below channel z, its bottom plate on FB and its top plate strapped on
# TopMetal1 up to IN in channel a, at the x of an RF bar whose via stacks both ends share
CF_SIDE = 1.8
cf_x = FEEDBACK_CENTER - 0.5 * FEEDBACK_PITCH
cf_left, cf_bottom = cf_x - CF_SIDE / 2, last_track("z") - 4.0
place(pcell("cmim", w=f"{CF_SIDE:g}u", l=f"{CF_SIDE:g}u"), cf_left, cf_bottom)
cf_edge = cf_bottom + CF_SIDE + 0.3
vline(M4, cf_x, tap("z", "fb", cf_x, 3), cf_edge, 0.6)
via(cf_x, cf_edge, 3, 4)
cf_strap_y = tap("a", "in", cf_x, 4)
place(via_m5_tm1, cf_x, cf_strap_y)
vline(TM1, cf_x, cf_bottom + 0.07, cf_strap_y + 0.82, 1.64)

# links between channels on Metal4
# Those across the input row keep 0.8 um off the second row's cell centres, where its
# emitter stubs come down on Metal3.
# Those through the load row and channel w run midway between two load bars. The tapr link
# across the input row shares its x with the one up through the load row, so that their via
# stacks on the upper channel merge.
LINKS = [  # net, lower channel, upper channel, x
    ("f", "a", "upper", 10 * PITCH - 0.8), ("tap", "a", "upper", 11 * PITCH - 0.8),
    ("tapr", "a", "upper", CENTER + 9 * RESISTOR_PITCH), ("fr", "a", "upper", 19 * PITCH - 0.8),
    ("tap", "upper", "x", CENTER - 2 * RESISTOR_PITCH), ("c6", "upper", "w", CENTER - 7 * RESISTOR_PITCH),
    ("tapr", "upper", "x", CENTER + 9 * RESISTOR_PITCH), ("c6r", "upper", "w", CENTER + 10 * RESISTOR_PITCH),
    ("gnd", "a", "w", -5.0), ("gnd", "z", "a", -6.5),
]
for net, low, high, x in LINKS:
    vline(M4, x, tap(low, net, x, 3), tap(high, net, x, 3), 0.6)

# substrate taps under the ground tracks
for channel, x in [("a", -2.0), ("a", (len(ROW1) - 1) * PITCH + 2.0), ("w", CENTER - 42.0),
                   ("w", CENTER + 42.0), ("z", STAGE_SINKS_X - 2.0), ("z", FEEDBACK_CENTER + 28.0)]:
    y = track_y(channel, "gnd")
    place(pcell("ptap1", w="1u", l="1u"), x - 0.5, y - 0.5)
    via(x, y, 0, 1)
    taps[(channel, "gnd")].append(x)

# tracks
for (channel, net), xs in taps.items():
    hline(M2, min(xs) - 0.4, max(xs) + 0.4, track_y(channel, net), WIDE.get(net, 0.6))

# pins
PINS = [("in", "a"), ("t", "w"), ("ref", "w"), ("lt", "x"), ("f", "upper"), ("fb", "z"), ("fr", "upper"),
        ("fbr", "z"), ("vcc", "x"), ("gnd", "a"), ("ih", "z"), ("vcas", "upper")]
for net, channel in PINS:
    label(M2, min(taps[(channel, net)]), track_y(channel, net), net)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)

# picture for the documentation: klayout -zz -rd png=doc/itia-layout.png -r layout/itia.py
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
    view.save_image_with_options(png, 1000, 760, 0, 0, 0, pya.DBox(), False)
