"""Draw navmdac_comp from its schematic netlist and write build/layout/navmdac_comp.gds."""

import math
import sys

import gdstk

from drawing import ROOT, SLOT, TRACK, Frame, Sheet, draw_row, merge_parallel, pack_tracks, plan_row, read_subckt, row_sizes, snap, \
    spans_of, tap_stubs

sheet = Sheet("navmdac_comp")
box, cut, stub = sheet.box, sheet.cut, sheet.stub
ROW = 2.72
METAL1_LABEL, METAL3_LABEL = (68, 5), (70, 5)


ports, devices = read_subckt(ROOT / "netlist/navmdac_comp.spice", "navmdac_comp")
mos = {device["name"]: device for device in devices if "fet" in device["model"]}
merged = merge_parallel(mos)
caps = {device["name"]: device for device in devices if "cap_mim" in device["model"]}
loads = {device["name"]: device for device in devices if "res_high_po" in device["model"]}
if set(loads) != {"rlp1", "rlp2", "rln1", "rln2"} or len({(d["w"], d["l"]) for d in loads.values()}) != 1:
    sys.exit("each preamplifier load must be two strips of one size")
if set(caps) != {"cp", "cn"} or len({(d["w"], d["l"]) for d in caps.values()}) != 1:
    sys.exit("the sampling capacitors must be two of one size")

# shared nets cross the cell on full-width tracks, the flash abuts them; the others leave at an edge
SHARED = ["inp", "inn", "ph1", "ph1_b", "ph1e", "ph1e_b", "ph2", "ph2_b", "ph2e", "ph2e_b", "ib"]
BOTTOM_PORTS = ["rp", "rn", "altp", "altn", "cal", "cal_b", "strobe"]
TOP_PORTS = ["outp", "outn"]
if set(SHARED + BOTTOM_PORTS + TOP_PORTS + ["vdd", "vss"]) != set(ports):
    sys.exit("every port needs a place at the cell's edge")


# preamplifier pair: a finger of each copy per strip, drawn A B | B A between dummies
def split(name):
    device = merged[name][1]
    return dict(device, w=device["unit"], parallel=1)


pair_p, pair_n = split("pip"), split("pin")
DUMMY = dict(name="dummy", nodes=["vss"] * 4, model=pair_p["model"], w=pair_p["unit"], l=pair_p["l"],
             unit=pair_p["unit"], parallel=1)

# floorplan: the analog half above the vdd rail, the clock half below it
# The reset switches and the latch pair sit right after the preamplifier, to keep tp, tn, dp and dn short.
TOP_N = [["dummy"], ["pip", "pin"], ["pin", "pip"], ["dummy"], ["stp", "stn"], ["lap", "lan"], ["lt"], ["pt1"],
         ["lna", "lnb"], ["bp3", "bp4"], ["bn4", "bn3"]]
TOP_P = [["stp2", "stn2"], ["lr3", "lr4"], ["lpa", "lpb"], ["lr1", "lr2"], ["bp2", "bp1"], ["bn1", "bn2"]]
BOTTOM_N = [["srp", "sip", "sap"], ["srn", "sin", "san"], ["mr1", "mr3", "mz1", "mz3"], ["mr5", "mr7", "mz5", "mz7"],
            ["mi1", "mi3", "ma1", "ma3"], ["mi4", "ma4"], ["ml1", "ml3"], ["ml5"]]
BOTTOM_P = [["srp2", "sip2", "sap2"], ["srn2", "sin2", "san2"], ["mr2", "mr4", "mz2", "mz4"],
            ["mr6", "mr8", "mz6", "mz8"], ["mi2", "ma2", "ml6"], ["mi5", "mi6", "ma5", "ma6"], ["ml2", "ml4"]]
MIRRORED = [{"stp", "stn"}, {"stp2", "stn2"}, {"lna", "lnb"}]
placed = {merged[name][0] for strip in TOP_N + TOP_P + BOTTOM_N + BOTTOM_P for name in strip if name != "dummy"}
missing = {first for first, _ in merged.values()} - placed
if missing:
    sys.exit(f"devices with no place in the floorplan: {sorted(missing)}")


def device_of(name):
    if name == "dummy":
        return DUMMY
    if name in ("pip", "pin"):
        return pair_p if name == "pip" else pair_n
    return merged[name][1]


def plan(strips, parity):
    plans, cursor = plan_row([[device_of(name) for name in strip] for strip in strips], parity, lookahead=True)
    for names, strip_plan in zip(strips, plans):
        # The right half's islands are turned round, so the strip is its own mirror image.
        if set(names) in MIRRORED:
            columns, count = strip_plan["cols"], len(strip_plan["islands"])
            if len(columns) != 2 * count:
                sys.exit(f"strip {names} has islands of more than one finger")
            for index in range(count - count // 2, count):
                (x0, left), (x1, right) = columns[2 * index], columns[2 * index + 1]
                columns[2 * index], columns[2 * index + 1] = (x0, right), (x1, left)
    return plans, cursor


halves = {}
for name, nstrips, pstrips in (("top", TOP_N, TOP_P), ("bottom", BOTTOM_N, BOTTOM_P)):
    nplans, nend = plan(nstrips, 0)
    pplans, pend = plan(pstrips, 1)
    halves[name] = dict(nplans=nplans, pplans=pplans, end=max(nend, pend) + 2.0, nsize=row_sizes(nplans),
                        psize=row_sizes(pplans))

# the left block: risers between the halves (vss between the clock risers and the plates), then the
# capacitor column and the load column of the top half
RISERS = ["glat", "glat_b", "grst", "grst_b", "vss", "bn", "bp"]
riser_x = {net: 1.0 + index * SLOT for index, net in enumerate(RISERS)}
UNIT = caps["cp"]["w"]
cap_x0 = riser_x["bp"] + 1.6
cap_x1 = cap_x0 + UNIT
line_x = {"tp": cap_x1 + 1.6, "tn": cap_x1 + 2.3}
WIDTH, LENGTH = loads["rlp1"]["w"], loads["rlp1"]["l"]
HEAD = 2.08
GAP = 1.27
PITCH = WIDTH + GAP
TOTAL = LENGTH + 2 * HEAD
res_x0 = snap(line_x["tn"] + 1.5)


def strip_x(position):
    """Left edge of load strip position -1 to 4; -1 and 4 are dummies."""
    return snap(res_x0 + 0.2 + (position + 1) * PITCH)


# loads in A B B A: the vdd ends and the outputs sit at the bottom, the joins at the top
LOAD = [dict(net="vdd", join="dpr"), dict(net="dn", join="dnr"), dict(net="vdd", join="dnr"),
        dict(net="dp", join="dpr")]
# Both pfet rows tap the vdd rail, so the halves start on one 7 um grid to put their contacts on one pitch.
TAP_GRID = 7.0
top_x = math.ceil((strip_x(4) + WIDTH + 2.0) / TAP_GRID) * TAP_GRID
bottom_x = math.ceil((riser_x["bp"] + 1.4) / TAP_GRID) * TAP_GRID


def port_slots(x0, nets):
    return {net: x0 + index * SLOT for index, net in enumerate(nets)}


# channels: pending stubs of each half
def pending_of(half, dx):
    pending = []
    for plans in (half["nplans"], half["pplans"]):
        for strip_plan in plans:
            pending += [(net, dx + slot) for net, slot in zip(strip_plan["sd"] + strip_plan["gate"],
                                                               strip_plan["slots"])]
    half["taps"] = {"vss": [dx + 0.7, dx + half["end"] - 1.4], "vdd": [dx + 1.4, dx + half["end"] - 0.7]}
    pending += [(net, x) for net, xs in half["taps"].items() for x in xs]
    return pending


top, bottom = halves["top"], halves["bottom"]
top["dx"], bottom["dx"] = top_x, bottom_x
cell_right = max(top_x + top["end"], bottom_x + bottom["end"] + len(BOTTOM_PORTS) * SLOT) + 2.0
top_ports = port_slots(top_x + top["end"] + 0.7, TOP_PORTS)
bottom_ports = port_slots(bottom_x + bottom["end"] + 0.7, BOTTOM_PORTS)
cell_right = snap(max(cell_right, max(top_ports.values()) + 1.5, max(bottom_ports.values()) + 1.5))
edges = (0.0, cell_right)

top_pending = pending_of(top, top_x)
top_pending += [(net, riser_x[net]) for net in RISERS if net not in ("vss", "bp", "bn")]
top_pending += [(net, x) for net, x in line_x.items()]
top_pending += [(LOAD[p]["net"], strip_x(p) + WIDTH / 2) for p in (1, 3)]
top_pending += [(net, x) for net, x in top_ports.items()]
bottom_pending = pending_of(bottom, bottom_x)
bottom_pending += [(net, riser_x[net]) for net in RISERS if net != "vss"]
bottom_pending += [(net, x) for net, x in bottom_ports.items()]
for pending in (top_pending, bottom_pending):
    nets = {net for net, _ in pending}
    pending += [(net, x) for net in SHARED if net in nets for x in edges]


# The quiet pairs lie next to the first row, each pair between vss shields, and both halves of a pair
# span the same length. Every other track is then beyond them, so a stub that crosses one half of a
# pair crosses the other too.
QUIET = {"top": [("tp", "tn"), ("dp", "dn"), ("xa", "xb"), ("la", "lb")], "bottom": [("bp", "bn")]}
# A shield also goes between the halves of the preamplifier's pairs, whose coupling counts twice in the
# differential mode.
SPLIT = [("tp", "tn"), ("dp", "dn")]


def tracks(half, pending, pairs):
    spans = spans_of(pending)
    for first, second in pairs:
        low, high = min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1])
        spans[first] = spans[second] = (low, high)
    quiet = {net for pair in pairs for net in pair}
    track_of, shields, count = {}, [], 0
    for pair in pairs:
        for index, net in enumerate(pair):
            if index == 0 or pair in SPLIT:
                shields.append(count)
                count += 1
            track_of[net] = count
            count += 1
    shields.append(count)
    count += 1
    packed, used = pack_tracks({net: spans[net] for net in spans if net not in SHARED and net not in quiet
                                and net != "vss"})
    track_of.update({net: count + index for net, index in packed.items()})
    count += used
    shared = [net for net in SHARED if net in spans]
    track_of.update({net: count + index for index, net in enumerate(shared)})
    lows = [spans[net][0] for net in quiet] + half["taps"]["vss"]
    highs = [spans[net][1] for net in quiet] + half["taps"]["vss"]
    spans["vss"] = (min(lows), max(highs))
    half["spans"], half["track_of"], half["shields"] = spans, track_of, shields
    half["count"] = count + len(shared)


tracks(top, top_pending, QUIET["top"])
tracks(bottom, bottom_pending, QUIET["bottom"])

# heights: bottom vss rail at 0, vdd rail between the halves, top vss rail, each on a multiple of the row
nsize, psize = bottom["nsize"], bottom["psize"]
bottom["nframe"] = Frame(sheet, -nsize[3], 1)
bottom["channel"] = bottom["nframe"].y(nsize[4]) + 0.6
channel_top = bottom["channel"] + bottom["count"] * TRACK + 0.6
vdd_y = math.ceil((channel_top + psize[4] - psize[3]) / ROW - 1e-9) * ROW
bottom["pframe"] = Frame(sheet, vdd_y + psize[3], -1)

nsize, psize = top["nsize"], top["psize"]
top["pframe"] = Frame(sheet, vdd_y - psize[3], 1)
top["channel"] = top["pframe"].y(psize[4]) + 0.6
channel_top = top["channel"] + top["count"] * TRACK + 0.6
# The loads keep 0.6 um from the clock half's well, which reaches 0.6 um above the rail.
load_bottom = vdd_y + 1.2
vss_top = max(channel_top + nsize[4] - nsize[3], load_bottom + TOTAL + 0.4)
vss_top = math.ceil((vss_top - vdd_y) / ROW - 1e-9) * ROW + vdd_y
top["nframe"] = Frame(sheet, vss_top + nsize[3], -1)
rails = {"vss": [0.0, vss_top], "vdd": [vdd_y]}

# Each channel's quiet pairs lie next to its nfet row, which holds most of their devices. The top channel
# is counted down from that row, so its spare height goes to the pfet row's few stubs.
bottom["first"], bottom["step"] = bottom["channel"] + 0.16, TRACK
top["first"], top["step"] = top["nframe"].y(nsize[4]) - 0.6 - 0.16, -TRACK

for half in (top, bottom):
    half["track_y"] = {net: half["first"] + index * half["step"] for net, index in half["track_of"].items()}
    half["shield_y"] = [half["first"] + index * half["step"] for index in half["shields"]]
    # the vss taps' stubs run to the shield farthest from the nfet row and join every shield on the way
    half["track_y"]["vss"] = half["shield_y"][-1]
    for x in half["taps"]["vss"]:
        for y in half["shield_y"]:
            cut("via2", x, y, 0.2)
    low, high = half["spans"]["vss"]
    for y in half["shield_y"]:
        box("met2", low - 0.3, y - 0.16, high + 0.3, y + 0.16)
    for net, (low, high) in half["spans"].items():
        y = half["track_y"][net]
        if net in SHARED:
            box("met2", edges[0], y - 0.16, edges[1], y + 0.16)
        else:
            box("met2", low - 0.3, y - 0.16, high + 0.3, y + 0.16)


# rows, each drawn apart and moved right, since a row's tap starts at its left end
def draw(half, kind):
    plans, size = half[kind + "plans"], half[kind + "size"]
    frame = half[kind + "frame"]
    part = Sheet("part")
    part_frame = Frame(part, frame.origin, frame.sign)
    bars = draw_row(plans, part_frame, size[0], kind, size[1], size[2], size[3], half["end"])
    if kind == "p":
        low, high = part_frame.y(size[3] - 0.6), part_frame.y(size[0] + 0.5)
        part.box("nwell", -0.2, min(low, high), half["end"] + 0.2, max(low, high))
    for polygon in part.cell.polygons:
        sheet.cell.add(polygon.copy().translate(half["dx"], 0))
    for net, y, x in bars:
        stub(half["dx"] + x, y, half["track_y"][net])
    net = "vss" if kind == "n" else "vdd"
    tap_stubs(sheet, frame, size, half["taps"][net], half["track_y"][net])


for half in (top, bottom):
    draw(half, "n")
    draw(half, "p")

# rails
for net, ys in rails.items():
    for y in ys:
        box("met1", edges[0], y - 0.24, edges[1], y + 0.24)
        sheet.cell.add(gdstk.Label(net, (snap(edges[0] + 0.3), snap(y)), layer=METAL1_LABEL[0],
                                   texttype=METAL1_LABEL[1]))


def rail_drop(x, y):
    """Via stack from met3 at (x, y) down to a met1 rail."""
    cut("via2", x, y, 0.2)
    box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    cut("via1", x, y, 0.15)


# risers: vss joins both rails, the others join the channels, bp and bn end at their capacitors
cap_pitch = UNIT + 2.65
stack = 3 * cap_pitch + UNIT
cap_y0 = snap(vdd_y + (vss_top - vdd_y - stack) / 2)
cap_centre = {index: cap_y0 + UNIT / 2 + index * cap_pitch for index in range(4)}
plate_net = {1: "bp", 2: "bn"}
x = riser_x["vss"]
box("met3", x - 0.185, -0.185, x + 0.185, vss_top + 0.185)
rail_drop(x, 0.0)
rail_drop(x, vss_top)
for net in (net for net in RISERS if net != "vss"):
    x = riser_x[net]
    low = bottom["track_y"][net]
    high = top["track_y"][net] if net in top["track_y"] else cap_centre[1 if net == "bp" else 2] + UNIT / 4
    box("met3", x - 0.185, low - 0.165, x + 0.185, high + 0.165)
    cut("via2", x, low, 0.2)
    if net in top["track_y"]:
        cut("via2", x, high, 0.2)
    else:
        box("met3", x, high - 0.4, cap_x0, high + 0.4)


# sampling capacitors: dummy, cp, cn, dummy from the vdd rail up
cx = cap_x0 + UNIT / 2
plate = UNIT / 2 + 0.14
for index, cy in cap_centre.items():
    sheet.capacitor(cx, cy, UNIT)
    if index in (0, 3):
        # dummy: plates shorted beside the array and tied to the nearer rail
        box("met3", cx + plate, cy - 1.0, cx + plate + 0.6, cy + 1.0)
        box("met4", cx + UNIT / 2, cy - 1.0, cx + plate + 0.6, cy + 1.0)
        for y in (-0.6, 0.0, 0.6):
            cut("via3", cx + plate + 0.3, cy + y, 0.2)
        rail = vdd_y if index == 0 else vss_top
        x = cx + UNIT / 2 - 0.5
        box("met3", x - 0.5, min(rail, cy) - 0.25, x + 0.5, max(rail, cy) + 0.25)
        rail_drop(x, rail)
        continue
    net = "tp" if index == 1 else "tn"
    x, y = line_x[net], top["track_y"][net]
    finger = cy + (UNIT / 4 if index == 1 else -UNIT / 4)
    box("met4", cx + UNIT / 2 - 0.5, finger - 0.25, x + 0.25, finger + 0.25)
    cut("via3", x, finger, 0.2)
    box("met3", x - 0.185, min(finger, y) - 0.25, x + 0.185, max(finger, y) + 0.25)
    cut("via2", x, y, 0.2)


# load strips, the heads as the kit's 0.35 um cell draws them
def strip(x0, y0):
    box("poly", x0, y0, x0 + WIDTH, y0 + TOTAL)
    box("polyres", x0, y0 + HEAD, x0 + WIDTH, y0 + HEAD + LENGTH)
    box("psdm", x0 - 0.11, y0 - 0.11, x0 + WIDTH + 0.11, y0 + TOTAL + 0.11)
    box("npc", x0 - 0.095, y0 - 0.095, x0 + WIDTH + 0.095, y0 + TOTAL + 0.095)
    middle = x0 + WIDTH / 2
    for end, sign in ((y0, 1), (y0 + TOTAL, -1)):
        box("licon", middle - 0.095, end + sign * 0.08, middle + 0.095, end + sign * HEAD)
        box("li", x0, end, x0 + WIDTH, end + sign * (HEAD + 0.08))
        for i in range(5):
            cut("mcon", middle, end + sign * (0.3 + i * 0.36), 0.17)
        box("met1", x0, end, x0 + WIDTH, end + sign * (HEAD + 0.08))


y0 = load_bottom
head_bottom, head_top = y0 + HEAD / 2, y0 + TOTAL - HEAD / 2
for position in range(-1, 5):
    strip(strip_x(position), y0)
# one marker over the column, since a strip's own would be narrower than the rule's 1.27 um
box("rpm", strip_x(-1) - 0.2, y0 - 0.2, strip_x(4) + WIDTH + 0.2, y0 + TOTAL + 0.2)
for position in (-1, 4):
    x0 = strip_x(position)
    box("met1", x0, y0, x0 + WIDTH, vss_top)
for position, load in enumerate(LOAD):
    middle = strip_x(position) + WIDTH / 2
    if load["net"] == "vdd":
        box("met1", strip_x(position), vdd_y, strip_x(position) + WIDTH, y0 + HEAD)
    else:
        cut("via1", middle, head_bottom, 0.15)
        box("met2", middle - 0.185, head_bottom - 0.165, middle + 0.185, head_bottom + 0.165)
        stub(middle, head_bottom, top["track_y"][load["net"]])
# joins at the top: dnr between the middle strips on met1, dpr over them on met2
box("met1", strip_x(1), head_top - 0.5, strip_x(2) + WIDTH, head_top + 0.5)
for position in (0, 3):
    cut("via1", strip_x(position) + WIDTH / 2, head_top, 0.15)
box("met2", strip_x(0) + WIDTH / 2 - 0.185, head_top - 0.165, strip_x(3) + WIDTH / 2 + 0.185, head_top + 0.165)

# ports: labels on the shared tracks at the left edge, the others on met3 lines to the bottom or top edge
for net in SHARED:
    half = top if net in top["track_y"] else bottom
    sheet.label(net, edges[0] + 0.3, half["track_y"][net])
(_, low), (_, high) = sheet.cell.bounding_box()
for half, slots, edge in ((bottom, bottom_ports, low), (top, top_ports, high)):
    for net, x in slots.items():
        y = half["track_y"][net]
        box("met3", x - 0.185, min(y - 0.165, edge), x + 0.185, max(y + 0.165, edge))
        cut("via2", x, y, 0.2)
        label_y = edge + (0.3 if edge == low else -0.3)
        sheet.cell.add(gdstk.Label(net, (snap(x), snap(label_y)), layer=METAL3_LABEL[0], texttype=METAL3_LABEL[1]))

# centroids of the matched groups, x in um
gates = {}
for strip_plan in top["nplans"]:
    for x, net in strip_plan["gates"]:
        gates.setdefault(net, []).append(top_x + strip_plan["left"] + x)
pair_offset = sum(gates["tp"]) / len(gates["tp"]) - sum(gates["tn"]) / len(gates["tn"])
load_offset = (strip_x(0) + strip_x(3) - strip_x(1) - strip_x(2)) / 2
print(f"preamplifier pair centroid offset {pair_offset:.3f} um, loads {load_offset:.3f} um")
sheet.write(f", {bottom['count']} tracks below and {top['count']} above, rails at 0, {vdd_y:.2f} and {vss_top:.2f} um")
