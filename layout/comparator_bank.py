#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

# slot geometry in um; the schematic gives each device's fingers, none wider than WMAX
WMAX = 6.0
ROW = 0.29
GAP = 0.5
TAP = 0.41
X0 = 3.37
PITCH = 10.04
# s runs between the rail and the line gates, away from out2 and f, because their coupling to s
# cost 3 ns of decision time at ss, -40 C. The settle gates, low in the slot, and the out3 gates
# of the feedback inverter, around the middle, share one column.
TRACK = {
    "ctl": -2.8, "foot": -2.34, "settle": -1.88, "lg": -1.88, "og": -1.42, "sg": -0.96, "line": -0.5,
    "s": 0.3, "rail": 0.76, "out2": 1.22, "mid": 1.68, "f": 2.14, "tb": 2.6, "out3": 3.06,
}

# topology that the drawing assumes, checked against the schematic
TIQ = {
    "xh": "h pre vdd vdd", "xp1": "p1 line h vdd", "xp2": "s line p1 p1",
    "xn2": "s line n1 vss", "xn1": "n1 line f vss", "xf": "f foot vss vss",
    "xq1": "q1 s vdd vdd", "xq2": "out2 s q1 vdd", "xm2": "out2 s m1 vss", "xm1": "m1 s vss vss",
    "xkp": "p1 settle_n vdd vdd", "xkn": "n1 settle vss vss",
    "xeq_n": "s eq out2 vss", "xeq_p": "s eq_n out2 vdd",
    "xa_p1": "a1 out2 vdd vdd", "xa_p2": "out3 out2 a1 vdd", "xa_n2": "out3 out2 a2 vss",
    "xa_n1": "a2 out2 af vss", "xa_f": "af foot vss vss",
    "xb_h": "bh latch_n vdd vdd", "xb_p1": "b1 out3 bh vdd", "xb_p2": "out2 out3 b1 vdd",
    "xb_n2": "out2 out3 b2 vss", "xb_n1": "b2 out3 bf vss", "xb_f": "bf latch vss vss",
    "xo1": "tb out2 vdd vdd", "xo2": "tb foot vdd vdd", "xo3": "tb out2 o1 vss", "xo4": "o1 foot vss vss",
}
TIQ_PORTS = "line foot pre settle settle_n eq eq_n latch latch_n tb s f vdd vss"
CONTROL = ["foot", "pre", "settle", "settle_n", "eq", "eq_n", "latch", "latch_n"]
BOW = {"xsw": "s on t2 vss", "xt2": "t2 line t1 vss", "xkt": "t1 settle vss vss", "xt1": "t1 line f vss"}
BOW_PORTS = "s line on f settle vss"
DRIVER = {
    "xeq_delay1_n": "eq_delay1 pre vss vss", "xeq_delay1_p": "eq_delay1 pre vdd vdd",
    "xeq_delay2_n": "eq_slow eq_delay1 vss vss", "xeq_delay2_p": "eq_slow eq_delay1 vdd vdd",
    "xeq_n_n": "eq_n eq_slow vss vss", "xeq_n_p": "eq_n eq_slow vdd vdd",
    "xeq_n": "eq eq_n vss vss", "xeq_p": "eq eq_n vdd vdd",
    "xsettle_n": "settle_n settle vss vss", "xsettle_p": "settle_n settle vdd vdd",
    "xlatch_n": "latch_n latch vss vss", "xlatch_p": "latch_n latch vdd vdd",
}
# the equalizer chain in pairs of inverters, each pair on one strip with the first output next to
# the lower tap row: nfets below it, pfets in an island well of the driver slot. That keeps
# eq_delay1 and eq_slow, which the long-channel pair drives, to a few microns of wire.
CHAIN = [("xeq_delay1_n", "xeq_delay2_n"), ("xeq_n_n", "xeq_n"),
         ("xeq_delay1_p", "xeq_delay2_p"), ("xeq_n_p", "xeq_p")]


def snap(value):
    return round(value / 0.005) * 0.005


def read_subckts(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    subckts, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = subckts[words[1]] = {
                "ports": [w for w in words[2:] if "=" not in w],
                "params": dict(w.split("=", 1) for w in words[2:] if "=" in w),
                "locals": [],
                "devices": [],
            }
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0].lower() == ".param":
            name, value = "".join(words[1:]).split("=", 1)
            current["locals"].append((name, value))
        elif current is not None and words[0][0] in "xX":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            current["devices"].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


def evaluate(text, scope):
    return float(eval(text.strip("{}"), {"__builtins__": {"max": max, "min": min, "ceil": math.ceil}}, scope))


def sizes(devices, defaults, params, expected, local=()):
    # each device's whole width and its m fingers, which fold() draws as the schematic writes them
    assert {name: " ".join(nodes) for name, nodes, _, _ in devices} == expected
    scope = {k: evaluate(v, {}) for k, v in defaults.items()}
    scope.update({k: evaluate(v, scope) for k, v in params.items()})
    for name, value in local:
        scope[name] = evaluate(value, scope)
    return {name: (evaluate(p["w"], scope) * evaluate(p.get("m", "1"), scope), evaluate(p["l"], scope),
                   round(evaluate(p.get("m", "1"), scope)))
            for name, _, _, p in devices}


def fold(devices, nodes, roles, contacted):
    # devices[k] = (w, l, gate role, gate net, fingers) joins nodes[k] and nodes[k + 1]
    fingers = devices[0][4]
    assert devices[0][0] / fingers <= WMAX + 1e-9, "finger wider than the slot"
    order = [0]
    for finger in range(fingers):
        order += list(range(1, len(nodes))) if finger % 2 == 0 else list(range(len(nodes) - 2, -1, -1))
    # stack nodes on the mid track need contacts only where fingers meet or a keeper holds them
    last = len(nodes) - 1
    rows = [(roles[i], nodes[i])
            if fingers > 1 or i in (0, last) or roles[i] != "mid" or nodes[i] in contacted else None
            for i in order]
    gates = [devices[min(a, b)][1:4] for a, b in zip(order, order[1:])]
    return {"w": snap(devices[0][0] / fingers), "rows": rows, "gates": gates}


def chain(devices, nodes, roles, contacted=()):
    # a width change splits the stack, and the shared node is contacted in both strips
    strips, start = [], 0
    for k in range(1, len(devices) + 1):
        if k == len(devices) or devices[k][0] != devices[start][0] or devices[k][4] != devices[start][4]:
            strips.append(fold(devices[start:k], nodes[start:k + 1], roles[start:k + 1], contacted))
            start = k
    return strips


def comparator_blocks(tiq, bows):
    def dev(size, role, net):
        width, length, fingers = size
        return (width, length, role, net, fingers)

    blocks = {
        "foot": chain([dev(tiq["xf"], "foot", "foot")], ["vss", "f"], ["rail", "f"]),
        "nkeep": chain([dev(tiq["xkn"], "settle", "settle")], ["vss", "n1"], ["rail", "mid"]),
        "nstack": chain([dev(tiq["xn1"], "line", "line"), dev(tiq["xn2"], "line", "line")],
                        ["f", "n1", "s"], ["f", "mid", "s"], contacted=["n1"]),
        "nsecond": chain([dev(tiq["xm1"], "sg", "s"), dev(tiq["xm2"], "sg", "s")],
                         ["vss", "m1", "out2"], ["rail", "mid", "out2"]),
        "neq": chain([dev(tiq["xeq_n"], "ctl", "eq")], ["s", "out2"], ["s", "out2"]),
        "nout": chain([dev(tiq["xo4"], "foot", "foot"), dev(tiq["xo3"], "og", "out2")],
                      ["vss", "o1", "tb"], ["rail", "mid", "tb"]),
        "ncopy": chain([dev(tiq["xa_f"], "foot", "foot"), dev(tiq["xa_n1"], "og", "out2"),
                        dev(tiq["xa_n2"], "og", "out2")],
                       ["vss", "af", "a2", "out3"], ["rail", "f", "mid", "out3"]),
        "nfeedback": chain([dev(tiq["xb_f"], "ctl", "latch"), dev(tiq["xb_n1"], "lg", "out3"),
                            dev(tiq["xb_n2"], "lg", "out3")],
                           ["vss", "bf", "b2", "out2"], ["rail", "f", "mid", "out2"]),
        "pfeedback": chain([dev(tiq["xb_h"], "ctl", "latch_n"), dev(tiq["xb_p1"], "lg", "out3"),
                            dev(tiq["xb_p2"], "lg", "out3")],
                           ["vdd", "bh", "b1", "out2"], ["rail", "f", "mid", "out2"]),
        "pcopy": chain([dev(tiq["xa_p1"], "og", "out2"), dev(tiq["xa_p2"], "og", "out2")],
                       ["vdd", "a1", "out3"], ["rail", "mid", "out3"]),
        "peq": chain([dev(tiq["xeq_p"], "ctl", "eq_n")], ["s", "out2"], ["s", "out2"]),
        "psecond": chain([dev(tiq["xq1"], "sg", "s"), dev(tiq["xq2"], "sg", "s")],
                         ["vdd", "q1", "out2"], ["rail", "mid", "out2"]),
        "pout": chain([dev(tiq["xo2"], "foot", "foot"), dev(tiq["xo1"], "og", "out2")],
                      ["vdd", "tb", "vdd"], ["rail", "tb", "rail"]),
        "pkeep": chain([dev(tiq["xkp"], "ctl", "settle_n")], ["vdd", "p1"], ["rail", "mid"]),
        # the header node takes the f track, which is free above the island
        "pupper": chain([dev(tiq["xh"], "ctl", "pre"), dev(tiq["xp1"], "line", "line")],
                        ["vdd", "h", "p1"], ["rail", "f", "mid"]),
        "plower": chain([dev(tiq["xp2"], "line", "line")], ["p1", "s"], ["mid", "s"]),
    }
    # bow fingers below the second stage, where the tb column is still free for the switch node
    for bus, bow in bows.items():
        t2, t1 = bus + "_t2", bus + "_t1"
        blocks[bus] = chain([dev(bow["xsw"], "ctl", bus), dev(bow["xt2"], "line", "line"),
                             dev(bow["xt1"], "line", "line")],
                            ["s", t2, t1, "f"], ["s", "tb", "mid", "f"], contacted=[t1])
        blocks[bus] += chain([dev(bow["xkt"], "settle", "settle")], [t1, "vss"], ["mid", "rail"])
    return blocks


def driver_strips(driver):
    # every inverter crosses from the substrate to the wells, so each of its nets takes a column
    # of its own in the driver slot; the delay nodes take the columns next to the diffusion
    gate_roles = iter(["og", "sg", "line", "settle", "foot", "ctl"])
    drain_roles = iter(["out2", "s", "mid", "f", "tb", "out3"])
    inputs, outputs = {}, {}
    for nodes in DRIVER.values():
        output, source, _, _ = nodes.split()
        if source not in inputs:
            inputs[source] = next(gate_roles)
        if output not in outputs:
            outputs[output] = next(drain_roles)

    def inverter(name):
        output, source, rail, _ = DRIVER[name].split()
        width, length, fingers = driver[name]
        return (width, length, inputs[source], source, fingers), output, rail

    # strips listed from the lower tap row outwards, and from the bottom of each row
    strips = {"below": [], "island": [], "vss": [], "vdd": []}
    for near, far in CHAIN:
        (near, near_out, rail), (far, far_out, _) = inverter(near), inverter(far)
        devices, nodes = [near, far], [near_out, rail, far_out]
        if rail == "vss":
            devices, nodes = devices[::-1], nodes[::-1]
        roles = [outputs.get(node, "rail") for node in nodes]
        strips["below" if rail == "vss" else "island"] += chain(devices, nodes, roles)
    for name in DRIVER:
        if not any(name in pair for pair in CHAIN):
            device, output, rail = inverter(name)
            strips[rail] += chain([device], [rail, output], ["rail", outputs[output]])
    return strips, inputs, outputs


def tie_off(strip, rail):
    # dummy devices with every terminal on the rail, which netgen drops as shorted
    rows = [(row[0] if row else "rail", rail) for row in strip["rows"]]
    gates = [(l, role, rail) for l, role, _ in strip["gates"]]
    return {"w": strip["w"], "rows": rows, "gates": gates}


def strip_height(strip):
    return ROW * len(strip["rows"]) + sum(l for l, _, _ in strip["gates"])


def block_height(strips):
    return sum(strip_height(s) for s in strips) + GAP * (len(strips) - 1)


class Bank:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("comparator_bank")
        self.regions = {name: db.Region() for name in LAYERS}

    def box(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(db.Box(*(round(snap(v) * 1000) for v in (x1, y1, x2, y2))))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y):
        self.square("via", x, y, 0.15)
        self.box("met1", x - 0.16, y - 0.2, x + 0.16, y + 0.2)
        self.box("met2", x - 0.16, y - 0.2, x + 0.16, y + 0.2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.Text(text, round(snap(x) * 1000), round(snap(y) * 1000)))

    def tap(self, kind, x1, y1, x2, y2, metal):
        self.box("tap", x1, y1, x2, y2)
        self.box("li", x1, y1, x2, y2)
        horizontal = x2 - x1 > y2 - y1
        length = (x2 - x1) if horizontal else (y2 - y1)
        for pitch, cut, size in ((0.34, "licon", 0.17), (0.4, "mcon", 0.17)):
            if cut == "mcon" and not metal:
                continue
            count = int((length - 0.4) / pitch) + 1
            for k in range(count):
                offset = snap((length - (count - 1) * pitch) / 2) + k * pitch
                if horizontal:
                    self.square(cut, x1 + offset, (y1 + y2) / 2, size)
                else:
                    self.square(cut, (x1 + x2) / 2, y1 + offset, size)
        if metal:
            self.box("met1", x1, y1, x2, y2)
        self.regions["psdm" if kind == "p" else "nsdm"].insert(
            db.Region(db.Box(*(round(snap(v) * 1000) for v in (x1, y1, x2, y2)))).sized(125))

    def strip(self, sx, y, strip, points):
        x0, w = sx + X0, strip["w"]
        self.box("diff", x0, y, x0 + w, y + strip_height(strip))
        count = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-9))
        first = snap(x0 + (w - (2 * count - 1) * 0.17) / 2 + 0.085)
        previous = None
        for k, row in enumerate(strip["rows"]):
            if row:
                role, net = row
                yc = y + ROW / 2
                for c in range(count):
                    self.square("licon", first + 0.34 * c, yc, 0.17)
                right = max(first + 0.34 * (count - 1) + 0.165, sx + X0 + TRACK[role] + 0.085)
                self.box("li", first - 0.165, yc - 0.085, right, yc + 0.085)
                points.append((role, net, yc))
            y += ROW
            if k == len(strip["gates"]):
                break
            length, role, net = strip["gates"][k]
            tx, yc, pad = sx + X0 + TRACK[role], y + length / 2, max(length, 0.27)
            self.box("poly", tx - 0.165, y, x0 + w + 0.13, y + length)
            self.box("poly", tx - 0.165, yc - pad / 2, tx + 0.165, yc + pad / 2)
            self.square("licon", tx, yc, 0.17)
            self.box("li", tx - 0.085, yc - 0.175, tx + 0.085, yc + 0.175)
            # pads of neighbouring gates on one net are joined, being closer than poly spacing
            if previous and previous[:2] == (role, net):
                self.box("poly", tx - 0.165, previous[2], tx + 0.165, yc)
                self.box("li", tx - 0.085, previous[2], tx + 0.085, yc)
            previous = (role, net, yc)
            points.append((role, net, yc))
            y += length

    def tracks(self, sx, points, reach):
        spans = {}
        for role, net, y in points:
            low, high = spans.get((role, net), (y, y))
            spans[(role, net)] = (min(low, y), max(high, y))
            self.square("mcon", sx + X0 + TRACK[role], y, 0.17)
        for (role, net), (low, high) in spans.items():
            ends = reach.get((role, net), [])
            low, high = min([low, *ends]), max([high, *ends])
            if high - low < 0.3:
                low, high = (low + high) / 2 - 0.15, (low + high) / 2 + 0.15
            tx = sx + X0 + TRACK[role]
            self.box("met1", tx - 0.115, low - 0.145, tx + 0.115, high + 0.145)

    def save(self, path):
        for name, region in self.regions.items():
            self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(region.merged())
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def main(output):
    cells = read_subckts(ROOT / "cells/comparator_bank.spice")
    bank_ports = cells["comparator_bank"]["ports"]
    instances = cells["comparator_bank"]["devices"]
    tiq_cell, bow_cell = cells["tiq_comparator"], cells["bow_finger"]
    assert tiq_cell["ports"] == TIQ_PORTS.split()
    assert bow_cell["ports"] == BOW_PORTS.split()

    # comparators in schematic order, each with the trim fingers on its s node
    slots = []
    for _, nodes, model, params in instances:
        if model != "tiq_comparator":
            continue
        port = dict(zip(tiq_cell["ports"], nodes))
        assert all(port[name] == name for name in ["line", *CONTROL, "vdd", "vss"])
        bows = {}
        for _, bow, bow_model, bow_params in instances:
            if bow_model == "bow_finger" and bow[0] == port["s"]:
                assert bow == [port["s"], "line", bow[2], port["f"], "settle", "vss"]
                bows[bow[2]] = sizes(bow_cell["devices"], bow_cell["params"], bow_params, BOW, bow_cell["locals"])
        tiq = sizes(tiq_cell["devices"], tiq_cell["params"], params, TIQ, tiq_cell["locals"])
        slots.append({"kind": "comparator", "tb": port["tb"], "blocks": comparator_blocks(tiq, bows)})
    driver = sizes([d for d in instances if d[2].startswith("sky130_fd_pr__")], {}, {}, DRIVER)
    slots = [dict(slots[0], kind="dummy")] + slots + [dict(slots[-1], kind="dummy")]

    buses = sorted({b for s in slots for b in s["blocks"] if b.startswith("bow")})
    n_order = ["foot", "nkeep", "nstack"] + buses + ["nsecond", "neq", "nout", "ncopy", "nfeedback"]
    p_order = ["pfeedback", "pcopy", "peq", "psecond", "pout", "pkeep", "pupper"]

    # shared rows: every block sits at one height in every slot
    base, height = {}, {}

    def place(names, y):
        for name in names:
            base[name] = y
            height[name] = max(block_height(s["blocks"][name]) for s in slots if name in s["blocks"])
            y += height[name] + GAP
        return y - GAP

    n_top = place(n_order, TAP + 0.45)
    ptap_low = n_top + 0.45
    island_bottom = ptap_low + TAP + 0.4
    island_tap = island_bottom + 0.3
    island_top = place(["plower"], island_tap + TAP + 0.45) + 0.3
    ptap_high = island_top + 0.4
    nwell_bottom = ptap_high + TAP + 0.5
    ntap_low = nwell_bottom + 0.3
    spine = (ptap_high + TAP + ntap_low) / 2
    p_top = place(p_order, ntap_low + TAP + 0.45)
    top = p_top + 0.45
    width = (len(slots) + 1) * PITCH

    bank = Bank()
    bus_y = {}
    for index, slot in enumerate(slots):
        sx = index * PITCH
        x = {role: sx + X0 + offset for role, offset in TRACK.items()}
        kind = slot["kind"]
        points = []
        for name in n_order + ["plower"] + p_order:
            rail = "vss" if name in n_order else "vdd"
            y = base[name]
            for strip in slot["blocks"].get(name, []):
                bank.strip(sx, y, tie_off(strip, rail) if kind == "dummy" else strip, points)
                y += strip_height(strip) + GAP

        # the lower first-stage pfet sits in a well of its own, tied to its source p1
        bank.tap("n", sx + X0, island_tap, sx + X0 + WMAX, island_tap + TAP, False)
        tie = ("rail", "vdd") if kind == "dummy" else ("mid", "p1")
        points.append((*tie, island_tap + TAP / 2))
        bank.box("nwell", sx + X0 - 0.3, island_bottom, sx + X0 + WMAX + 0.2, island_top)
        rails = {"vss": TAP / 2, "vdd": top + TAP / 2}
        bank.tracks(sx, points, {(role, net): [rails[net]] for role, net, _ in points if net in rails})

        for section in (n_order, ["plower"], p_order):
            bank.box("npc", x["ctl"] - 0.185, base[section[0]], x["line"] + 0.185,
                     base[section[-1]] + height[section[-1]])
        if kind != "comparator":
            continue

        # control buses meet the lowest gate of their net
        for net in CONTROL + [bus for bus in buses if bus in slot["blocks"]]:
            gate, role = min((level, role) for role, name, level in points if name == net)
            bank.via(x[role], gate)
            assert bus_y.setdefault(net, gate) == gate
        bank.via(x["line"], spine)
        for gate, drain in (("sg", "s"), ("og", "out2"), ("lg", "out3")):
            y = min(p[2] for p in points if p[0] == gate)
            bank.via(x[gate], y)
            bank.via(x[drain], y)
            bank.box("met2", x[gate], y - 0.15, x[drain], y + 0.15)
        tb = [p[2] for p in points if p[:2] == ("tb", "tb")]
        bank.label("met1", slot["tb"], x["tb"], (min(tb) + max(tb)) / 2)

    # phase drivers in a slot of their own beyond the last dummy
    sx = len(slots) * PITCH
    x = {role: sx + X0 + offset for role, offset in TRACK.items()}
    strips, inputs, outputs = driver_strips(driver)
    points = []

    # equalizer chain around the lower tap row
    y = n_top
    for strip in strips["below"]:
        y -= strip_height(strip)
        bank.strip(sx, y, strip, points)
        y -= GAP
    below = y + GAP
    y = base["plower"]
    for strip in strips["island"]:
        bank.strip(sx, y, strip, points)
        y += strip_height(strip) + GAP
    assert y - GAP <= island_top - 0.3
    bank.tap("n", sx + X0, island_tap, sx + X0 + WMAX, island_tap + TAP, False)
    points.append(("rail", "vdd", island_tap + TAP / 2))
    bank.box("nwell", sx + X0 - 0.3, island_bottom, sx + X0 + WMAX + 0.2, island_top)

    # settle and latch inverters from the bottom of each row
    for rail, y, limit in (("vss", base[n_order[0]], below - GAP), ("vdd", base[p_order[0]], p_top)):
        for strip in strips[rail]:
            bank.strip(sx, y, strip, points)
            y += strip_height(strip) + GAP
        assert y - GAP <= limit

    reach = {("rail", "vss"): [TAP / 2], ("rail", "vdd"): [top + TAP / 2]}
    for net, y in bus_y.items():
        role = outputs.get(net) or inputs.get(net)
        if role:
            reach[role, net] = [y]
            bank.via(x[role], y)
    # inverters in series meet on straps across the lower tap row, which no bus crosses
    nets = sorted(set(inputs) & set(outputs))
    y = (n_top + base["plower"]) / 2 - 0.3 * (len(nets) - 1)
    assert y - 0.2 >= n_top
    for net in nets:
        for role in (inputs[net], outputs[net]):
            bank.via(x[role], y)
            reach.setdefault((role, net), []).append(y)
        bank.box("met2", x[inputs[net]], y - 0.15, x[outputs[net]], y + 0.15)
        y += 0.6
    assert y - 0.4 <= base["plower"]
    bank.tracks(sx, points, reach)
    for section in (n_order, ["plower"], p_order):
        bank.box("npc", x["ctl"] - 0.185, base[section[0]], x["line"] + 0.185,
                 base[section[-1]] + height[section[-1]])

    # guard rings: tap rows along the bank and a tap stripe at every slot boundary
    edge = TAP / 2
    bank.tap("p", -edge, 0, width + edge, TAP, True)
    bank.tap("p", -edge, ptap_low, width + edge, ptap_low + TAP, False)
    bank.tap("p", -edge, ptap_high, width + edge, ptap_high + TAP, False)
    bank.tap("n", -edge, ntap_low, width + edge, ntap_low + TAP, False)
    bank.tap("n", -edge, top, width + edge, top + TAP, True)
    for index in range(len(slots) + 2):
        bank.tap("p", index * PITCH - edge, TAP, index * PITCH + edge, ptap_low, True)
        bank.tap("p", index * PITCH - edge, ptap_low + TAP, index * PITCH + edge, ptap_high, True)
        bank.tap("n", index * PITCH - edge, ntap_low + TAP, index * PITCH + edge, top, True)
    bank.box("nwell", -edge - 0.3, nwell_bottom, width + edge + 0.3, top + TAP + 0.3)

    # implants: n+ below the pfet wells and p+ from there up, apart from the taps
    taps_p, taps_n = bank.regions["psdm"].merged(), bank.regions["nsdm"].merged()
    left, right = round((-edge - 0.125) * 1000), round((width + edge + 0.125) * 1000)
    split = round((ptap_low + TAP) * 1000) + 125
    bank.regions["nsdm"] += db.Region(db.Box(left, -125, right, split)) - taps_p
    bank.regions["psdm"] += db.Region(db.Box(left, split, right, round((top + TAP) * 1000) + 125)) - taps_n

    # line spine and control buses across the bank
    bank.box("met2", -edge, spine - 0.5, width + edge, spine + 0.5)
    bank.label("met2", "line", width / 2, spine)
    for net, y in bus_y.items():
        bank.box("met2", -edge, y - 0.15, width + edge, y + 0.15)
        if net in bank_ports:
            bank.label("met2", net, width / 2, y)
    bank.label("met1", "vss", width / 2, TAP / 2)
    bank.label("met1", "vdd", width / 2, top + TAP / 2)

    labelled = {t.text_string for t in bank.cell.shapes(bank.layout.layer(*LABELS["met1"])).each()}
    labelled |= {t.text_string for t in bank.cell.shapes(bank.layout.layer(*LABELS["met2"])).each()}
    assert labelled == set(bank_ports), sorted(set(bank_ports) ^ labelled)
    bank.save(output)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/comparator_bank.gds")
