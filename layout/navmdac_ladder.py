"""Draw navmdac_ladder from its schematic netlist and write build/layout/navmdac_ladder.gds."""

import re
import sys

import gdstk

from drawing import ROOT, TRACK, WIDEST, Frame, Sheet, draw_row, merge_parallel, pack_tracks, plan_row, read_subckt, row_sizes, snap, \
    spans_of, tap_stubs

sheet = Sheet("navmdac_ladder")
box, cut, stub = sheet.box, sheet.cut, sheet.stub

# sheet resistance and via resistance of the kit's extraction, ohm
METAL3, METAL4 = 0.047, 0.047
VIA = {"via1": 4.5, "via2": 3.41, "via3": 3.41}


ports, devices = read_subckt(ROOT / "netlist/navmdac_ladder.spice", "navmdac_ladder")
strips = [device for device in devices if "res_high_po" in device["model"]]
mos = {device["name"]: device for device in devices if "fet" in device["model"]}
merged = merge_parallel(mos)
if len({(strip["w"], strip["l"]) for strip in strips}) != 1 or len(strips) != 64:
    sys.exit("the string must be 64 strips of one size")
WIDTH, LENGTH = strips[0]["w"], strips[0]["l"]

# segment s runs from node s - 1 to node s
segments = {}
for strip in strips:
    segments.setdefault(int(re.match(r"r(\d+)", strip["name"]).group(1)), []).append(strip)
node = {0: segments[1][0]["nodes"][0]}
for number in range(1, 17):
    node[number] = segments[number][0]["nodes"][1]

# strip order
# The row holds the string four times over, segments 1 to 16, 16 to 1, 1 to 16 and 16 to 1 from left to
# right, so every segment's four strips have their centroid at the middle of the row and a linear gradient
# cancels in every tap. Neighbours share a head, so the string current never runs along a tap line.
def segment_at(position):
    if position < 16:
        return position + 1
    if position < 32:
        return 32 - position
    if position < 48:
        return position - 31
    return 64 - position


ORDER = [segment_at(position) for position in range(64)]
for number in range(1, 17):
    if sum(p for p in range(64) if ORDER[p] == number) != 4 * 31.5:
        sys.exit(f"segment {number} is off the centroid")


def ends_of(position):
    number = ORDER[position]
    pair = {node[number - 1], node[number]}
    neighbour = position + 1 if position % 2 == 0 else position - 1
    top = pair & {node[ORDER[neighbour] - 1], node[ORDER[neighbour]]}
    if len(top) != 1:
        sys.exit(f"strip {position} shares no single node with strip {neighbour}")
    shared = top.pop()
    return shared, (pair - {shared}).pop()


top_net, bottom_net = {}, {}
for position in range(64):
    top_net[position], bottom_net[position] = ends_of(position)
for position in range(1, 63, 2):
    if bottom_net[position] != bottom_net[position + 1]:
        sys.exit(f"strips {position} and {position + 1} share no bottom node")

# select gates, nfets and pfets each in a row above the channel
# The gates take 11.3 um fingers, the widest that keep every diffusion within 15 um of its tap. Every
# extracted finger is a device of its own, and the 136 fingers of the shared widths made the drawn core's
# loop bench take about 1.9 times the CPU time.
WIDEST.update(n=11.4, p=11.4)
NROW = [["s1h"], ["s1l"], ["s3h"], ["s3l"], ["s5h"], ["s5l"], ["s7h"], ["s7l"]]
PROW = [[name + "2"] for [name] in NROW]
placed = {merged[name][0] for strip in NROW + PROW for name in strip}
missing = {first for first, _ in merged.values()} - placed
if missing:
    sys.exit(f"devices with no place in the floorplan: {sorted(missing)}")


def row_strips(names):
    return [[merged[name][1] for name in strip] for strip in names]


nplans, nend = plan_row(row_strips(NROW), 0, lookahead=True)
nrow_end = nend + 1.0
pplans, pend = plan_row(row_strips(PROW), 0, lookahead=True)
prow_end = pend + 1.0
pshift = snap(nrow_end + 2.5)
nsize, psize = row_sizes(nplans), row_sizes(pplans)

# string geometry: heads as the kit's cell draws them, see the bias block
HEAD = 2.08
GAP = 1.27
PITCH = WIDTH + GAP
TOTAL = LENGTH + 2 * HEAD
array_x = snap(pshift + prow_end + 4.0)


def x_of(position):
    return snap(array_x + (position + 1) * PITCH)


def resistor(x0):
    box("poly", x0, 0, x0 + WIDTH, TOTAL)
    box("polyres", x0, HEAD, x0 + WIDTH, HEAD + LENGTH)
    box("psdm", x0 - 0.11, -0.11, x0 + WIDTH + 0.11, TOTAL + 0.11)
    box("npc", x0 - 0.095, -0.095, x0 + WIDTH + 0.095, TOTAL + 0.095)
    box("rpm", x0 - 0.2, -0.2, x0 + WIDTH + 0.2, TOTAL + 0.2)
    bars = int((WIDTH - 0.7) / 0.54) + 1
    mcons = int((WIDTH - 0.69) / 0.46) + 1
    for y0, sign in ((0, 1), (TOTAL, -1)):
        for i in range(bars):
            x = snap(x0 + 0.35 + i * (WIDTH - 0.7) / (bars - 1))
            box("licon", x - 0.095, y0 + sign * 0.08, x + 0.095, y0 + sign * HEAD)
        box("li", x0, y0, x0 + WIDTH, y0 + sign * (HEAD + 0.08))
        for i in range(5):
            for k in range(mcons):
                cut("mcon", x0 + 0.345 + k * (WIDTH - 0.69) / (mcons - 1), y0 + sign * (0.3 + i * 0.36), 0.17)
        box("met1", x0, y0, x0 + WIDTH, y0 + sign * (HEAD + 0.08))


def via_array(layer, x0, y0, x1, y1, size=0.2, pitch=0.5):
    count = 0
    y = y0 + size / 2
    while y <= y1 - size / 2 + 1e-9:
        x = x0 + size / 2
        while x <= x1 - size / 2 + 1e-9:
            cut(layer, x, y, size)
            count += 1
            x += pitch
        y += pitch
    return count


for position in range(-1, 65):
    resistor(x_of(position))

# head junctions: bottom pairs 1-2, 3-4 and so on, top pairs 0-1, 2-3 and so on
junctions = {"top": {}, "bottom": {}}
for position in range(0, 64, 2):
    junctions["top"].setdefault(top_net[position], []).append(position)
junctions["bottom"].setdefault(bottom_net[0], []).append(-0.5)
junctions["bottom"].setdefault(bottom_net[63], []).append(63.5)
for position in range(1, 63, 2):
    junctions["bottom"].setdefault(bottom_net[position], []).append(position)


def junction_x(place):
    """Middle of the gap between strips place and place + 1, or of an end strip's head."""
    if place == -0.5:
        return x_of(0) + WIDTH / 2
    if place == 63.5:
        return x_of(63) + WIDTH / 2
    return x_of(place) + WIDTH + GAP / 2


for side, y0, y1 in (("top", TOTAL - HEAD - 0.08, TOTAL), ("bottom", 0, HEAD + 0.08)):
    for places in junctions[side].values():
        for place in places:
            if place not in (-0.5, 63.5):
                box("met1", x_of(place) + WIDTH - 0.5, y0, x_of(place + 1) + 0.5, y1)

# the channel: odd taps, select gates, supplies
head_top, head_bottom = TOTAL - HEAD / 2, HEAD / 2
nswitch = {"vss": [0.7, nend + 0.2]}
pswitch = {"vdd": [pshift + 0.7, pshift + pend + 0.2]}
dummy_x = [x_of(-1) + WIDTH / 2, x_of(64) + WIDTH / 2]
pending = [(net, slot) for plan in nplans for net, slot in zip(plan["sd"] + plan["gate"], plan["slots"])]
pending += [(net, pshift + slot) for plan in pplans for net, slot in zip(plan["sd"] + plan["gate"], plan["slots"])]
pending += [(net, x) for net, xs in list(nswitch.items()) + list(pswitch.items()) for x in xs]
pending += [("vss", x) for x in dummy_x]
pending += [(net, junction_x(place)) for net, places in junctions["top"].items() for place in places]
spans = spans_of(pending)
track_of, count = pack_tracks(spans)
channel = TOTAL + 1.0
track_y = {net: channel + 0.16 + index * TRACK for net, index in track_of.items()}
for net, (low, high) in spans.items():
    box("met2", low - 0.3, track_y[net] - 0.16, high + 0.3, track_y[net] + 0.16)
channel_top = channel + count * TRACK + 0.6


def pad_stub(x, y, to_y):
    cut("via1", x, y, 0.15)
    box("met2", x - 0.185, y - 0.165, x + 0.185, y + 0.165)
    stub(x, y, to_y)


for net, places in junctions["top"].items():
    for place in places:
        pad_stub(junction_x(place), head_top, track_y[net])

# dummies: both heads and the body's cover tied to vss
for x in dummy_x:
    box("met1", x - WIDTH / 2, 0, x + WIDTH / 2, TOTAL)
    pad_stub(x, head_top, track_y["vss"])

# transistor rows; the pfets are drawn apart and moved right, since a row's tap starts at its left end
nframe = Frame(sheet, channel_top + nsize[4], -1)
for net, y, x in draw_row(nplans, nframe, nsize[0], "n", nsize[1], nsize[2], nsize[3], nrow_end):
    stub(x, y, track_y[net])
tap_stubs(sheet, nframe, nsize, nswitch["vss"], track_y["vss"])

psheet = Sheet("pfets")
pframe_apart = Frame(psheet, channel_top + psize[4], -1)
bars = draw_row(pplans, pframe_apart, psize[0], "p", psize[1], psize[2], psize[3], prow_end)
low, high = pframe_apart.y(psize[3] - 0.6), pframe_apart.y(psize[0] + 0.5)
psheet.box("nwell", -0.2, min(low, high), prow_end + 0.2, max(low, high))
for polygon in psheet.cell.polygons:
    sheet.cell.add(polygon.copy().translate(pshift, 0))
for net, y, x in bars:
    stub(pshift + x, y, track_y[net])
pframe = Frame(sheet, channel_top + psize[4], -1)
tap_stubs(sheet, pframe, psize, pswitch["vdd"], track_y["vdd"])

# even taps below the string
bottom_nets = [net for net in junctions["bottom"] if net not in ("vrefp", "vrefn")]
bottom_spans = {net: (min(map(junction_x, junctions["bottom"][net])), max(map(junction_x, junctions["bottom"][net])))
                for net in bottom_nets}
bottom_track_of, bottom_count = pack_tracks(bottom_spans)
bottom_y = {net: -1.0 - 0.16 - index * TRACK for net, index in bottom_track_of.items()}
for net, (low, high) in bottom_spans.items():
    box("met2", low - 0.3, bottom_y[net] - 0.16, high + 0.3, bottom_y[net] + 0.16)
    for place in junctions["bottom"][net]:
        pad_stub(junction_x(place), head_bottom, bottom_y[net])
bank_bottom = -1.0 - bottom_count * TRACK - 1.0


# reference lines on metal4
# vrefn lies over the string and the even taps, vrefp below them. Each junction reaches its line
# through arrays of vias, since the whole string current enters there.
def stack(x, half, line_y0, line_y1):
    """Via arrays from a junction's met1 to a met4 line; returns the stack's resistance, ohm."""
    x0, x1 = x - half, x + half
    y0, y1 = 0.3, HEAD - 0.3
    box("met2", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    ohms = VIA["via1"] / via_array("via1", x0, y0, x1, y1, 0.15, 0.5)
    ohms += VIA["via2"] / via_array("via2", x0, y0, x1, y1)
    if line_y0 < y0 and y1 < line_y1:
        box("met3", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        return ohms + VIA["via3"] / via_array("via3", x0, y0, x1, y1)
    box("met3", x0 - 0.1, line_y0 + 0.2, x1 + 0.1, y1 + 0.1)
    ohms += METAL3 * (y0 - line_y1) / (x1 - x0 + 0.2)
    return ohms + VIA["via3"] / via_array("via3", x0, line_y0 + 0.3, x1, line_y1 - 0.3)


REFERENCE = {"vrefn": (bank_bottom + 0.5, TOTAL + 0.8), "vrefp": (bank_bottom - 10.5, bank_bottom - 0.5)}
report = []
for net, (line_y0, line_y1) in REFERENCE.items():
    places = junctions["bottom"][net]
    xs = [junction_x(place) for place in places]
    left, right = x_of(0), x_of(63) + WIDTH
    if net == "vrefp":
        left, right = min(xs) - 3.0, max(xs) + 3.0
    box("met4", left, line_y0, right, line_y1)
    middle = snap((left + right) / 2)
    sheet.cell.add(gdstk.Label(net, (middle, snap((line_y0 + line_y1) / 2)), layer=71, texttype=5))
    worst = 0.0
    for place, x in zip(places, xs):
        half = 2.3 if place in (-0.5, 63.5) else 2.5
        ohms = stack(x, half, line_y0, line_y1) + METAL4 * abs(x - middle) / (line_y1 - line_y0)
        worst = max(worst, ohms)
    report.append(f"{net} {worst:.2f} ohm")

# labels on the other ports
for net in ports:
    if net in track_y:
        sheet.label(net, spans[net][0], track_y[net])
    elif net in bottom_y:
        sheet.label(net, bottom_spans[net][0], bottom_y[net])
    elif net not in REFERENCE:
        sys.exit(f"port {net} has no wire")

print("strip order (segment at each place, left to right): " + " ".join(map(str, ORDER)))
sheet.write(f", {count} tracks above and {bottom_count} below, label to farthest head: {', '.join(report)}")
