#!/usr/bin/env python3
#==============================================================================
# integrator1.py  Layout of the first SI integrator
#==============================================================================
import math
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells


#==============================================================================
# Device sizes of circuit/integrator1.sp, (w, l) in um
#==============================================================================
XPREF = (1.33, 1.0)
XPOFF = (1.0,  0.45)
XPJA  = (8.0,  1.0)
XPJB  = (8.0,  1.0)
XPCV  = (2.67, 1.0)
XPC   = (1.47, 1.0)
XPVC  = (1.33, 1.0)
XPDJ  = (8.0,  1.0)
XPDC  = (2.67, 1.0)

XRREF = (0.5,  58.0)
XRJA  = (3.0,  58.0)
XRJB  = (3.0,  58.0)
XRCV  = (1.0,  58.0)
XRC   = (0.55, 58.0)
XRVC  = (0.5,  58.0)
XRDJ  = (3.0,  58.0)
XRDC  = (1.0,  58.0)

XMCV  = (20.0, 1.0)
XMA   = (4.0,  2.0)
XMB   = (4.0,  2.0)
XCA   = (16.0, 16.0)
XCB   = (16.0, 16.0)
XSA   = (1.2,  0.45)
XDA   = (0.6,  0.45)
XSB   = (1.2,  0.45)
XDB   = (0.6,  0.45)
XSX   = (2.0,  0.45)
XSD   = (2.0,  0.45)
XMC   = (0.63, 2.0)
XMVR  = (10.0, 1.0)
XMVX  = (3.5,  2.0)
XMDC  = (20.0, 1.0)
XMD   = (8.0,  2.0)
XCD   = (16.0, 16.0)
XNP   = (0.5,  0.45)     # the five power-down clamps

INV_P = (1.0,  0.45)     # circuit/hv_inv.sp
INV_N = (0.5,  0.45)
NOR_P = (2.0,  0.45)     # circuit/hv_nor2.sp
NOR_N = (0.5,  0.45)


#==============================================================================
# Drawing choices, um
#==============================================================================
UNITS      = 4           # memory units a copier
FINGER_MAX = 5.0
GAP        = 0.6         # active to active in a row
TAP_GAP    = 1.0         # device to well tap
RES_GAP    = 0.9         # between the two segments of a resistor
PAIR_GAP   = 1.3         # between resistors
TRACK      = 0.3         # Metal2 track and Metal3 riser width
PITCH      = 0.55
MARGIN     = 0.6         # row band to the nearest track
GATE_BAND  = 0.55        # gate contacts beside the active
CAP_GAP    = 1.41        # MIM edge to the riser of its top plate

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("integrator1")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


#==============================================================================
# Shapes and kit cells
#==============================================================================
def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer[name]).insert(box)


def pcell(kind, params, x, y):
    cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
    return cell


def boxes(cell, x, y, name):
    found = [shape.dbbox().moved(snap(x), snap(y))
             for shape in cell.each_shape(layout.layer(*LAYERS[name])) if not shape.is_text()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def stack(x, y, low, high):
    for level in range(METALS.index(low), METALS.index(high)):
        cut = CUTS[level]
        size = 0.42 if cut == "TopVia1" else 0.19
        rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for metal in METALS[level:level + 2]:
            pad = 1.64 if metal == "TopMetal1" else 0.62 if cut == "TopVia1" else 0.38
            rect(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def um(value):
    return f"{value:.4g}u"


#==============================================================================
# Devices
#==============================================================================
# A terminal is [net, x, y, side]. Its Metal1 drop starts at (x, y) and runs
# up or down to the track of its net in the channel on that side.
terminals = {}


def fingers(size):
    return max(1, math.ceil(size[0] / FINGER_MAX - 1e-9))


def width(entry):
    if entry["kind"] in ("nmosHV", "pmosHV"):
        return fingers(entry["size"]) * (entry["size"][1] + 0.38) + 0.3
    return {"ptap1": 1.0, "ntap1": 1.0, "axis": 0.0}[entry["kind"]]


def nmos(name, size, source, drain, gate):
    return {"kind": "nmosHV", "name": name, "size": size, "nets": (source, drain, gate)}


def pmos(name, size, source, drain, gate):
    return {"kind": "pmosHV", "name": name, "size": size, "nets": (source, drain, gate)}


def ptap(name):
    return {"kind": "ptap1", "name": name}


def ntap(name):
    return {"kind": "ntap1", "name": name}


AXIS = {"kind": "axis", "name": "axis"}


def draw_mos(entry, x, y, sd, gate_side):
    size, (source, drain, gate) = entry["size"], entry["nets"]
    gate_side = entry.get("gate_side", gate_side)
    count = fingers(size)
    cell = pcell(entry["kind"], {"w": um(size[0]), "l": um(size[1]), "ng": count}, x, y)
    stubs = [box for box in boxes(cell, x, y, "Metal1") if box.height() > 0.2]
    terms = [[source if k % 2 == 0 else drain, box.center().x,
              box.bottom if sd == "down" else box.top, sd] for k, box in enumerate(stubs)]

    # one poly bar joins the fingers, with a contact on each
    poly = boxes(cell, x, y, "GatPoly")
    edge, sign = (y, -1) if gate_side == "down" else (y + size[0] / count, 1)
    rect("GatPoly", poly[0].left, edge + sign * 0.15, poly[-1].right, edge + sign * 0.55)
    for finger in poly:
        middle = finger.center().x
        rect("Cont", middle - 0.08, edge + sign * 0.27, middle + 0.08, edge + sign * 0.43)
        rect("Metal1", middle - 0.13, edge + sign * 0.22, middle + 0.13, edge + sign * 0.48)
        terms.append([gate, middle, edge + sign * 0.48, gate_side])
    terminals[entry["name"]] = terms


def draw_tap(entry, x, y, side):
    metal = boxes(pcell(entry["kind"], {"w": "1u", "l": "1u"}, x, y), x, y, "Metal1")[0]
    net = "vdda" if entry["kind"] == "ntap1" else "vss"
    terminals[entry["name"]] = [[net, metal.center().x,
                                 metal.bottom if side == "down" else metal.top, side]]


def row(entries, y, sd="down", gate_side="down", centre="axis", start=None):
    """Place entries left to right, the centre entry on the axis or the first at start."""
    def gap(left, right):
        if "axis" in (left["kind"], right["kind"]):
            return GAP / 2
        return TAP_GAP if "tap" in left["kind"] + right["kind"] else GAP

    x, places = 0.0, {}
    for k, entry in enumerate(entries):
        places[entry["name"]] = x
        x += width(entry) + (gap(entry, entries[k + 1]) if k + 1 < len(entries) else 0)
    if start is None:
        middle = next(entry for entry in entries if entry["name"] == centre)
        start = -places[centre] - width(middle) / 2
    tallest = max_finger(entries)
    for entry in entries:
        x = start + places[entry["name"]]
        if entry["kind"] in ("nmosHV", "pmosHV"):
            draw_mos(entry, x, y, sd, gate_side)
        elif entry["kind"] != "axis":
            draw_tap(entry, x, y + (tallest - width(entry)) / 2, sd)
    return start, x + width(entries[-1])


def max_finger(entries):
    return max(e["size"][0] / fingers(e["size"]) for e in entries if "size" in e)


def resistor(name, size, node, x, y, mirror):
    """Two straight rppd segments in series, joined at the top."""
    tops = []
    for net in ("vdda", node) if mirror else (node, "vdda"):
        cell = pcell("rppd", {"w": um(size[0]), "l": um(size[1] / 2), "b": 0}, x, y)
        pins = sorted(boxes(cell, x, y, "Metal1"), key=lambda box: box.bottom)
        tops.append(pins[-1])
        terminals.setdefault(name, []).append([net, pins[0].center().x, pins[0].bottom, "down"])
        x += size[0] + RES_GAP
    rect("Metal1", tops[0].left, tops[0].bottom, tops[1].right, tops[1].top)


def capacitor(size, x, y, strap_to):
    """A MIM with its top plate strapped out on TopMetal1; returns the strap's y."""
    pcell("cmim", {"w": um(size[0]), "l": um(size[1])}, x, y)
    middle = y + size[1] / 2
    inner = x + size[0] - 2.0 if strap_to > x else x + 2.0
    rect("TopMetal1", inner, middle - 0.82, strap_to, middle + 0.82)
    stack(strap_to, middle, "Metal3", "TopMetal1")
    return middle


#==============================================================================
# Channels
#==============================================================================
# A channel holds one Metal2 track for each net and side, the tracks of the
# row above first, so drops from above and below never meet.
routes = []


class Channel:
    def __init__(self, top_y, upper, lower=()):
        self.tracks = {}
        y = top_y - MARGIN
        for side, nets in (("upper", upper), ("lower", lower)):
            for net in nets:
                self.tracks[(side, net)] = y
                y -= PITCH
        self.bottom = y + PITCH - MARGIN
        self.center = (top_y + self.bottom) / 2


def connect(names, above, below, side=None, sides=None):
    for name in names:
        for term in terminals[name]:
            chosen = side or (sides or {}).get(term[3])
            if term[3] == "down":
                routes.append((below, chosen or "upper", term))
            else:
                routes.append((above, chosen or "lower", term))


#==============================================================================
# Floorplan, top to bottom
#==============================================================================
# resistors, the conveyor's at the axis
RESISTORS = [("xrdj", XRDJ, "sdj"), ("xrdc", XRDC, "sdc"), ("xrref", XRREF, "sref"),
             ("xrja", XRJA, "sja"), ("xrcv", XRCV, "scv"), ("xrjb", XRJB, "sjb"),
             ("xrvc", XRVC, "svc"), ("xrc", XRC, "sc")]
segment = max(size[1] for _, size, _ in RESISTORS) / 2
pair = [2 * size[0] + RES_GAP for _, size, _ in RESISTORS]
x = -pair[4] / 2 - sum(pair[:4]) - 4 * PAIR_GAP
for k, (name, size, node) in enumerate(RESISTORS):
    resistor(name, size, node, x, -segment, mirror=k > 4)
    x += pair[k] + PAIR_GAP
chan_r = Channel(-segment - 0.43, ["vdda", "sdj", "sdc", "sref", "sja", "scv", "sjb", "svc", "sc"])
connect([name for name, _, _ in RESISTORS], None, chan_r)

# current sources in one well
SOURCES = [ntap("ntap_pl"),
           pmos("xpdj", XPDJ, "sdj", "dump", "ib"),
           pmos("xpdc", XPDC, "sdc", "yd", "ib"),
           pmos("xpref", XPREF, "sref", "ib", "ib"),
           pmos("xpoff", XPOFF, "vdda", "ib", "pd_b"),
           pmos("xpja", XPJA, "sja", "x", "ib"),
           pmos("xpcv", XPCV, "scv", "y", "ib"),
           pmos("xpjb", XPJB, "sjb", "x", "ib"),
           pmos("xpvc", XPVC, "svc", "vcn", "ib"),
           pmos("xpc", XPC, "sc", "out1", "ib"),
           ntap("ntap_pr")]
p_top = chan_r.bottom
p_y = p_top - max_finger(SOURCES)
left, right = row(SOURCES, p_y, centre="xpcv")
rect("NWell", left - 0.62, p_y - GATE_BAND - 0.1, right + 0.62, p_top + 0.62)
rect("pSD", left + 1.0 + TAP_GAP - 0.3, p_y - 0.4, right - 1.0 - TAP_GAP + 0.3, p_top + 0.4)
chan_p = Channel(p_y - GATE_BAND,
                 ["sdj", "sdc", "sref", "sja", "scv", "sjb", "svc", "sc", "ib", "pd_b", "vdda",
                  "dump", "yd", "x", "y", "vcn", "out1"])
connect([e["name"] for e in SOURCES], chan_r, chan_p)

# conveyor at the axis, its replica, dump copier, output copy
CONVEYOR = [ptap("ptap_n1l"),
            nmos("xmd", XMD, "vss", "dump", "yd"),
            nmos("xmdc", XMDC, "dump", "yd", "vcn"),
            nmos("xmvx", XMVX, "vss", "vx", "vx"),
            nmos("xmvr", XMVR, "vx", "vcn", "vcn"),
            nmos("xmcv", XMCV, "x", "y", "vcn"),
            nmos("xmc", XMC, "vss", "out1", "gb"),
            ptap("ptap_n1r")]
n1_y = chan_p.bottom - max_finger(CONVEYOR)
row(CONVEYOR, n1_y, centre="xmcv")
chan_n1 = Channel(n1_y - GATE_BAND, ["x", "y", "vcn", "dump", "yd", "out1", "vx", "gb", "vss"])
connect([e["name"] for e in CONVEYOR], None, chan_n1)

# memory array, ABBA over BAAB with dummies, drains towards the axis
# Copier a's gates face the channel between the rows and copier b's the
# channels outside, so the storage nets never share a channel. A track next
# to a memory row is vss: any other track there faces the other copier's
# gates across it.
height = max(XMA[0], XMB[0]) / UNITS
a1_y = chan_n1.bottom - GATE_BAND - height
chan_a = Channel(a1_y - GATE_BAND, ["vss", "ga", "x"], ["x", "ga", "vss"])
a2_y = chan_a.bottom - GATE_BAND - height
for row_y, gates, side in ((a1_y, ["vss", "ga", "gb", "gb", "ga", "vss"], "down"),
                           (a2_y, ["vss", "gb", "ga", "ga", "gb", "vss"], "up")):
    entries = [ptap(f"ptap_{side}_l")]
    for k, gate in enumerate(gates):
        source, drain = ("vss", "vss") if gate == "vss" else ("vss", "x") if k < 3 else ("x", "vss")
        size = XMB if gate == "gb" else XMA
        size = (size[0] / UNITS, size[1])
        entries.append(nmos(f"unit_{side}_{k}", size, source, drain, gate))
        if gate == "gb":
            entries[-1]["gate_side"] = "up" if side == "down" else "down"
        if k == 2:
            entries.append(AXIS)
    entries.append(ptap(f"ptap_{side}_r"))
    half = row(entries, row_y, sd=side, gate_side=side)[1] - width(entries[-1]) - TAP_GAP
    names = [e["name"] for e in entries if e["kind"] != "axis"]
    if side == "down":
        connect(names, chan_n1, chan_a, sides={"up": "upper"})
    else:
        lower_row = names

# switches at the axis, steering, power-down clamps
SWITCHES = [ptap("ptap_n2l"),
            nmos("xnpd", XNP, "yd", "vss", "pd_a"),
            nmos("xnpv", XNP, "vcn", "vss", "pd_a"),
            nmos("xnpm", XNP, "dump", "vss", "pd_a"),
            nmos("xsd", XSD, "dump", "in", "st_b"),
            nmos("xda", XDA, "ga", "ga", "sa_d"),
            nmos("xsa", XSA, "ga", "y", "sa"),
            nmos("xnpy", XNP, "y", "vss", "pd_a"),
            nmos("xsb", XSB, "y", "gb", "sb"),
            nmos("xdb", XDB, "gb", "gb", "sb_d"),
            nmos("xsx", XSX, "x", "in", "st"),
            nmos("xnpx", XNP, "x", "vss", "pd_a"),
            ptap("ptap_n2r")]
chan_a2 = Channel(a2_y - GATE_BAND, ["vss", "gb"], ["vcn", "yd", "dump", "in", "x", "ga", "gb", "vss", "y"])
connect(lower_row, chan_a, chan_a2)
routes += [(chan_a2, "upper", ["vss", x, None, "stack"]) for x in (-half, half)]
n2_y = chan_a2.bottom - max_finger(SWITCHES)
row(SWITCHES, n2_y, sd="up", gate_side="down", centre="xnpy")
chan_n2 = Channel(n2_y - GATE_BAND, ["sa_d", "sa", "sb", "sb_d", "st", "st_b", "pd_a"])
# vss between the two drops of each memory switch, which y shares
for name in ("xsa", "xsb"):
    source, drain = terminals[name][:2]
    terminals[name].append(["vss", (source[1] + drain[1]) / 2, source[2], "up"])
connect([e["name"] for e in SWITCHES if e["kind"] != "axis"], chan_a2, chan_n2)

# phase logic, each PMOS above its NMOS so both reach one shared track set
LOGIC = [("inv", "xipd", ["pd_a"], "pd_b"),
         ("nor", "xor1", ["phi1", "rst_a"], "sa_b"),
         ("inv", "xia", ["sa_b"], "sa"),
         ("inv", "xiad", ["sa"], "sa_d"),
         ("nor", "xor2", ["phi2", "rst_a"], "sb_b"),
         ("inv", "xib", ["sb_b"], "sb"),
         ("inv", "xibd", ["sb"], "sb_d"),
         ("inv", "xi1", ["phi1"], "p1_b"),
         ("inv", "xi2", ["p1_b"], "p1_d"),
         ("inv", "xi3", ["p1_d"], "p1_e"),
         ("nor", "xor3", ["p1_e", "rst_a"], "st"),
         ("inv", "xis", ["st"], "st_b")]
riser_x = {"ga": -half - 0.5, "gb": half + 0.5}
lp_y = chan_n2.bottom - max(INV_P[0], NOR_P[0])
middles = [f"{name}.m" for kind, name, _, _ in LOGIC if kind == "nor"]
chan_l = Channel(lp_y - GATE_BAND,
                 ["vdda"] + middles + ["phi1", "phi2", "rst_a", "pd_a", "pd_b", "sa_b", "sa", "sa_d",
                                       "sb_b", "sb", "sb_d", "p1_b", "p1_d", "p1_e", "st", "st_b", "vss"])
ln_y = chan_l.bottom - GATE_BAND - INV_N[0]
upper, lower = [ntap("ntap_ll")], [ptap("ptap_ll")]
for kind, name, inputs, output in LOGIC:
    if kind == "inv":
        upper.append(pmos(name + ".p", INV_P, "vdda", output, inputs[0]))
        lower.append(nmos(name + ".n", INV_N, "vss", output, inputs[0]))
    else:
        middle = name + ".m"
        upper += [pmos(name + ".pa", NOR_P, "vdda", middle, inputs[0]),
                  pmos(name + ".pb", NOR_P, middle, output, inputs[1])]
        lower += [nmos(name + ".na", NOR_N, "vss", output, inputs[0]),
                  nmos(name + ".nb", NOR_N, output, "vss", inputs[1])]
upper.append(ntap("ntap_lr"))
lower.append(ptap("ptap_lr"))
logic_left = -half + 0.3
for entries, y, side in ((upper, lp_y, "down"), (lower, ln_y, "up")):
    _, logic_right = row(entries, y, sd=side, gate_side=side, start=logic_left)
    connect([entry["name"] for entry in entries], chan_l, chan_l, side="upper")
rect("NWell", logic_left - 0.62, lp_y - GATE_BAND - 0.1, logic_right + 0.62, chan_n2.bottom + 0.62)
rect("pSD", logic_left + 1.0 + TAP_GAP - 0.3, lp_y - 0.4, logic_right - 1.0 - TAP_GAP + 0.3,
     chan_n2.bottom + 0.4)


#==============================================================================
# Storage capacitors beside the array, the dump capacitor below
#==============================================================================
extra = {}      # net: stack points on its riser
xca_x = riser_x["ga"] - CAP_GAP - XCA[0]
xcb_x = riser_x["gb"] + CAP_GAP
riser_x["yd"] = xca_x - 1.2
xcd_x = riser_x["yd"] + CAP_GAP
for size, x0, net, channel in ((XCA, xca_x, "ga", chan_a), (XCB, xcb_x, "gb", chan_a),
                               (XCD, xcd_x, "yd", chan_l)):
    extra[net] = [capacitor(size, x0, channel.center - size[1] / 2, riser_x[net])]
    plate = x0 - 0.3 if x0 < 0 else x0 + size[0] + 0.3
    stack(plate, channel.tracks[("upper", "vss")], "Metal2", "Metal5")
    routes.append((channel, "upper", ["vss", plate, None, "stack"]))


#==============================================================================
# Drops, tracks and risers
#==============================================================================
left_edge = riser_x["yd"] - 1.0
right_edge = xcb_x + XCB[0] + 1.6
riser_x.update({"vdda": left_edge - 0.6, "vss": left_edge, "pd_b": right_edge})
riser_x.update({"x": -0.69, "y": 0.0})      # y between the memory gates, not over them
for net, name, index in (("vcn", "xpvc", 1),
                         ("out1", "xpc", 1), ("dump", "xpdj", 1), ("sdj", "xpdj", 0),
                         ("sdc", "xpdc", 0), ("sref", "xpref", 0), ("sja", "xpja", 0),
                         ("scv", "xpcv", 0), ("sjb", "xpjb", 0), ("svc", "xpvc", 0),
                         ("sc", "xpc", 0), ("sa_d", "xiad.p", 1), ("sa", "xia.p", 1),
                         ("sb_d", "xibd.p", 1), ("sb", "xib.p", 1), ("st", "xor3.pb", 1),
                         ("st_b", "xis.p", 1), ("pd_a", "xipd.p", 2)):
    riser_x[net] = terminals[name][index][1]

tracks = {}     # (channel, side, net): [y, x, ...]
levels = {}     # net: its tracks
for channel, side, (net, x, y, kind) in routes:
    track = channel.tracks[(side, net)]
    key = (id(channel), side, net)
    if key not in tracks:
        tracks[key] = [track]
        levels.setdefault(net, []).append(key)
    tracks[key].append(x)
    if kind != "stack":
        rect("Metal1", x - 0.08, y, x + 0.08, track)
        rect("Metal1", x - 0.13, track - 0.15, x + 0.13, track + 0.15)
        rect("Via1", x - 0.095, track - 0.095, x + 0.095, track + 0.095)

for net, keys in levels.items():
    points = [tracks[key][0] for key in keys] + extra.get(net, [])
    if len(points) > 1:
        x = riser_x[net]
        # y rises on Metal4, a level further from the storage tracks it crosses
        riser = "Metal4" if net == "y" else "Metal3"
        rect(riser, x - TRACK / 2, min(points) - 0.2, x + TRACK / 2, max(points) + 0.2)
        for key in keys:
            track = tracks[key][0]
            if riser == "Metal4":
                stack(x, track, "Metal2", "Metal4")
            else:
                rect("Via2", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
            tracks[key].append(x)
for (_, _, net), (track, *xs) in tracks.items():
    low, high = min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.4)
    rect("Metal2", low, track - TRACK / 2, high, track + TRACK / 2)

rect("ThickGateOx", left_edge + 0.5, ln_y - 0.8, right_edge - 0.5, p_top + 0.7)


#==============================================================================
# Port labels, at the left end of a track
#==============================================================================
PORTS = [("vdda", chan_r), ("vss", chan_a2), ("phi1", chan_l), ("phi2", chan_l),
         ("rst_a", chan_l), ("pd_a", chan_l), ("in", chan_a2), ("out1", chan_n1),
         ("dump", chan_n1), ("ib", chan_p)]
for net, channel in PORTS:
    side = "upper" if ("upper", net) in channel.tracks else "lower"
    track, *xs = tracks[(id(channel), side, net)]
    rect("Metal2.pin", min(xs) - 0.15, track - 0.15, min(xs) + 0.15, track + 0.15)
    top.shapes(layer["Metal2.text"]).insert(db.DText(net, snap(min(xs)), snap(track)))


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/integrator1.gds"
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"integrator1: {box.width():.2f} x {box.height():.2f} um, {path}")


if __name__ == "__main__":
    main()
