"""Draw navmdac_core from its two schematic netlists and write build/layout/navmdac_core.gds."""

import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
LAYER = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
             mcon=(67, 44), met1=(68, 20), via1=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20),
             via3=(70, 44), met4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44),
             npc=(95, 20))
LABEL = (69, 5)

# widest finger and routing pitches, um
WIDEST = {"n": 5.0, "p": 7.5}
BAR = 0.5
SLOT = 0.7
TRACK = 0.5

cell = gdstk.Cell("navmdac_core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             *LAYER[layer]))


def cut(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Frame:
    """Row coordinates, y measured from the diffusion's edge; the pfet row is mirrored (sign -1)."""

    def __init__(self, origin, sign):
        self.origin, self.sign = snap(origin), sign

    def box(self, layer, x0, y0, x1, y1):
        box(layer, x0, self.y(y0), x1, self.y(y1))

    def cut(self, layer, x, y, size):
        cut(layer, x, self.y(y), size)

    def y(self, y):
        return self.origin + self.sign * y


# netlists
def read_subckt(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    body = text.split(f".subckt {name}")[1].split(".ends")[0].splitlines()
    ports = body[0].split()
    devices = []
    for line in body[1:]:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            params = dict(word.split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            devices.append(dict(name=words[0][1:], nodes=nodes[:-1], model=nodes[-1],
                                w=float(params.get("w", 0)), l=float(params.get("l", 0))))
    return ports, devices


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

# parallel devices are drawn as one
groups = {}
for name, device in mos.items():
    drain, gate, source, _ = device["nodes"]
    key = (tuple(sorted((drain, source))), gate, device["model"], device["l"])
    groups.setdefault(key, []).append(name)
merged = {}
for names in groups.values():
    first = dict(mos[names[0]], w=sum(mos[n]["w"] for n in names), unit=mos[names[0]]["w"], parallel=len(names))
    for name in names:
        merged[name] = (names[0], first)

# floorplan: switches at the left, then bias, the amplifier with its inputs last, next to the capacitors
NROW = [["nrop1", "nron1"], ["nrcp1", "nrcn1"], ["nrop2", "nron2"], ["nrcp2", "nrcn2"], ["ntinp", "ntinn"],
        ["ncalp", "ncaln"], ["nxsp", "nxsn"], ["nxcp", "nxcn"], ["nb1"], ["nvcn"], ["nvcp"], ["nref"], ["nrk"],
        ["ncp", "ncn"], ["nkp", "nkn"], ["nrst"], ["nop1", "non1"], ["nep", "nen"], ["nekp", "nekn"],
        ["mbp", "mbn"], ["mfp", "mfn"], ["mip", "min"], ["ntopp", "ntopn"]]
PROW = [["prop1", "pron1"], ["prcp1", "prcn1"], ["prop2", "pron2"], ["prcp2", "prcn2"], ["ptinp", "ptinn"],
        ["pcalp", "pcaln"], ["pxsp", "pxsn"], ["pxcp", "pxcn"], ["pb1"], ["pbk"], ["pvcn"], ["pvcp"], ["pref"],
        ["prk"], ["pmp", "pmn"], ["pkp", "pkn"], ["prst"], ["pop1", "pon1"], ["pckp", "pckn"], ["pcp", "pcn"],
        ["pdp", "pdn"], ["pdkp", "pdkn"], ["pfp1", "pfn1"], ["ptopp", "ptopn"]]
placed = {merged[name][0] for strip in NROW + PROW for name in strip}
missing = {first for first, _ in merged.values()} - placed
if missing:
    sys.exit(f"devices with no place in the floorplan: {sorted(missing)}")


def fingers_of(strip):
    devices = [merged[name][1] for name in strip]
    if len({(device["unit"], device["w"], device["l"], device["model"]) for device in devices}) > 1:
        sys.exit(f"a strip holds devices of one size and kind only: {strip}")
    kind = "p" if "pfet" in devices[0]["model"] else "n"
    # Fingers keep the schematic's unit width where they can, so mirrors and replicas see one model bin.
    folds = math.ceil(devices[0]["unit"] / WIDEST[kind] - 1e-9)
    width = math.floor(devices[0]["unit"] / folds * 200 + 1e-6) / 200
    count = folds * devices[0]["parallel"]
    if len(devices) == 1:
        order = [0] * count
    else:
        pattern = [0, 1, 1, 0] if count == 2 else [0, 0, 1, 1, 1, 1, 0, 0] if count % 2 == 0 else [0, 1]
        order = []
        while len(order) < 2 * count:
            order += pattern
        order = order[:2 * count]
    return devices, kind, width, [devices[i] for i in order]


def columns(fingers, pitch):
    """Columns (x, net) and fingers (x, gate) in order; diffusion breaks where no net is shared."""
    cols, gates, islands = [], [], []
    x, last = 0.0, None
    for device in fingers:
        drain, gate, source, _ = device["nodes"]
        if last == source:
            left, right = source, drain
        elif last == drain:
            left, right = drain, source
        else:
            if last is not None:
                islands.append((start, x))
                x += 0.7
            left, right, start = source, drain, x
            cols.append((x, left))
        gates.append((x + pitch / 2, gate))
        x += pitch
        cols.append((x, right))
        last = right
    islands.append((start, x))
    return cols, gates, islands


def plan_row(strips, parity):
    """Strip geometry along x, before the row's height is known."""
    plans, cursor = [], 2.0
    for strip in strips:
        devices, kind, width, fingers = fingers_of(strip)
        length = devices[0]["l"]
        pitch = max(length + 0.30, 0.50)
        cols, gates, islands = columns(fingers, pitch)
        sd_nets = list(dict.fromkeys(net for _, net in cols))
        gate_nets = list(dict.fromkeys(net for _, net in gates))
        left = cursor + 0.5
        bars = len(sd_nets) + len(gate_nets)
        first = math.ceil((cursor + 0.35) / SLOT)
        first += (first - parity) % 2
        slots = [(first + 2 * i) * SLOT for i in range(bars)]
        end = max(left + islands[-1][1] + 0.5, slots[-1] + 0.35)
        plans.append(dict(devices=devices, kind=kind, width=width, length=length, pitch=pitch, left=left,
                          cols=cols, gates=gates, islands=islands, sd=sd_nets, gate=gate_nets, slots=slots,
                          x0=cursor, x1=end))
        cursor = end + 0.7
    return plans, cursor


def draw_row(plans, frame, height, kind, sd_base, gate_base, tap_y, x_end):
    """Draws the devices of one row; returns the bars as (net, y, x) for the stubs."""
    bars = []
    implant = "nsdm" if kind == "n" else "psdm"
    for plan in plans:
        width, length, pitch, left = plan["width"], plan["length"], plan["pitch"], plan["left"]
        sd_y = {net: sd_base + i * BAR for i, net in enumerate(plan["sd"])}
        gate_y = {net: gate_base - i * BAR for i, net in enumerate(plan["gate"])}

        # diffusion, implant and threshold
        for start, stop in plan["islands"]:
            frame.box("diff", left + start - 0.145, 0, left + stop + 0.145, width)
        x0, x1 = left - 0.145, left + plan["islands"][-1][1] + 0.145
        frame.box(implant, x0 - 0.125, -0.125, x1 + 0.125, width + 0.125)
        if "lvt" in plan["devices"][0]["model"]:
            frame.box("lvtn", x0 - 0.18, -0.18, x1 + 0.18, width + 0.18)

        # source and drain columns up to their bars
        count = max(1, int((width - 0.16 - 0.17) / 0.34) + 1)
        span = (count - 1) * 0.34
        first = snap(width / 2 - span / 2)
        mcons = max(1, int((width - 0.16 - 0.17) / 0.36) + 1)
        lowest = snap(width / 2 - (mcons - 1) * 0.18)
        for x, net in plan["cols"]:
            x += left
            for i in range(count):
                frame.cut("licon", x, first + i * 0.34, 0.17)
            frame.box("li", x - 0.085, min(0.0, first - 0.165), x + 0.085, max(width, first + span + 0.165))
            for i in range(mcons):
                frame.cut("mcon", x, lowest + i * 0.36, 0.17)
            frame.box("met1", x - 0.13, min(0.0, lowest - 0.145), x + 0.13,
                      sd_y[net] + 0.16)
            frame.cut("via1", x, sd_y[net], 0.15)

        # gates, each finger contacted below the diffusion
        half = max(length / 2, 0.135)
        for x, net in plan["gates"]:
            x += left
            frame.box("poly", x - length / 2, -0.185, x + length / 2, width + 0.13)
            frame.box("poly", x - half, -0.515, x + half, -0.185)
            frame.cut("licon", x, -0.35, 0.17)
            frame.box("li", x - 0.085, -0.515, x + 0.085, -0.185)
            frame.cut("mcon", x, -0.35, 0.17)
            frame.box("met1", x - 0.13, gate_y[net] - 0.16, x + 0.13, -0.205)
            frame.cut("via1", x, gate_y[net], 0.15)
        gx = [x + left for x, _ in plan["gates"]]
        frame.box("npc", min(gx) - half - 0.1, -0.615, max(gx) + half + 0.1, -0.085)

        # bars, each with a slot for its stub
        for (net, y), slot in zip(list(sd_y.items()) + list(gate_y.items()), plan["slots"]):
            frame.box("met2", plan["x0"], y - 0.16, plan["x1"], y + 0.16)
            bars.append((net, frame.y(y), slot))

    # substrate or well taps
    tap_implant = "psdm" if kind == "n" else "nsdm"
    frame.box("tap", 0.3, tap_y - 0.25, x_end - 0.3, tap_y + 0.25)
    frame.box(tap_implant, 0.175, tap_y - 0.375, x_end - 0.175, tap_y + 0.375)
    frame.box("li", 0.3, tap_y - 0.085, x_end - 0.3, tap_y + 0.085)
    frame.box("met1", 0.3, tap_y - 0.2, x_end - 0.3, tap_y + 0.2)
    x = 0.6
    while x < x_end - 0.6:
        frame.cut("licon", x, tap_y, 0.17)
        frame.cut("mcon", x, tap_y, 0.17)
        x += 0.5
    return bars


nplans, nend = plan_row(NROW, 0)
pplans, pend = plan_row(PROW, 1)
row_end = max(nend, pend) + 2.0


def row_sizes(plans):
    height = max(plan["width"] for plan in plans)
    sd = max(len(plan["sd"]) for plan in plans)
    gates = max(len(plan["gate"]) for plan in plans)
    sd_base = height + 0.6
    gate_base = -1.0
    tap_y = gate_base - (gates - 1) * BAR - 1.0
    return height, sd_base, gate_base, tap_y, sd_base + (sd - 1) * BAR + 0.16


nsize, psize = row_sizes(nplans), row_sizes(pplans)

# supply taps reach their tracks at both row ends
tap_slots = {"vss": [0.7, row_end - 1.4], "vdd": [1.4, row_end - 0.7]}

# the channel: one met2 track per net, nets with disjoint spans share a track
nframe = Frame(-nsize[3] + 1.0, 1)
channel = nframe.y(nsize[4]) + 0.6
pending = []
for plans in (nplans, pplans):
    for plan in plans:
        for net, slot in zip(plan["sd"] + plan["gate"], plan["slots"]):
            pending.append((net, slot))
for net, xs in tap_slots.items():
    for x in xs:
        pending.append((net, x))

# capacitor nets leave the channel at the right, one vertical met3 line each
# The small caps' met3 top wires run right under the lines of later nets, so the lowest wire comes first.
CAP_NETS = ["vss", "topp", "bottomp", "bottomn", "sensep", "sensen", "topn", "refreshop", "refreshon", "refreshcn",
            "refreshcp", "cmc"]
line_x = {net: row_end + 0.5 + i * SLOT for i, net in enumerate(CAP_NETS)}
for net, x in line_x.items():
    pending.append((net, x))

# ports that no device uses get a short track of their own at the left
used = {net for net, _ in pending}
idle = [net for net in core_ports if net not in used]
idle_x = {net: -1.0 - i * SLOT for i, net in enumerate(idle)}
for net, x in idle_x.items():
    pending.append((net, x))
spans = {}
for net, x in pending:
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))
# The summing nodes take the outer tracks, so no channel wire of one runs beside the other.
tracks, track_of = [], {}
for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
    if net in ("topp", "topn"):
        continue
    for index, end in enumerate(tracks):
        if end + 1.0 < low:
            tracks[index] = high
            track_of[net] = index
            break
    else:
        track_of[net] = len(tracks)
        tracks.append(high)
track_of = {net: index + 1 for net, index in track_of.items()}
track_of["topp"], track_of["topn"] = 0, len(tracks) + 1
tracks += [0, 0]
track_y = {net: channel + 0.16 + index * TRACK for net, index in track_of.items()}
for net, (low, high) in spans.items():
    box("met2", low - 0.3, track_y[net] - 0.16, high + 0.3, track_y[net] + 0.16)
channel_top = channel + len(tracks) * TRACK + 0.6
for net, x in idle_x.items():
    cut("via2", x, track_y[net], 0.2)
    box("met3", x - 0.185, track_y[net] - 0.35, x + 0.185, track_y[net] + 0.35)
pframe = Frame(channel_top + psize[4], -1)


def stub(x, y0, y1):
    box("met3", x - 0.185, min(y0, y1) - 0.165, x + 0.185, max(y0, y1) + 0.165)
    cut("via2", x, y0, 0.2)
    cut("via2", x, y1, 0.2)


for plans, frame, size, kind in ((nplans, nframe, nsize, "n"), (pplans, pframe, psize, "p")):
    for net, y, x in draw_row(plans, frame, size[0], kind, size[1], size[2], size[3], row_end):
        stub(x, y, track_y[net])
    net = "vss" if kind == "n" else "vdd"
    for x in tap_slots[net]:
        y = frame.y(size[3])
        cut("via1", x, y, 0.15)
        box("met2", x - 0.185, y - 0.165, x + 0.185, y + 0.165)
        stub(x, y, track_y[net])

# the pfet well
low, high = pframe.y(psize[3] - 0.6), pframe.y(psize[0] + 0.5)
box("nwell", -0.2, min(low, high), row_end + 0.2, max(low, high))

# capacitor array: 2 x 5 units in a ring of dummies, small CMFB caps below it
UNIT = caps["cinp1"]["w"]
PITCH_X, PITCH_Y = 12.5, 14.5
ARRAY = ["ABGAB", "BAFBA"]
ROLE = {"A": ("topp", "bottomp"), "B": ("topn", "bottomn"), "F": ("topp", "sensep"), "G": ("topn", "sensen")}
array_x = line_x[CAP_NETS[-1]] + 2.0
# The middle gap's met2 wires must pass over the channel's tracks, and the ring's vss wire under them.
array_y = channel_top - 27.5
assert array_y + 0.5 * PITCH_Y + 0.7 < channel
met2_wires, met3_wires, met4_wires = {}, {}, {}


def capacitor(cx, cy, size):
    half = size / 2
    box("capm", cx - half, cy - half, cx + half, cy + half)
    box("met3", cx - half - 0.14, cy - half - 0.14, cx + half + 0.14, cy + half + 0.14)
    box("met4", cx - half, cy - half, cx + half, cy + half)
    count = int((size - 0.28 - 0.2) / 0.8) + 1
    first = -(count - 1) * 0.4
    for i in range(count):
        for j in range(count):
            cut("via3", cx + first + i * 0.8, cy + first + j * 0.8, 0.2)


def wire(wires, net, y, x):
    wires.setdefault((net, round(y, 3)), []).append(x)


for row in range(4):
    for column in range(7):
        cx = array_x + (column + 0.5) * PITCH_X
        cy = array_y + (row + 0.5) * PITCH_Y
        capacitor(cx, cy, UNIT)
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
            if row == 0 and column == 0:
                cut("via2", cx + plate + 1.2, cy, 0.2)
                wire(met2_wires, "vss", cy, cx + plate + 1.2)
            continue
        letter = ARRAY[row - 1][column - 1]
        top, bottom = ROLE[letter]

        # bottom plates to met2 wires in the middle gap, both rows on the same wires
        # Magic keeps another plate's met3 1.34 um from a capm, which sets the gap.
        slot = ["bottomp", "bottomn", "sensep", "sensen"].index(bottom)
        y = array_y + 1.5 * PITCH_Y + UNIT / 2 + 1.55 + slot * BAR
        edge, x = (cy + plate, cx - 3.5) if row == 1 else (cy - plate, cx - 2.5)
        box("met3", x - 0.185, edge, x + 0.185, y + (0.165 if row == 1 else -0.165))
        cut("via2", x, y, 0.2)
        wire(met2_wires, bottom, y, x)

        # top plates to met4 wires just outside the pair of rows (topp) or just inside it (topn)
        up = (row == 1) == (top == "topn")
        edge = cy + (UNIT / 2 if up else -UNIT / 2)
        y = edge + (1.0 if up else -1.0)
        box("met4", cx + 2.0, edge, cx + 3.0, y + (0.25 if up else -0.25))
        wire(met4_wires, top, y, cx + 2.5)

# small CMFB caps under the array, bottoms up to met2, tops down to met3 beyond the 1.2 um plate keep-out
SMALL = [("ccmp", "cmc", "sensep"), ("ccmn", "cmc", "sensen"), ("crp", "refreshcp", "refreshop"),
         ("crn", "refreshcn", "refreshon")]
small_y = array_y - 5.0
small_bottom = small_y - max(caps[name]["w"] for name, _, _ in SMALL) - 0.28
x = array_x + 1.0
for name, top, bottom in SMALL:
    size = caps[name]["w"]
    cx, cy = x + size / 2 + 0.14, small_y - size / 2 - 0.14
    capacitor(cx, cy, size)
    slot = ["sensep", "sensen", "refreshop", "refreshon"].index(bottom)
    y = small_y + 0.8 + slot * BAR
    box("met3", cx - 0.185, small_y, cx + 0.185, y + 0.165)
    cut("via2", cx, y, 0.2)
    wire(met2_wires, bottom, y, cx)
    slot = ["cmc", "refreshcp", "refreshcn"].index(top)
    y = small_bottom - 1.6 - slot * 0.8
    box("met4", cx + 0.6, cy - size / 2, cx + 1.1, y - 0.25)
    box("met3", cx + 0.6, y - 0.25, cx + 1.1, y + 0.25)
    cut("via3", cx + 0.85, y, 0.2)
    wire(met3_wires, top, y, cx + 0.85)
    x += size + 2.0

# wires to the lines, the lines to the channel
extent = {}
for layer, wires, height in (("met2", met2_wires, 0.32), ("met3", met3_wires, 0.5), ("met4", met4_wires, 0.5)):
    for (net, y), xs in wires.items():
        box(layer, line_x[net] - 0.2, y - height / 2, max(xs) + 0.3, y + height / 2)
        if layer == "met2":
            cut("via2", line_x[net], y, 0.2)
        elif layer == "met4":
            cut("via3", line_x[net], y, 0.2)
        low, high = extent.get(net, (track_y[net], track_y[net]))
        extent[net] = (min(low, y), max(high, y))
for net, (low, high) in extent.items():
    box("met3", line_x[net] - 0.165, low - 0.25, line_x[net] + 0.165, high + 0.25)
    cut("via2", line_x[net], track_y[net], 0.2)

# labels: every port and the nets that benches probe
for net in core_ports + ["topp", "topn", "cmc", "cmref", "refreshcp", "refreshcn", "refreshop", "refreshon",
                         "bottomp", "bottomn"]:
    low, _ = spans[net]
    cell.add(gdstk.Label(net, (snap(low), snap(track_y[net])), layer=LABEL[0], texttype=LABEL[1]))

library = gdstk.Library("navmdac", unit=1e-6, precision=1e-9)
library.add(cell)
output = ROOT / "build/layout/navmdac_core.gds"
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(output)
print(f"{output}: {cell.bounding_box()[1][0] - cell.bounding_box()[0][0]:.1f} x "
      f"{cell.bounding_box()[1][1] - cell.bounding_box()[0][1]:.1f} um, {len(tracks)} tracks")
