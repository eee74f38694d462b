"""Draw navmdac_core from its two schematic netlists and write build/layout/navmdac_core.gds."""

import re
import sys

from drawing import (BAR, ROOT, SLOT, TRACK, Frame, Sheet, draw_row, merge_parallel, model_bin,
                     pack_tracks, plan_row, read_subckt, row_sizes, spans_of, tap_stubs)

sheet = Sheet("navmdac_core")
box, cut, stub = sheet.box, sheet.cut, sheet.stub

ota_ports, ota_devices = read_subckt(ROOT / "netlist/navmdac_ota.spice", "navmdac_ota")
core_ports, core_devices = read_subckt(ROOT / "netlist/navmdac_core.spice", "navmdac_core")
mos, caps = {}, {}
for device in core_devices:
    if device["model"] == "navmdac_ota":
        binding = dict(zip(ota_ports, device["nodes"]))
        for inner in ota_devices:
            mos[inner["name"]] = dict(inner, nodes=[binding.get(n, n) for n in inner["nodes"]])
    elif "cap_mim" in device["model"]:
        caps[device["name"]] = device
    else:
        mos[device["name"]] = device

merged = merge_parallel(mos)


def drawn(name):
    """The merged device that a floorplan name stands for, the device itself or its numbered copies (mip1,
    mip2)."""
    if name in merged:
        return merged[name]
    firsts = {merged[other][0] for other in merged if re.fullmatch(rf"{name}\d+", other)}
    if len(firsts) != 1:
        sys.exit(f"floorplan name {name} stands for {len(firsts)} merged devices")
    return merged[firsts.pop()]


for device in ota_devices:
    merged[device["name"]][1]["matched"] = True

REPLICAS = [("ncp", "nref")]

# floorplan: switches at the left, then bias, the amplifier with its inputs last, next to the capacitors
NROW = [["nrop1", "nron1"], ["nrcp1", "nrcn1"], ["nrop2", "nron2"], ["nrcp2", "nrcn2"], ["ntinp", "ntinn"],
        ["ncalp", "ncaln"], ["nxsp", "nxsn"], ["nxcp", "nxcn"], ["nb1"], ["nvcn"], ["nvcp"], ["nref"], ["nrk"],
        ["ncp", "ncn"], ["nkp", "nkn"], ["nrst"], ["nop1", "non1"], ["nep", "nen"], ["nekp", "nekn"],
        ["mbp", "mbn"], ["mfp", "mfn"], ["mip", "min"], ["ntopp", "ntopn"]]
PROW = [["prop1", "pron1"], ["prcp1", "prcn1"], ["prop2", "pron2"], ["prcp2", "prcn2"], ["ptinp", "ptinn"],
        ["pcalp", "pcaln"], ["pxsp", "pxsn"], ["pxcp", "pxcn"], ["pb1"], ["pbk"], ["pvcn"], ["pvcp"], ["pref"],
        ["prk"], ["pmp", "pmn"], ["pkp", "pkn"], ["prst"], ["pop1", "pon1"], ["pckp", "pckn"], ["pcp", "pcn"],
        ["pdp", "pdn"], ["pdkp", "pdkn"], ["pfp1", "pfn1"], ["ptopp", "ptopn"]]
placed = {drawn(name)[0] for strip in NROW + PROW for name in strip}
missing = {first for first, _ in merged.values()} - placed
if missing:
    sys.exit(f"devices with no place in the floorplan: {sorted(missing)}")


# the channel's quiet layers, from the nfet row up, each between vss shields
QUIET = [["bottomp", "bottomn"], ["refreshcp", "refreshcn"], ["refreshop", "refreshon"], ["cmc", "cmref"],
         ["sensep", "sensen"], ["topn"], ["topp"]]
PAIRS = {"topp": "topn", "sensep": "sensen", "refreshop": "refreshon", "refreshcp": "refreshcn",
         "bottomp": "bottomn"}
MIRROR = dict(PAIRS, vinp="vinn", calp="caln", dach="dacl", voutp="voutn", sp="sn", xp="xn", dp="dn", up="un",
              wp="wn", ep="en", dcp="dcn", ddp="ddn", dep="den")
MIRROR.update({second: first for first, second in MIRROR.items()})
CLOCKS = {"ph1", "ph1_b", "ph1e", "ph1e_b", "ph2", "ph2_b", "ph2e", "ph2e_b", "track_in", "track_in_b", "track_cal",
          "track_cal_b", "xs", "xs_b", "xc", "xc_b"}
quiet_layer = {net: 1 + index for index, group in enumerate(QUIET) for net in group}


def depth(net, kind, reach):
    """How far into the channel a stub from this row runs, in layers."""
    layer = quiet_layer.get(net, 0 if reach.get(net) == {kind} else len(QUIET) + 1)
    return layer if kind == "n" else len(QUIET) + 2 - layer if layer else 0


def stub_order(plan, kind, reach, clock_right):
    """Stubs of a strip that holds a quiet pair, in mirror order, or None to leave the strip as planned.

    Shared nets go in the middle, then the quiet pairs, then the other pairs by stub length. A switch pair
    with a shared source and clock gets the source's stub on both sides and the clock outside, so each half
    sees the same two neighbours.
    """
    nets = plan["sd"] + plan["gate"]
    first_half = set(plan["devices"][0]["nodes"])
    pairs = sorted({(net, MIRROR[net]) for net in nets if MIRROR.get(net) in nets and net in first_half},
                   key=lambda pair: (pair[0] not in quiet_layer, depth(pair[0], kind, reach)))
    own = sorted((net for net in nets if MIRROR.get(net) not in nets), key=lambda net: -depth(net, kind, reach))
    if not any(first in quiet_layer for first, _ in pairs) or len(own) > 2 or len(set(nets)) < len(nets):
        return None
    left = [first for first, _ in reversed(pairs)]
    right = [second for _, second in pairs]
    if len(own) < 2:
        return left + own + right
    shared, clock = own
    order = [shared] + left + right + [shared]
    return order + [clock] if clock_right else [clock] + order


def mirror_islands(plan):
    """Turns the single-finger islands of the right half round, so the strip is its own mirror image."""
    columns, count = plan["cols"], len(plan["islands"])
    if len(columns) == 2 * count:
        for index in range(count - count // 2, count):
            (x0, left), (x1, right) = columns[2 * index], columns[2 * index + 1]
            columns[2 * index], columns[2 * index + 1] = (x0, right), (x1, left)


def reorder_bars(plan, sd):
    slot_of = dict(zip(plan["sd"] + plan["gate"], plan["slots"]))
    plan["sd"] = sd
    plan["slots"] = [slot_of[net] for net in plan["sd"] + plan["gate"]]


def balance_bars(plans):
    """Shares the bar places next to the diffusion, which pick up most of the well and substrate, between
    the halves of each quiet pair along a row."""
    mirrored = [plan for plan in plans if plan["mirrored"]]

    # A strip whose outer pair is not quiet puts its quiet pair's halves next to the diffusion in turn.
    second = []
    for plan in mirrored:
        sd = plan["sd"]
        if len(sd) == 4 and sd[0] not in quiet_layer and sd[1] in quiet_layer:
            if second.count(sd[1]) > second.count(MIRROR[sd[1]]):
                reorder_bars(plan, [MIRROR[net] for net in sd])
            second.append(plan["sd"][1])

    # A strip whose first bar is a shared net gives that place to the half that has had it less often.
    first = [plan["sd"][0] for plan in mirrored]
    for plan in mirrored:
        sd = plan["sd"]
        if len(sd) == 3 and MIRROR.get(sd[1]) == sd[2] and first.count(sd[1]) != first.count(sd[2]):
            low = min(sd[1:], key=first.count)
            reorder_bars(plan, [low, sd[0], MIRROR[low]])
            first.append(low)


def plan_strips(strips, parity, kind, reach):
    plans, cursor, last, last_gate = [], 2.0, None, None
    for strip in strips:
        (plan,), _ = plan_row([strip], parity, cursor)
        order = stub_order(plan, kind, reach, last in MIRROR)
        plan["extra"], plan["mirrored"] = [], order is not None
        plans.append(plan)
        if order is None:
            cursor, last = plan["x1"] + 0.7, None
            continue
        mirror_islands(plan)

        # stubs in the new order; a net's second stub is an extra one
        where = [(net, plan["slots"][0] + 2 * SLOT * index) for index, net in enumerate(order)]
        slot_of = {}
        for net, x in where:
            slot_of.setdefault(net, x)
        plan["sd"] = [net for net in slot_of if net in plan["sd"]]
        plan["gate"] = [net for net in slot_of if net in plan["gate"]]
        plan["extra"] = [(net, x) for net, x in where if slot_of[net] != x]
        plan["x1"] = max(plan["x1"], where[-1][1] + 0.35)
        cursor, last = plan["x1"] + 0.7, order[-1]

        # Two gate bars of a pair take turns next to the diffusion, strip by strip, starting with the gate of
        # the strip's second device. That order leaves the amplifier's inputs evenly coupled to dp and dn.
        if len(plan["gate"]) == 2:
            if last_gate and set(last_gate) == set(plan["gate"]):
                plan["gate"] = last_gate[::-1]
            else:
                plan["gate"] = [plan["devices"][1]["nodes"][1], plan["devices"][0]["nodes"][1]]
            last_gate = plan["gate"]
        plan["slots"] = [slot_of[net] for net in plan["sd"] + plan["gate"]]
    balance_bars(plans)
    return plans, cursor


# rows each net reaches, from a first plan
reach = {}
for kind, parity, strips in (("n", 0, NROW), ("p", 1, PROW)):
    for plan in plan_row([[drawn(name)[1] for name in strip] for strip in strips], parity)[0]:
        for net in plan["sd"] + plan["gate"]:
            reach.setdefault(net, set()).add(kind)

nplans, nend = plan_strips([[drawn(name)[1] for name in strip] for strip in NROW], 0, "n", reach)
pplans, pend = plan_strips([[drawn(name)[1] for name in strip] for strip in PROW], 1, "p", reach)
row_end = max(nend, pend) + 2.0
nsize, psize = row_sizes(nplans), row_sizes(pplans)

# mirrors (one gate and source) and replicas keep their fingers in one model bin
finger = {device["name"]: (device["model"], plan["width"], device["l"]) for plan in nplans + pplans
          for device in plan["devices"]}
families = {}
for first, device in {first: device for first, device in merged.values()}.items():
    drain, gate, source, _ = device["nodes"]
    families.setdefault((gate, source, device["model"], device["l"]), []).append(first)
for group in list(families.values()) + [[drawn(name)[0] for name in pair] for pair in REPLICAS]:
    bins = {model_bin(*finger[name]) for name in group}
    if len(bins) > 1:
        sys.exit(f"matched devices in different model bins: {[(name, finger[name][1]) for name in group]}")

# order and centroid spread of every matched group of the amplifier
for plan in nplans + pplans:
    names = [device["name"] for device in plan["devices"]]
    if len(names) < 2 or not set(names) <= {device["name"] for device in ota_devices}:
        continue
    letters = "".join("ABC"[names.index(name)] for name in plan["fingers"])
    centroids = [sum(x for (x, _), owner in zip(plan["gates"], plan["fingers"]) if owner == name)
                 / plan["fingers"].count(name) for name in names]
    spread = max(centroids) - min(centroids)
    print(f"{'/'.join(names)}: {letters}, fingers of {plan['width']:g} um, centroids {spread:.3f} um apart")

# supply taps reach their tracks at both row ends
tap_slots = {"vss": [0.7, row_end - 1.4], "vdd": [1.4, row_end - 0.7]}

# the channel: one met2 track per net, nets with disjoint spans share a track
nframe = Frame(sheet, -nsize[3] + 1.0, 1)
channel = nframe.y(nsize[4]) + 0.6
pending = []
for plans in (nplans, pplans):
    for plan in plans:
        for net, slot in zip(plan["sd"] + plan["gate"], plan["slots"]):
            pending.append((net, slot))
        pending += plan["extra"]
for net, xs in tap_slots.items():
    for x in xs:
        pending.append((net, x))

# capacitor nets leave the channel at the right, one vertical met3 line each, vss lines between the pairs
# The small caps' met3 top wires run right under the lines of later nets, so the lowest wire comes first.
LINES = ["vss", "refreshcn", "vss", "cmc", "vss", "refreshcp", "vss", "refreshop", "refreshon", "vss", "sensep",
         "sensen", "vss", "bottomp", "bottomn", "vss", "topp", "vss", "topn", "vss"]
line_x = {net: row_end + 0.5 + i * SLOT for i, net in enumerate(LINES) if net != "vss"}
vss_lines = [row_end + 0.5 + i * SLOT for i, net in enumerate(LINES) if net == "vss"]
for net, x in line_x.items():
    pending.append((net, x))

# ports that no device uses get a short track of their own at the left
used = {net for net, _ in pending}
idle = [net for net in core_ports if net not in used]
idle_x = {net: -1.0 - i * SLOT for i, net in enumerate(idle)}
for net, x in idle_x.items():
    pending.append((net, x))
spans = spans_of(pending)

# The channel is stacked by the rows a net reaches: nets of the nfet row only at the bottom, clocks
# nearest the row, then the quiet nets between vss shields, then the nets of both rows, and the pfet
# row's nets at the top. Clock stubs then never cross a quiet track, and the halves of every pair see
# the same neighbours over the same length. A vss track at each edge keeps the rows' bars off the clocks.
for first, second in PAIRS.items():
    low, high = min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1])
    spans[first] = spans[second] = (low, high)
spans.pop("vss")
shield_span = (tap_slots["vss"][0], vss_lines[-1])
quiet = set(quiet_layer)
nfet_only = {net for net in spans if reach.get(net, {"n"}) == {"n"}} - quiet
pfet_only = {net for net in spans if reach.get(net) == {"p"}} - quiet
both_rows = set(spans) - quiet - nfet_only - pfet_only

layers = ["vss", nfet_only & CLOCKS, nfet_only - CLOCKS]
for group in QUIET:
    layers += ["vss"] + [[net] for net in group]
layers += ["vss", both_rows, pfet_only - CLOCKS, pfet_only & CLOCKS, "vss"]
track_of, shields, count = {}, [], 0
for layer in layers:
    if layer == "vss":
        shields.append(count)
        count += 1
        continue
    packed, used = pack_tracks({net: spans[net] for net in layer})
    track_of.update({net: count + index for net, index in packed.items()})
    count += used

track_y = {net: channel + 0.16 + index * TRACK for net, index in track_of.items()}
shield_y = [channel + 0.16 + index * TRACK for index in shields]
track_y["vss"] = shield_y[0]
for net, (low, high) in spans.items():
    box("met2", low - 0.3, track_y[net] - 0.16, high + 0.3, track_y[net] + 0.16)
for y in shield_y:
    box("met2", shield_span[0] - 0.3, y - 0.16, shield_span[1] + 0.3, y + 0.16)
spans["vss"] = shield_span
channel_top = channel + count * TRACK + 0.6
for net, x in idle_x.items():
    cut("via2", x, track_y[net], 0.2)
    box("met3", x - 0.185, track_y[net] - 0.35, x + 0.185, track_y[net] + 0.35)
pframe = Frame(sheet, channel_top + psize[4], -1)


for plans, frame, size, kind in ((nplans, nframe, nsize, "n"), (pplans, pframe, psize, "p")):
    for net, y, x in draw_row(plans, frame, size[0], kind, size[1], size[2], size[3], row_end):
        stub(x, y, track_y[net])
    for plan in plans:
        for net, x in plan["extra"]:
            if net in plan["sd"]:
                y = size[1] + plan["sd"].index(net) * BAR
            else:
                y = size[2] - plan["gate"].index(net) * BAR
            stub(x, frame.y(y), track_y[net])
    net = "vss" if kind == "n" else "vdd"
    tap_stubs(sheet, frame, size, tap_slots[net], shield_y[-1] if kind == "n" else track_y[net])
for x in tap_slots["vss"]:
    for y in shield_y[:-1]:
        cut("via2", x, y, 0.2)

# the pfet well
low, high = pframe.y(psize[3] - 0.6), pframe.y(psize[0] + 0.5)
box("nwell", -0.2, min(low, high), row_end + 0.2, max(low, high))

# capacitor array: 2 x 5 units in a ring of dummies, small CMFB caps below it
UNIT = caps["cinp1"]["w"]
# Pitches are the unit plus fixed gaps, so the array follows the unit. The row gap (4.65 um of capm) holds
# the middle gap's four met2 wires with Magic's 1.34 um met3 keep-out from another capm on either side.
PITCH_X, PITCH_Y = UNIT + 2.65, UNIT + 4.65
ARRAY = ["ABGAB", "BAFBA"]
ROLE = {"A": ("topp", "bottomp"), "B": ("topn", "bottomn"), "F": ("topp", "sensep"), "G": ("topn", "sensen")}
array_x = row_end + 0.5 + (len(LINES) - 1) * SLOT + 2.0

# The middle gap's met2 wires must pass over the channel's tracks.
gap_y = channel_top + 1.5
array_y = gap_y - 2 * PITCH_Y
met2_wires, met3_wires, met4_wires = {}, {}, {}


def wire(wires, net, y, x):
    wires.setdefault((net, round(y, 3)), []).append(x)


for row in range(4):
    for column in range(7):
        cx = array_x + (column + 0.5) * PITCH_X
        cy = array_y + (row + 0.5) * PITCH_Y
        sheet.capacitor(cx, cy, UNIT)
        plate = UNIT / 2 + 0.14
        if row in (0, 3) or column in (0, 6):
            # dummy: plates shorted and joined round the ring, which is tied to vss
            reach = PITCH_X - 2 * plate if row in (0, 3) and column < 6 else 0.6
            box("met3", cx + plate, cy - 1.0, cx + plate + reach, cy + 1.0)
            box("met4", cx + UNIT / 2, cy - 1.0, cx + plate + 0.6, cy + 1.0)
            for y in (-0.6, 0.0, 0.6):
                cut("via3", cx + plate + 0.3, cy + y, 0.2)
            if column in (0, 6) and row < 3:
                box("met3", cx - 1.0, cy + plate, cx + 1.0, cy + PITCH_Y - plate)
            if row == 3 and column == 0:
                cut("via2", cx + plate + 1.2, cy, 0.2)
                wire(met2_wires, "vss", cy, cx + plate + 1.2)
            continue
        letter = ARRAY[row - 1][column - 1]
        top, bottom = ROLE[letter]

        # bottom plates to met2 wires in the middle gap, both rows on the same wires, mirrored about its middle
        # Magic keeps another plate's met3 1.34 um from a capm, which sets the gap.
        slot = ["bottomp", "sensep", "sensen", "bottomn"].index(bottom)
        y = gap_y + (slot - 1.5) * BAR
        edge, x = (cy + plate, cx - 3.5) if row == 1 else (cy - plate, cx - 2.5)
        box("met3", x - 0.185, edge, x + 0.185, y + (0.165 if row == 1 else -0.165))
        cut("via2", x, y, 0.2)
        wire(met2_wires, bottom, y, x)

        # top plates to met4 wires, topn inside the gap in the lower row and outside in the upper one, topp the
        # other way round, so each sees the same plates and wires
        inner = top == ("topn" if row == 1 else "topp")
        up = inner == (row == 1)
        edge = cy + (UNIT / 2 if up else -UNIT / 2)
        y = edge + (1.0 if up else -1.0)
        box("met4", cx + 2.0, edge, cx + 3.0, y + (0.25 if up else -0.25))
        wire(met4_wires, top, y, cx + 2.5)

# small CMFB caps under the array, bottoms up to met2, tops down to met3 beyond the 1.2 um plate keep-out
SMALL = [("ccmp", "cmc", "sensep"), ("ccmn", "cmc", "sensen"), ("crp", "refreshcp", "refreshop"),
         ("crn", "refreshcn", "refreshon")]
small_y = array_y - 5.0
SMALL_BOTTOMS = ["vss", "sensep", "sensen", "vss", "refreshop", "refreshon", "vss"]
small_bottom = small_y - max(caps[name]["w"] for name, _, _ in SMALL) - 0.28
x = array_x + 1.0
for name, top, bottom in SMALL:
    size = caps[name]["w"]
    cx, cy = x + size / 2 + 0.14, small_y - size / 2 - 0.14
    sheet.capacitor(cx, cy, size)
    slot = SMALL_BOTTOMS.index(bottom)
    y = small_y + 0.8 + slot * BAR
    box("met3", cx - 0.185, small_y, cx + 0.185, y + 0.165)
    cut("via2", cx, y, 0.2)
    wire(met2_wires, bottom, y, cx)
    slot = ["refreshcp", "cmc", "refreshcn"].index(top)
    y = small_bottom - 1.6 - slot * 0.8
    box("met4", cx + 0.6, cy - size / 2, cx + 1.1, y - 0.25)
    box("met3", cx + 0.6, y - 0.25, cx + 1.1, y + 0.25)
    cut("via3", cx + 0.85, y, 0.2)
    wire(met3_wires, top, y, cx + 0.85)
    x += size + 2.0
for slot, net in enumerate(SMALL_BOTTOMS):
    if net == "vss":
        wire(met2_wires, "vss", small_y + 0.8 + slot * BAR, x - 2.0)

# wires to the lines, the lines to the channel
def line_of(net):
    return vss_lines[0] if net == "vss" else line_x[net]


extent = {}
for layer, wires, height in (("met2", met2_wires, 0.32), ("met3", met3_wires, 0.5), ("met4", met4_wires, 0.5)):
    for (net, y), xs in wires.items():
        x = line_of(net)
        box(layer, x - 0.2, y - height / 2, max(xs) + 0.3, y + height / 2)
        if layer == "met2":
            cut("via2", x, y, 0.2)
        elif layer == "met4":
            cut("via3", x, y, 0.2)
        low, high = extent.get(net, (track_y[net], track_y[net]))
        extent[net] = (min(low, y), max(high, y))

# both lines of a pair span the same height, except where a small cap's met3 top wire passes under the later one
for first, second in PAIRS.items():
    low, high = min(extent[first][0], extent[second][0]), max(extent[first][1], extent[second][1])
    if first == "refreshcp":
        extent[first], extent[second] = (extent[first][0], high), (extent[second][0], high)
    else:
        extent[first] = extent[second] = (low, high)
for net in line_x:
    low, high = extent[net]
    box("met3", line_x[net] - 0.165, low - 0.25, line_x[net] + 0.165, high + 0.25)
    cut("via2", line_x[net], track_y[net], 0.2)

# vss lines cover their neighbours and the shields, and stop above the met3 wires that run under them
low_wires = [(line_x[net], y) for net, y in met3_wires]
for index, net in enumerate(LINES):
    if net != "vss":
        continue
    x = row_end + 0.5 + index * SLOT
    ends = [shield_y[0], shield_y[-1]]
    for neighbour in LINES[max(index - 1, 0):index + 2]:
        ends += list(extent.get(neighbour, ()))
    floor = max([y + 0.8 for left, y in low_wires if left < x], default=-1e9)
    low, high = max(min(ends), floor), max(ends)
    box("met3", x - 0.165, low - 0.25, x + 0.165, high + 0.25)
    for y in shield_y:
        cut("via2", x, y, 0.2)

# labels: every port and the nets that benches probe
for net in core_ports + ["topp", "topn", "cmc", "cmref", "refreshcp", "refreshcn", "refreshop", "refreshon",
                         "bottomp", "bottomn"]:
    low, _ = spans[net]
    sheet.label(net, low, track_y[net])

sheet.write(f", {count} tracks")
