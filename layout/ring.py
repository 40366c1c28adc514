import os

import pya

UNITS = 4
FIXED_CAP = 3.6
BANK_CAPS = [(4.8, 4.8), (4.8, 9.6), (9.6, 9.6), (9.6, 19.2)]
SWITCHES = [(5.0, 1), (10.0, 2), (20.0, 4), (40.0, 8)]
PULL_UP = ("pmos", 0.15, 2.0)
FINE = ("pmosHV", 26.0, 0.4, 4)
LOAD = (1.0, 42.0)
TAIL_CHUNK = (18.0, 2.0, 3)
REFERENCE = (6.0, 2.0, 1)
TAIL_ORDER = [[2, 3, 1, 1, 0, 2, 0, 1, 3, 0], [0, 3, 2, 1, 0, 3, 2, 3, 1, 2]]
NODE_WIDTH = 22.0
RIGHT = 4 * NODE_WIDTH + 2.0
OUTPUT_WIDTH = 0.3
INNER, OUTER = 1.9, 3.0
EDGE = {net: -1.5 - 1.3 * index for index, net in
        enumerate(["vss", "vdda", "vddl", "ctl", "bank0", "bank1", "bank2", "bank3", "tail_gate", "ibias"])}
LOGIC = [("nmos", 0.5, 1, "en", "vss", "en_b"), ("nmos", 1.0, 1, "en", "tail_gate", "ibias"),
         ("nmos", 1.0, 1, "en_b", "vss", "tail_gate")]
LOGIC += [("nmos", 0.5, 1, f"band{bit}", "vss", f"bank{bit}_b") for bit in range(4)]
LOGIC += [("nmos", 2.0, 2, f"bank{bit}_b", "vss", f"bank{bit}") for bit in range(4)]
LOGIC += [("pmos", 1.0, 1, "en", "vddl", "en_b"), ("pmos", 1.0, 1, "en_b", "tail_gate", "ibias")]
LOGIC += [("pmos", 1.0, 1, f"band{bit}", "vddl", f"bank{bit}_b") for bit in range(4)]
LOGIC += [("pmos", 4.0, 2, f"bank{bit}_b", "vddl", f"bank{bit}") for bit in range(4)]
LOGIC_NETS = ["vss", "vddl", "en", "en_b", "ibias", "tail_gate"] + [f"band{bit}" for bit in range(4)] + \
    [f"bank{bit}_b" for bit in range(4)] + [f"bank{bit}" for bit in range(4)]
PAIR_ORDER = ["abba", "baab"] if UNITS == 4 else ["ab", "ba"]

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0), "psd": (14, 0),
          "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
          "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
KIT_NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def hwire(cell, layer, x1, x2, y, width):
    rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width):
    rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


def label(cell, layer, text, x, y):
    number = LAYERS[layer][0]
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))


def device(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, mirror, snap(x), snap(y))))


def via(cell, x, y, bottom, top):
    """Square 0.4 um pads and one cut on each level, which keeps every pad above the minimum area."""
    levels = METALS.index(top) - METALS.index(bottom)
    for offset in range(levels + 1):
        rect(cell, METALS[METALS.index(bottom) + offset], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for offset in range(levels):
        cut = "v" + str(METALS.index(bottom) + offset + 1)
        rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def top_via(cell, x, y):
    place(cell, device("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                       vt1_columns=2, vt1_rows=2), x, y)


def shapes_of(child, layer):
    found = []
    for shape in child.begin_shapes_rec(layout.layer(*LAYERS[layer])):
        box = shape.shape().dbbox().transformed(shape.dtrans())
        found.append(box)
    return sorted(found, key=lambda box: box.left)


def mos(cell, kind, w, l, ng, x, y):
    """A PCell transistor with its gates strapped below and its sources and drains on M2 bars above.

    Returns the gate bar (M1) and the source and drain bars (M2) as (x1, x2, y). The lv pMOS PCell
    draws each Metal1 stripe twice, so stripes are taken once per x."""
    child = device(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    place(cell, child, x, y)
    stripes = {round(box.center().x, 3): box for box in shapes_of(child, "m1") if box.height() > 0.2}
    stripes = [stripes[key] for key in sorted(stripes)]
    gates = shapes_of(child, "poly")
    rect(cell, "poly", x + gates[0].left - 0.1, y - 0.6, x + gates[-1].right + 0.1, y - 0.1)
    contacts = [x + (gate.left + gate.right) / 2 for gate in gates]
    for cx in contacts:
        rect(cell, "cont", cx - 0.08, y - 0.48, cx + 0.08, y - 0.32)
    gate = (contacts[0] - 0.2, contacts[-1] + 0.2, y - 0.4)
    hwire(cell, "m1", gate[0], gate[1], gate[2], 0.26)
    top = y + max(box.top for box in stripes)
    bars = {}
    for parity, name, height in ((0, "s", 0.6), (1, "d", 1.4)):
        picked = [x + (box.left + box.right) / 2 for box in stripes[parity::2]]
        for sx in picked:
            vwire(cell, "m1", sx, top - 0.1, top + height, 0.16)
            via(cell, sx, top + height, "m1", "m2")
        bars[name] = (picked[0] - 0.2, picked[-1] + 0.2, top + height)
        hwire(cell, "m2", bars[name][0], bars[name][1], bars[name][2], 0.4)
    return {"g": gate, **bars}


def tap(cell, kind, x, y):
    place(cell, device(kind, w="1u", l="1u"), x, y)
    return x + 0.5, y + 0.5


def node_load():
    """One ring node: load resistor, fine pMOS, fixed MIM and the switched bank with its pull-ups."""
    cell = layout.create_cell("node_load")
    width = NODE_WIDTH

    # bottom rails
    rails = {"vss": (1.5, 2.0), "bank0": (3.3, 0.4), "bank1": (4.1, 0.4), "bank2": (4.9, 0.4),
             "bank3": (5.7, 0.4), "vddl": (6.5, 0.6)}
    for y, thickness in rails.values():
        hwire(cell, "m3", 0, width, y, thickness)

    # switches and pull-ups
    columns = [1.2, 5.4, 9.6, 13.8]
    switch_y, pull_y = 8.6, 16.2
    bank_x = []
    for bit, ((w, ng), cx) in enumerate(zip(SWITCHES, columns)):
        switch = mos(cell, "nmos", w, 0.13, ng, cx, switch_y)
        pull = mos(cell, PULL_UP[0], PULL_UP[1], PULL_UP[2], 1, cx, pull_y)
        gate_x = cx - 0.65
        bx = cx + 2.2
        bank_x.append(bx)
        sx = switch["s"][0] + 0.2
        hwire(cell, "m1", gate_x, switch["g"][1], switch["g"][2], 0.26)
        hwire(cell, "m1", gate_x, pull["g"][1], pull["g"][2], 0.26)
        vwire(cell, "m4", gate_x, rails[f"bank{bit}"][0], pull["g"][2], 0.3)
        via(cell, gate_x, rails[f"bank{bit}"][0], "m3", "m4")
        via(cell, gate_x, switch["g"][2], "m1", "m4")
        via(cell, gate_x, pull["g"][2], "m1", "m4")
        hwire(cell, "m2", min(switch["d"][0], bx), max(switch["d"][1], bx), switch["d"][2], 0.4)
        hwire(cell, "m2", min(pull["d"][0], bx), pull["d"][1], pull["d"][2], 0.4)
        via(cell, bx, switch["d"][2], "m2", "m4")
        via(cell, bx, pull["d"][2], "m2", "m4")
        vwire(cell, "m4", sx, rails["vss"][0], switch["s"][2], 0.3)
        via(cell, sx, rails["vss"][0], "m3", "m4")
        via(cell, sx, switch["s"][2], "m2", "m4")
        hwire(cell, "m2", pull["s"][0], pull["s"][1] + 0.5, pull["s"][2], 0.4)
    source_y = pull["s"][2]
    ntap = tap(cell, "ntap1", 19.4, pull_y - 0.35)
    rect(cell, "nwell", columns[0] - 0.35, pull_y - 0.75, 20.65, pull_y + 1.0)
    rect(cell, "psd", columns[0] - 0.18, pull_y - 0.225, columns[-1] + 2.92, pull_y + 0.525)
    vwire(cell, "m1", ntap[0], ntap[1], source_y, 0.4)
    hwire(cell, "m2", columns[0], ntap[0], source_y, 0.4)
    via(cell, ntap[0], source_y, "m1", "m2")
    vwire(cell, "m4", 20.9, rails["vddl"][0], source_y, 0.3)
    hwire(cell, "m2", ntap[0], 20.9, source_y, 0.4)
    via(cell, 20.9, rails["vddl"][0], "m3", "m4")
    via(cell, 20.9, source_y, "m2", "m4")
    for px in (3.0, 7.2, 11.4):
        ptap = tap(cell, "ptap1", px, rails["vss"][0] - 0.5)
        via(cell, ptap[0], ptap[1], "m1", "m3")

    # bank and fixed capacitors, lsb nearest the switches
    y = pull_y + 3.4
    for bit, (w, l) in enumerate(BANK_CAPS):
        place(cell, device("cmim", w=f"{w:g}u", l=f"{l:g}u"), 0.9, y)
        bx = bank_x[bit]
        vwire(cell, "m4", bx, switch_y, y - 0.3, 0.3)
        if bx > 0.9 + w + 0.4:
            hwire(cell, "m5", 0.9 + w, bx + 0.2, y - 0.3, 0.6)
        via(cell, bx, y - 0.3, "m4", "m5")
        y += l + 1.9
    place(cell, device("cmim", w=f"{FIXED_CAP:g}u", l=f"{FIXED_CAP:g}u"), 0.9, y)
    via(cell, 0.9 + FIXED_CAP + 0.35, y, "m4", "m5")
    fixed_plate = (0.9 + FIXED_CAP + 0.35, y)
    land = y + FIXED_CAP + 2.3

    # top rails
    top_rails = {"vss": (land + 1.2, 0.8), "vdda": (land + 2.6, 1.2), "ctl": (land + 3.8, 0.4)}
    for rail_y, thickness in top_rails.values():
        hwire(cell, "m3", 0, width, rail_y, thickness)
    height = land + 4.4
    vwire(cell, "m4", fixed_plate[0], fixed_plate[1], top_rails["vss"][0], 0.3)
    via(cell, fixed_plate[0], top_rails["vss"][0], "m3", "m4")

    # load resistor, vdda at its lower end
    resistor_y = land - 6.6 - LOAD[1]
    place(cell, device("rsil", w=f"{LOAD[0]:g}u", l=f"{LOAD[1]:g}u"), 12.0, resistor_y)
    lower, upper = resistor_y - 0.2, resistor_y + LOAD[1] + 0.2
    via(cell, 12.5, lower, "m1", "m4")
    hwire(cell, "m4", 12.5, 13.8, lower, 0.4)
    vwire(cell, "m4", 13.8, lower, top_rails["vdda"][0], 0.4)
    via(cell, 13.8, top_rails["vdda"][0], "m3", "m4")
    via(cell, 12.5, upper, "m1", "m4")
    vwire(cell, "m4", 12.5, upper, land, 0.4)

    # fine pmos
    kind, w, l, ng = FINE
    hv_y = land - 1.4 - w / ng
    fine = mos(cell, kind, w, l, ng, 15.5, hv_y)
    ntap = tap(cell, "ntap1", 19.7, hv_y + 1.0)
    rect(cell, "nwell", 14.88, hv_y - 0.62, 21.35, hv_y + w / ng + 0.62)
    rect(cell, "tgo", 14.88, hv_y - 0.62, 21.35, hv_y + w / ng + 0.62)
    via(cell, ntap[0], ntap[1], "m1", "m4")
    vwire(cell, "m4", ntap[0], ntap[1], top_rails["vdda"][0], 0.4)
    via(cell, ntap[0], top_rails["vdda"][0], "m3", "m4")
    hwire(cell, "m2", fine["s"][0], 19.2, fine["s"][2], 0.4)
    via(cell, 19.2, fine["s"][2], "m2", "m4")
    vwire(cell, "m4", 19.2, fine["s"][2], top_rails["vdda"][0], 0.4)
    via(cell, 19.2, top_rails["vdda"][0], "m3", "m4")
    hwire(cell, "m1", 15.1, fine["g"][1], fine["g"][2], 0.26)
    via(cell, 15.1, fine["g"][2], "m1", "m4")
    vwire(cell, "m4", 15.1, fine["g"][2], top_rails["ctl"][0], 0.3)
    via(cell, 15.1, top_rails["ctl"][0], "m3", "m4")

    # node: capacitor top plates on TopMetal1, down to the node bar on M3 and the port on M4
    vwire(cell, "tm1", 3.0, 19.6, land, 2.1)
    top_via(cell, 3.0, land)
    via(cell, 3.0, land, "m3", "m5")
    hwire(cell, "m3", 3.0, fine["d"][1], land, 0.6)
    via(cell, 12.5, land, "m3", "m4")
    via(cell, fine["d"][1] - 0.2, land, "m2", "m3")
    vwire(cell, "m4", 3.0, land, height, 0.6)
    return cell, height


def npn_cell():
    source = pya.Layout()
    source.read(KIT + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(source.cell("npn13G2"))
    return cell


def stub(cell, x, y_from, y_to, track):
    """M2 stub from an npn13G2 terminal bar on M1 to its M3 track, narrow to clear the emitter's M2."""
    rect(cell, "v1", x - 0.095, y_from - 0.095, x + 0.095, y_from + 0.095)
    low, high = sorted((y_from, track))
    rect(cell, "m2", x - 0.1, low - 0.145, x + 0.1, high + 0.145)
    rect(cell, "v2", x - 0.095, track - 0.095, x + 0.095, track + 0.095)


def pair(cell, npn, units_x, y0, slots, tail_x):
    """A stage's two devices as interleaved units; slots gives the M4 column of each of its four nets.

    Each M3 track runs only from its column to its own units, because the p and n tracks of a
    stage lie 0.3 um apart and their coupling counts twice on a differential node."""
    tracks = {"ca": INNER, "cb": OUTER, "ba": -INNER, "bb": -OUTER}
    for row, order in enumerate(PAIR_ORDER):
        y = y0 + 7.11 * row
        for column, side in enumerate(order):
            x = units_x + 6.7 * column
            place(cell, npn, x, y)
            stub(cell, x, y + 1.13, y + tracks["c" + side], y + tracks["c" + side])
            stub(cell, x, y - 1.14, y + tracks["b" + side], y + tracks["b" + side])
        for net, offset in tracks.items():
            ends = [slots[net]] + [units_x + 6.7 * column for column, side in enumerate(order) if side == net[1]]
            hwire(cell, "m3", min(ends) - 0.3, max(ends) + 0.3, y + offset, 0.5)
            via(cell, slots[net], y + offset, "m3", "m4")
        hwire(cell, "m2", units_x, tail_x, y, 1.2)
        via(cell, tail_x, y, "m2", "m4")
    return y0 + 7.11 * (len(PAIR_ORDER) - 1)


def tail_row(cell, x, y, order, tails_y, vss_y, ibias_x):
    """One row of the tail mirror: half the reference, then chunks of the four tails in the given order."""
    w, l, ng = REFERENCE
    reference = mos(cell, "nmos", w, l, ng, x, y)
    via(cell, reference["s"][0] + 0.2, reference["s"][2], "m2", "m3")
    hwire(cell, "m1", ibias_x, reference["g"][1], reference["g"][2], 0.26)
    via(cell, ibias_x, reference["g"][2], "m1", "m4")
    hwire(cell, "m2", ibias_x, reference["d"][1], reference["d"][2], 0.4)
    via(cell, ibias_x, reference["d"][2], "m2", "m4")
    x += ng * (l + 0.38) + 0.3 + 0.9
    gate_start = x
    w, l, ng = TAIL_CHUNK
    for tail in order:
        chunk = mos(cell, "nmos", w, l, ng, x, y)
        dx = (chunk["d"][0] + chunk["d"][1]) / 2
        rect(cell, "m2", dx - 0.2, chunk["d"][2], dx + 0.2, tails_y[tail])
        via(cell, dx, tails_y[tail], "m2", "m3")
        for sx in (chunk["s"][0] + 0.2, chunk["s"][1] - 0.2):
            via(cell, sx, chunk["s"][2], "m2", "m3")
        x += ng * (l + 0.38) + 0.3 + 0.9
    hwire(cell, "m3", 0, x, vss_y, 0.4)
    hwire(cell, "m1", gate_start + 1.0, x - 0.9, y - 0.4, 0.26)
    return gate_start + 1.2, x


def logic(cell, y):
    """Enable, reference switch and bank drivers in one row, joined by M3 tracks below it."""
    tracks = {net: y - 1.6 - 0.8 * index for index, net in enumerate(LOGIC_NETS)}
    x, well = 1.5, None
    for kind, w, ng, gate_net, source_net, drain_net in LOGIC:
        if kind == "pmos" and well is None:
            well = x + 0.6
            ntaps = [tap(cell, "ntap1", x + 0.9, y)]
            x += 3.4
        device = mos(cell, kind, w, 0.13, ng, x, y)
        right = x + ng * 0.51 + 0.3
        ends = {gate_net: (x - 1.0, device["g"], "m1"), source_net: (x - 0.3, device["s"], "m2"),
                drain_net: (right + 0.4, device["d"], "m2")}
        for net, (vx, bar, metal) in ends.items():
            hwire(cell, metal, vx, bar[1] if vx < bar[0] else bar[0], bar[2], 0.26 if metal == "m1" else 0.4)
            via(cell, vx, bar[2], metal, "m4")
            vwire(cell, "m4", vx, tracks[net], bar[2], 0.3)
            via(cell, vx, tracks[net], "m3", "m4")
        x = right + 2.1
    ntaps.append(tap(cell, "ntap1", x, y))
    rect(cell, "nwell", well, y - 0.75, x + 1.3, y + 4.6)
    for ntap in ntaps:
        via(cell, ntap[0], ntap[1], "m1", "m4")
        vwire(cell, "m4", ntap[0], tracks["vddl"], ntap[1], 0.3)
        via(cell, ntap[0], tracks["vddl"], "m3", "m4")
    ptap = tap(cell, "ptap1", 0.7, y + 3.0)
    via(cell, ptap[0], ptap[1], "m1", "m4")
    vwire(cell, "m4", ptap[0], tracks["vss"], ptap[1], 0.3)
    via(cell, ptap[0], tracks["vss"], "m3", "m4")
    for net, track in tracks.items():
        hwire(cell, "m3", EDGE.get(net, -15.0), x + 1.3, track, 0.4)
        if net in EDGE:
            via(cell, EDGE[net], track, "m3", "m4")
        elif not net.endswith("_b") and net[:4] != "bank":
            label(cell, "m3", net, -14.8, track)
    return min(tracks.values())


def main(path):
    top = layout.create_cell("ring")
    load, height = node_load()
    npn = npn_cell()
    slice_width = 2 * NODE_WIDTH
    units_x = NODE_WIDTH - 6.7 * (UNITS - 1) / 2

    # bottom row: stages 0 and 1, loads below their pairs
    for index in range(4):
        place(top, load, NODE_WIDTH * index, 0)
    bottom = height + 3.4
    pair(top, npn, units_x, bottom,
         {"ca": 3.0, "cb": 25.0, "ba": 5.0, "bb": 27.0}, 38.0)
    pair(top, npn, slice_width + units_x, bottom,
         {"ca": 47.0, "cb": 69.0, "ba": 71.0, "bb": 49.0}, 82.0)
    bottom_top = bottom + 7.11

    # tail mirror between the rows of stages
    rows = [bottom_top + 5.3, bottom_top + 18.3]
    tracks = {}
    for row, y in enumerate(rows):
        tails_y = [y + 8.3 + 0.7 * tail for tail in range(4)]
        tracks[row] = tails_y
        gate_x, end = tail_row(top, 0.5, y, TAIL_ORDER[row], tails_y, y + 6.6, EDGE["ibias"])
        for tail, tail_y in enumerate(tails_y):
            hwire(top, "m3", 0.5, end, tail_y, 0.4)
        via(top, gate_x, y - 0.4, "m1", "m3")
        hwire(top, "m3", EDGE["tail_gate"], gate_x, y - 1.2, 0.4)
        vwire(top, "m3", gate_x, y - 1.2, y - 0.4, 0.4)
        via(top, EDGE["tail_gate"], y - 1.2, "m3", "m4")
        hwire(top, "m3", EDGE["vss"], 0.5, y + 6.6, 0.4)
        via(top, EDGE["vss"], y + 6.6, "m3", "m4")
    band_top = rows[1] + 10.9

    # top row: stages 3 and 2, loads above their pairs
    top_bottom = band_top + 3.4
    pair(top, npn, units_x, top_bottom,
         {"ca": 5.0, "cb": 27.0, "ba": 25.0, "bb": 3.0}, 40.0)
    pair(top, npn, slice_width + units_x, top_bottom,
         {"ca": 49.0, "cb": 71.0, "ba": 69.0, "bb": 47.0}, 84.0)
    upper = top_bottom + 7.11
    ports = upper + 3.4
    for index in range(4):
        place(top, load, NODE_WIDTH * index + 2.0, ports + height, mirror=True)

    # node columns on M4, and the links between the rows on M5
    for x, to in ((3.0, bottom_top + INNER), (25.0, bottom_top + OUTER), (47.0, upper - OUTER), (69.0, upper - INNER)):
        vwire(top, "m4", x, height, to, 0.6)
    for x, low in ((5.0, bottom - INNER), (27.0, bottom - OUTER)):
        vwire(top, "m4", x, low, ports, 0.6)
    for x in (49.0, 71.0):
        vwire(top, "m4", x, top_bottom + INNER, ports, 0.6)
    for x, offset in ((49.0, -OUTER), (71.0, -INNER)):
        vwire(top, "m4", x, bottom + offset, bottom_top + offset, 0.6)
    for x, offset, to in ((3.0, -OUTER, upper + 0.2), (25.0, -INNER, upper + 1.2)):
        vwire(top, "m4", x, top_bottom + offset, to, 0.6)
    links = {"ph_n0": (3.0, 49.0, bottom - 1.6), "ph_p0": (25.0, 71.0, bottom + 4.2),
             "ph_n2": (49.0, 3.0, upper - 4.9), "ph_p2": (71.0, 25.0, upper + 0.9)}
    for start, end, y in links.values():
        hwire(top, "m5", min(start, end), max(start, end), y, 0.6)
        via(top, start, y, "m4", "m5")
        via(top, end, y, "m4", "m5")

    # phase outputs to the right edge on M5, the links' own tracks where there is one
    outputs = {name: (max(start, end), y) for name, (start, end, y) in links.items()}
    outputs.update({"ph_n3": (5.0, bottom_top + 6.0), "ph_n1": (47.0, bottom_top + 12.0),
                    "ph_p3": (27.0, bottom_top + 18.0), "ph_p1": (69.0, bottom_top + 24.0)})
    for name, (x, y) in outputs.items():
        hwire(top, "m5", x, RIGHT, y, OUTPUT_WIDTH)
        via(top, x, y, "m4", "m5")
        label(top, "m5", name, RIGHT - 0.2, y)

    # tails
    for x, tail, start in ((38.0, 0, bottom), (82.0, 1, bottom), (84.0, 2, upper), (40.0, 3, upper)):
        ends = [start, tracks[0][tail], tracks[1][tail]]
        vwire(top, "m4", x, min(ends), max(ends), 0.6)
        for row in (0, 1):
            via(top, x, tracks[row][tail], "m3", "m4")
    # supplies, bias and bank lines up the left edge
    lowest = logic(top, -8.0)
    origin = ports + height
    rails = {"vss": [1.5, height - 3.2], "bank0": [3.3], "bank1": [4.1], "bank2": [4.9], "bank3": [5.7],
             "vddl": [6.5], "vdda": [height - 1.8], "ctl": [height - 0.6]}
    for net, x in EDGE.items():
        vwire(top, "m4", x, lowest - 0.3, origin, 0.8)
        for y in rails.get(net, []):
            for rail_y, start in ((y, 0.0), (origin - y, 2.0)):
                hwire(top, "m3", x, start, rail_y, 0.4)
                via(top, x, rail_y, "m3", "m4")
        if net in ("vss", "vdda", "vddl", "ctl", "ibias"):
            label(top, "m4", net, x, lowest)

    layout.write(path)


main(globals().get("output", "build/layout/ring.gds"))
