"""Draw navmdac_decode from its schematic netlist and write build/layout/navmdac_decode.gds."""

import math
import re
import sys

import gdstk

from drawing import ROOT, SLOT, TRACK, Frame, Sheet, draw_row, merge_parallel, pack_tracks, plan_row, read_subckt, \
    row_sizes, snap, spans_of, tap_stubs

METAL1_LABEL = (68, 5)
TIE_PITCH = 20.0


def size_of(device):
    return device["unit"], device["l"], device["model"], device["folds"]


def strips_of(group):
    """Neighbours of one size that share a source or drain go in one strip."""
    strips = []
    for device in group:
        last = strips[-1] if strips else None
        shared = last and set(device["nodes"][0:3:2]) & set(last[-1]["nodes"][0:3:2])
        if last and size_of(last[-1]) == size_of(device) and shared:
            last.append(device)
        else:
            strips.append([device])
    return strips


def place(strip, parity, cursor, private):
    """One strip; a stack node inside its diffusion keeps no contact, bar or track."""
    (plan,), _ = plan_row([strip], parity, cursor, lookahead=True)
    names = {device["name"] for device in strip}
    ends = {x for island in plan["islands"] for x in island}
    counts = {}
    for x, net in plan["cols"]:
        counts[net] = counts.get(net, 0) + 1
    stack = {net for x, net in plan["cols"]
             if counts[net] == 1 and x not in ends and private.get(net) and private[net] <= names}
    plan["cols"] = [(x, net) for x, net in plan["cols"] if net not in stack]
    plan["sd"] = [net for net in plan["sd"] if net not in stack]
    first = math.ceil((cursor + 0.35) / SLOT)
    first += (first - parity) % 2
    plan["slots"] = [(first + 2 * i) * SLOT for i in range(len(plan["sd"]) + len(plan["gate"]))]
    plan["x1"] = max(plan["left"] + plan["islands"][-1][1] + 0.5, plan["slots"][-1] + 0.35)
    return plan


def draw_logic(cell, left_ports, gate_of, rank=None):
    """An nfet row, the channel and a pfet row, the gates in netlist order or by rank, each gate's nfets and
    pfets from one x. Ports in left_ports leave on the channel at the left edge, the others at the right, vdd
    and vss on the rails."""
    sheet = Sheet(cell)
    box = sheet.box
    ports, devices = read_subckt(ROOT / f"netlist/{cell}.spice", cell)
    mos = {device["name"]: device for device in devices if "fet" in device["model"]}
    if len(mos) != len(devices):
        sys.exit(f"{cell} must hold transistors only")
    if set(left_ports) - set(ports):
        sys.exit(f"left ports that {cell} does not have: {sorted(set(left_ports) - set(ports))}")
    right_ports = [net for net in ports if net not in left_ports + ["vdd", "vss"]]

    # the schematic's finger count, since every drawn finger is simulated as a device
    for device in mos.values():
        device["folds"] = device["nf"]
    merged = merge_parallel(mos)

    gates = {}
    for name in mos:
        first, device = merged[name]
        if first == name:
            kind = "p" if "pfet" in device["model"] else "n"
            gates.setdefault(gate_of(name), {"n": [], "p": []})[kind].append(device)
    if rank:
        gates = dict(sorted(gates.items(), key=lambda item: rank(item[0])))

    # nets on sources and drains only and inside the cell, candidates for an uncontacted stack node
    private = {}
    for device in mos.values():
        for net in device["nodes"][0:3:2]:
            private.setdefault(net, set()).add(device["name"])
    for device in mos.values():
        private.pop(device["nodes"][1], None)
    for net in ports:
        private.pop(net, None)

    # rows, with a gap for a vss and a vdd tie to the channel every TIE_PITCH
    nplans, pplans = [], []
    ties = {"vss": [0.7], "vdd": [1.4]}
    cursor, last_tie = 2.0, 0.0
    for index, group in enumerate(gates.values()):
        ends = []
        for kind, plans, parity in (("n", nplans, 0), ("p", pplans, 1)):
            at = cursor
            for strip in strips_of(group[kind]):
                plans.append(place(strip, parity, at, private))
                at = plans[-1]["x1"] + 0.7
            ends.append(at)
        cursor = max(ends)
        if cursor - last_tie > TIE_PITCH and index < len(gates) - 1:
            edge = cursor - 0.35
            ties["vss"].append(math.ceil(edge / (2 * SLOT) - 1e-6) * 2 * SLOT)
            ties["vdd"].append(math.ceil((edge - SLOT) / (2 * SLOT) - 1e-6) * 2 * SLOT + SLOT)
            last_tie = max(ties["vss"][-1], ties["vdd"][-1])
            cursor = last_tie + 0.35
    row_end = snap(cursor + 1.3)
    ties["vss"].append(row_end - 1.4)
    ties["vdd"].append(row_end - 0.7)
    nsize, psize = row_sizes(nplans), row_sizes(pplans)
    edges = (-0.2, row_end + 0.2)

    # the channel
    nframe = Frame(sheet, -nsize[3], 1)
    channel = nframe.y(nsize[4]) + 0.6
    pending = [(net, slot) for plan in nplans + pplans for net, slot in zip(plan["sd"] + plan["gate"], plan["slots"])]
    pending += [(net, x) for net, xs in ties.items() for x in xs]
    pending += [(net, edges[0]) for net in left_ports] + [(net, edges[1]) for net in right_ports]
    spans = spans_of(pending)
    track_of, count = pack_tracks(spans)
    track_y = {net: channel + 0.16 + index * TRACK for net, index in track_of.items()}
    for net, (low, high) in spans.items():
        box("met2", max(low - 0.3, edges[0]), track_y[net] - 0.16, min(high + 0.3, edges[1]), track_y[net] + 0.16)
    channel_top = channel + count * TRACK + 0.6
    pframe = Frame(sheet, channel_top + psize[4], -1)

    for plans, frame, size, kind in ((nplans, nframe, nsize, "n"), (pplans, pframe, psize, "p")):
        for net, y, x in draw_row(plans, frame, size[0], kind, size[1], size[2], size[3], row_end):
            sheet.stub(x, y, track_y[net])
        net = "vss" if kind == "n" else "vdd"
        tap_stubs(sheet, frame, size, ties[net], track_y[net])

    # the pfet well
    low, high = pframe.y(psize[3] - 0.6), pframe.y(psize[0] + 0.5)
    box("nwell", edges[0], min(low, high), edges[1], max(low, high))

    # rails over the taps, out to both edges
    for net, frame, size in (("vss", nframe, nsize), ("vdd", pframe, psize)):
        y = frame.y(size[3])
        box("met1", edges[0], y - 0.24, edges[1], y + 0.24)
        sheet.cell.add(gdstk.Label(net, (snap(edges[0] + 0.3), snap(y)), layer=METAL1_LABEL[0],
                                   texttype=METAL1_LABEL[1]))

    for net in left_ports:
        sheet.label(net, edges[0] + 0.3, track_y[net])
    for net in right_ports:
        sheet.label(net, edges[1] - 0.3, track_y[net])

    sheet.write(f", {count} tracks, {len(nplans)} nfet and {len(pplans)} pfet strips")


def decode_gate(name):
    """xb6n1 and xb6p2 are both of gate b6."""
    found = re.match(r"(.+?)[np]\d*$", name)
    if not found:
        sys.exit(f"{name} does not name its kind")
    return found.group(1)


def decode_rank(gate):
    """The chain first, then the code bits, terms and forced codes, so th7 stays short, then the latches and
    each select's ph2 gate beside its drivers, so ph2 comes in at the right edge and stays short."""
    for index, initials in enumerate(["ab", "vwe", "t", "fgu", "l", "yd"]):
        if gate[0] in initials:
            return index, "1357sc".find(gate[1]) if index == 5 else 0
    sys.exit(f"gate {gate} has no place in the decode's order")


if __name__ == "__main__":
    draw_logic("navmdac_decode", ["th1", "th2", "th3", "th4", "th5", "th6", "th7", "cal", "cal_b", "test"], decode_gate,
               decode_rank)
