"""Draw navmdac_bias from its schematic netlist and write build/layout/navmdac_bias.gds."""

import math
import sys

from drawing import (ROOT, SLOT, TRACK, Frame, Sheet, draw_row, merge_parallel, pack_tracks, plan_row, read_subckt,
                     row_sizes, spans_of, tap_stubs)

sheet = Sheet("navmdac_bias")
box, cut = sheet.box, sheet.cut

ports, devices = read_subckt(ROOT / "netlist/navmdac_bias.spice", "navmdac_bias")
mos = {device["name"]: device for device in devices if "fet" in device["model"]}
resistor = next(device for device in devices if "res_high_po" in device["model"])
merged = merge_parallel(mos)

# floorplan: trim switches at the left, then start-up and cascode bias, the constant-gm core with its
# resistor, and the output mirrors with their binary legs as unit arrays
NLEFT = [[f"ti{bit}n", f"tn{bit}d", f"tn{bit}s", f"tp{bit}s"] for bit in range(4)] + [
    ["ms1", "ms3"], ["mbp2"], ["mbn2"], ["mn1", "mn2a"]]
NRIGHT = [["cn"], ["mr4", "na", "na0", "na1", "na2", "na3"], ["mr3"], ["nc", "nc0", "nc1", "nc2", "nc3"]]
PROW = [[f"tp{bit}u", f"ti{bit}p", f"tn{bit}t"] for bit in range(4)] + [
    ["ms2"], ["mbp1"], ["mbn1"], ["mr2"], ["pc", "pc0", "pc1", "pc2", "pc3"],
    ["mp1", "mp2", "mr1", "pa", "pa0", "pa1", "pa2", "pa3", "cp"]]
placed = {merged[name][0] for strip in NLEFT + NRIGHT + PROW for name in strip}
missing = {first for first, _ in merged.values()} - placed
if missing:
    sys.exit(f"devices with no place in the floorplan: {sorted(missing)}")


def strips(names):
    return [[merged[name][1] for name in strip] for strip in names]


# the resistor lies in the nfet row, with 2.08 um heads outside its body
HEAD = 2.08
length, width = resistor["l"], resistor["w"]
nleft, cursor = plan_row(strips(NLEFT), 0, lookahead=True)
res_x0 = cursor + 1.5
res_x1 = res_x0 + length + 2 * HEAD
nright, nend = plan_row(strips(NRIGHT), 0, res_x1 + 2.0, lookahead=True)
nplans = nleft + nright
pplans, pend = plan_row(strips(PROW), 1, lookahead=True)
row_end = max(nend, pend) + 2.0
nsize, psize = row_sizes(nplans), row_sizes(pplans)
src_head = res_x0 + HEAD / 2
src_slot = math.ceil(src_head / (2 * SLOT)) * 2 * SLOT

# supply taps reach their tracks at both row ends
tap_slots = {"vss": [0.7, row_end - 1.4], "vdd": [1.4, row_end - 0.7]}

# the channel
nframe = Frame(sheet, -nsize[3] + 1.0, 1)
channel = nframe.y(nsize[4]) + 0.6
pending = [(net, slot) for plan in nplans + pplans for net, slot in zip(plan["sd"] + plan["gate"], plan["slots"])]
pending += [(net, x) for net, xs in tap_slots.items() for x in xs]
pending.append((resistor["nodes"][0], src_slot))
spans = spans_of(pending)
track_of, count = pack_tracks(spans)
track_y = {net: channel + 0.16 + index * TRACK for net, index in track_of.items()}
for net, (low, high) in spans.items():
    box("met2", low - 0.3, track_y[net] - 0.16, high + 0.3, track_y[net] + 0.16)
channel_top = channel + count * TRACK + 0.6
pframe = Frame(sheet, channel_top + psize[4], -1)

for plans, frame, size, kind in ((nplans, nframe, nsize, "n"), (pplans, pframe, psize, "p")):
    for net, y, x in draw_row(plans, frame, size[0], kind, size[1], size[2], size[3], row_end):
        sheet.stub(x, y, track_y[net])
    net = "vss" if kind == "n" else "vdd"
    tap_stubs(sheet, frame, size, tap_slots[net], track_y[net])

# the pfet well
low, high = pframe.y(psize[3] - 0.6), pframe.y(psize[0] + 0.5)
box("nwell", -0.2, min(low, high), row_end + 0.2, max(low, high))

# res_high_po body and heads, as the kit's 1.41 um cell draws them
# Magic takes the body as the marked poly less 0.08 um at each end, then adds the 0.16 um back to l, so the
# 66/13 marker is drawn exactly l long.
nframe.box("poly", res_x0, 0, res_x1, width)
nframe.box("polyres", res_x0 + HEAD, 0, res_x1 - HEAD, width)
nframe.box("psdm", res_x0 - 0.11, -0.11, res_x1 + 0.11, width + 0.11)
nframe.box("npc", res_x0 - 0.095, -0.095, res_x1 + 0.095, width + 0.095)
nframe.box("rpm", res_x0 - 0.2, -0.2, res_x1 + 0.2, width + 0.2)
for end, sign in ((res_x0, 1), (res_x1, -1)):
    for y in (0.35, width - 0.35):
        nframe.box("licon", end + sign * 0.08, y - 0.095, end + sign * HEAD, y + 0.095)
    nframe.box("li", end, 0, end + sign * (HEAD + 0.08), width)
    for i in range(5):
        for y in (0.345, width / 2, width - 0.345):
            nframe.cut("mcon", end + sign * (0.3 + i * 0.36), y, 0.17)
    nframe.box("met1", end, 0, end + sign * (HEAD + 0.08), width)

# src head up to its bar and the channel, vss head down to the substrate tap
bar_y = nsize[1]
nframe.box("met1", src_head - 0.13, width, src_head + 0.13, bar_y + 0.16)
nframe.cut("via1", src_head, bar_y, 0.15)
nframe.box("met2", src_head - 0.35, bar_y - 0.16, src_slot + 0.35, bar_y + 0.16)
sheet.stub(src_slot, nframe.y(bar_y), track_y[resistor["nodes"][0]])
vss_head = res_x1 - HEAD / 2
nframe.box("met1", vss_head - 0.3, nsize[3], vss_head + 0.3, 0)

# labels on every port
for net in ports:
    low, _ = spans[net]
    sheet.label(net, low, track_y[net])

sheet.write(f", {count} tracks")
