"""Drawing code shared by the gdstk layout scripts: layers, netlists, transistor rows and the channel."""

import functools
import math
import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
LAYER = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
             mcon=(67, 44), met1=(68, 20), via1=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20),
             via3=(70, 44), met4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44),
             npc=(95, 20), rpm=(86, 20), polyres=(66, 13))
LABEL = (69, 5)

# widest finger and routing pitches, um
WIDEST = {"n": 5.0, "p": 7.5}
BAR = 0.5
SLOT = 0.7
TRACK = 0.5


# the kit's typical model files, whose bins hold for every corner
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_pr/spice"


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), *LAYER[layer]))

    def cut(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stub(self, x, y0, y1):
        self.box("met3", x - 0.185, min(y0, y1) - 0.165, x + 0.185, max(y0, y1) + 0.165)
        self.cut("via2", x, y0, 0.2)
        self.cut("via2", x, y1, 0.2)

    def capacitor(self, cx, cy, size):
        """A MIM unit: capm on its met3 bottom plate, met4 top plate, a via3 array between."""
        half = size / 2
        self.box("capm", cx - half, cy - half, cx + half, cy + half)
        self.box("met3", cx - half - 0.14, cy - half - 0.14, cx + half + 0.14, cy + half + 0.14)
        self.box("met4", cx - half, cy - half, cx + half, cy + half)
        count = int((size - 0.28 - 0.2) / 0.8) + 1
        first = -(count - 1) * 0.4
        for i in range(count):
            for j in range(count):
                self.cut("via3", cx + first + i * 0.8, cy + first + j * 0.8, 0.2)

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[0], texttype=LABEL[1]))

    def write(self, note=""):
        library = gdstk.Library("navmdac", unit=1e-6, precision=1e-9)
        library.add(self.cell)
        output = ROOT / f"build/layout/{self.cell.name}.gds"
        output.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(output)
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        print(f"{output}: {x1 - x0:.1f} x {y1 - y0:.1f} um{note}")


class Frame:
    """Row coordinates, y measured from the diffusion's edge; the pfet row is mirrored (sign -1)."""

    def __init__(self, sheet, origin, sign):
        self.sheet, self.origin, self.sign = sheet, snap(origin), sign

    def box(self, layer, x0, y0, x1, y1):
        self.sheet.box(layer, x0, self.y(y0), x1, self.y(y1))

    def cut(self, layer, x, y, size):
        self.sheet.cut(layer, x, self.y(y), size)

    def y(self, y):
        return self.origin + self.sign * y


# netlists
def read_subckt(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    body = text.split(f".subckt {name}")[1].split(".ends")[0].splitlines()
    ports = body[0].split()
    devices = []
    for line in body[1:]:
        words = line.split(";")[0].split("$")[0].split()
        if words and words[0].lower().startswith("x"):
            params = dict(word.split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            devices.append(dict(name=words[0][1:], nodes=nodes[:-1], model=nodes[-1],
                                w=float(params.get("w", 0)), l=float(params.get("l", 0)),
                                m=int(params.get("m", 1)), nf=int(params.get("nf", 1))))
    return ports, devices


def merge_parallel(mos):
    """Parallel devices, and the copies of one with m, are drawn as one."""
    groups = {}
    for name, device in mos.items():
        drain, gate, source, _ = device["nodes"]
        key = (tuple(sorted((drain, source))), gate, device["model"], device["l"])
        groups.setdefault(key, []).append(name)
    merged = {}
    for names in groups.values():
        first = dict(mos[names[0]], w=sum(mos[n]["w"] * mos[n]["m"] for n in names), unit=mos[names[0]]["w"],
                     parallel=sum(mos[n]["m"] for n in names))
        for name in names:
            merged[name] = (names[0], first)
    return merged


# transistor rows
def spread(counts, rotate):
    """Unit pairs of several devices, each device's pairs spread evenly about the middle of the array."""
    keys = []
    for index, count in enumerate(counts):
        # An odd unit goes in the middle, or at the end where a middle one would break every later pair.
        units = [2] * (count // 2)
        if count % 2:
            units.insert(len(units) if rotate else len(units) // 2, 1)
        for k, size in enumerate(units):
            key = (k + 0.5) / len(units)
            # Ties go the other way in the right half, so equal devices share a centroid.
            keys.append((key, index if key <= 0.5 else -index, index, size))
    order = [index for *_, index, size in sorted(keys) for _ in range(size)]
    # Devices that share only their drain would meet source to source, so the array starts half a pair on.
    return order[1:] + order[:1] if rotate else order


@functools.cache
def model_bins(model):
    """Length and width ranges (lmin, lmax, wmin, wmax) of a kit device's model bins, um."""
    path = MODELS / f"{model}__tt.pm3.spice"
    if not path.is_file():
        sys.exit(f"no model file for {model}: {path}")
    ranges = re.findall(r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s+wmax\s*=\s*(\S+)",
                        path.read_text())
    if not ranges:
        sys.exit(f"no model bins in {path}")
    return [tuple(float(value) * 1e6 for value in bounds) for bounds in ranges]


def model_bin(model, width, length):
    """ngspice takes the last bin in the file whose ranges hold the size, ends included, so a 3 um pfet
    falls in the bin of 2 to 3 um."""
    held = [index for index, (lmin, lmax, wmin, wmax) in enumerate(model_bins(model))
            if lmin - 1e-6 <= length <= lmax + 1e-6 and wmin - 1e-6 <= width <= wmax + 1e-6]
    if not held:
        sys.exit(f"{model} w={width} l={length} lies in no model bin")
    return held[-1]


def finger_width(unit, folds):
    return math.floor(unit / folds * 200 + 1e-6) / 200


def mirrored(counts):
    """Every device's fingers, half each side of the middle in mirror order, so all share one centroid."""
    left, remaining = [], [count // 2 for count in counts]
    while any(remaining):
        for index, count in enumerate(remaining):
            take = min(2, count)
            left += [index] * take
            remaining[index] -= take
    return left + left[::-1]


def folds_of(device):
    """Fingers of one copy, from the widest finger of its kind unless the floorplan sets them."""
    kind = "p" if "pfet" in device["model"] else "n"
    return device.get("folds") or math.ceil(device["unit"] / WIDEST[kind] - 1e-9)


def fingers_of(devices):
    if len({(device["unit"], device["l"], device["model"], device.get("folds")) for device in devices}) > 1:
        sys.exit(f"a strip holds devices of one size and kind only: {[device['name'] for device in devices]}")
    kind = "p" if "pfet" in devices[0]["model"] else "n"
    unit, length, model = devices[0]["unit"], devices[0]["l"], devices[0]["model"]
    parallel = [device["parallel"] for device in devices]

    # Fingers keep the schematic's unit width where they can, so mirrors and replicas see one model bin.
    folds = folds_of(devices[0])
    width = finger_width(unit, folds)

    # An odd count of fingers cannot share a centroid with its partner, so a matched pair takes one fold
    # more where the narrower finger stays in the same model bin.
    if (len(devices) == 2 and devices[0].get("matched") and parallel[0] == parallel[1] and folds * parallel[0] % 2
            and "folds" not in devices[0]):
        if model_bin(model, finger_width(unit, folds + 1), length) == model_bin(model, width, length):
            folds += 1
            width = finger_width(unit, folds)

    counts = [folds * count for count in parallel]
    if len(devices) == 1:
        order = [0] * counts[0]
    elif len(set(counts)) == 1 and counts[0] % 2 == 0:
        order = mirrored(counts)
    elif len(devices) == 2 and counts[0] == counts[1]:
        order = [0, 1] * counts[0]
    else:
        sources = {device["nodes"][2] for device in devices}
        drains = {device["nodes"][0] for device in devices}
        order = spread(counts, len(sources) > 1 and len(drains) == 1)
    return devices, kind, width, [devices[i] for i in order]


def columns(fingers, pitch, lookahead=False):
    """Columns (x, net) and fingers (x, gate) in order; diffusion breaks where no net is shared."""
    cols, gates, islands = [], [], []
    x, last = 0.0, None
    for index, device in enumerate(fingers):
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
            # With lookahead, an island starts on its drain where the next finger shares only the source.
            after = fingers[index + 1]["nodes"] if lookahead and index + 1 < len(fingers) else []
            if source in after[0:3:2] and drain not in after[0:3:2]:
                left, right = drain, source
            cols.append((x, left))
        gates.append((x + pitch / 2, gate))
        x += pitch
        cols.append((x, right))
        last = right
    islands.append((start, x))
    return cols, gates, islands


def mirror_columns(fingers, pitch, lookahead=False):
    """Columns of a strip in mirror order, planned from the middle out so its breaks are mirrored too."""
    cols, gates, islands = columns(fingers[len(fingers) // 2:], pitch, lookahead)
    middle = islands[-1][1]
    cols = [(middle - x, net) for x, net in reversed(cols) if x > 0] + [(middle + x, net) for x, net in cols]
    gates = [(middle - x, net) for x, net in reversed(gates)] + [(middle + x, net) for x, net in gates]
    (start, stop), rest = islands[0], islands[1:]
    islands = ([(middle - b, middle - a) for a, b in reversed(rest)] + [(middle - stop, middle + stop)]
               + [(middle + a, middle + b) for a, b in rest])
    return cols, gates, islands


def plan_row(strips, parity, cursor=2.0, lookahead=False):
    """Strip geometry along x, before the row's height is known."""
    plans = []
    for strip in strips:
        devices, kind, width, fingers = fingers_of(strip)
        length = devices[0]["l"]
        pitch = max(length + 0.30, 0.50)
        names = [device["name"] for device in fingers]
        if len(set(names)) > 1 and names == names[::-1]:
            cols, gates, islands = mirror_columns(fingers, pitch, lookahead)
        else:
            cols, gates, islands = columns(fingers, pitch, lookahead)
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
                          x0=cursor, x1=end, fingers=[device["name"] for device in fingers]))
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


def row_sizes(plans):
    height = max(plan["width"] for plan in plans)
    sd = max(len(plan["sd"]) for plan in plans)
    gates = max(len(plan["gate"]) for plan in plans)
    sd_base = height + 0.6
    gate_base = -1.0
    tap_y = gate_base - (gates - 1) * BAR - 1.0
    return height, sd_base, gate_base, tap_y, sd_base + (sd - 1) * BAR + 0.16


# the channel
def spans_of(pending):
    spans = {}
    for net, x in pending:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return spans


def pack_tracks(spans):
    """One met2 track per net, nets with disjoint spans share a track."""
    tracks, track_of = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(tracks):
            if end + 1.0 < low:
                tracks[index] = high
                track_of[net] = index
                break
        else:
            track_of[net] = len(tracks)
            tracks.append(high)
    return track_of, len(tracks)


def tap_stubs(sheet, frame, size, xs, track_y):
    for x in xs:
        y = frame.y(size[3])
        sheet.cut("via1", x, y, 0.15)
        sheet.box("met2", x - 0.185, y - 0.165, x + 0.185, y + 0.165)
        sheet.stub(x, y, track_y)
