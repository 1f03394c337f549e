import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "met2.label": (69, 5),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}

# contacted source and drain length, wide enough that the gate stub fits
# between the source and drain stubs
SD = 0.48
GAP = 0.27
STUB = 0.26
WIRE = 0.14
TRACK_TOP = -1.0
TRACK_PITCH = 0.42


def nm(value):
    return int(round(value * 200)) * 5


def parse(name):
    text = open(os.path.join(ROOT, "circuits", name + ".spice")).read()
    text = re.sub(r"\n\+", " ", text)
    devices, ports = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("x"):
            values = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            model = plain[-1]
            devices.append({"name": words[0], "nets": plain[1:-1], "model": model,
                            "w": float(values["w"]), "l": float(values["l"]), "m": int(values.get("m", 1))})
    return ports, devices


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top_cell = self.layout.create_cell(name)
        self.rows = []
        self.cell = None
        self.row()

    # rows, each with its own channel below it
    def row(self):
        if self.cell is not None:
            self.rows.append((self.cell, self.pins, self.units, self.top))
        self.cell = self.layout.create_cell(f"{self.name}_row{len(self.rows)}")
        self.pins = []
        self.units = []
        self.x = 0.0
        self.top = TRACK_TOP

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    # contact column
    def column(self, cx, y1, y2, net):
        """licons along a diffusion or tap strip from y1 to y2, li over them, and a met1 stub down"""
        count = max(1, int((y2 - y1 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        start = (y1 + y2) / 2 - (count - 1) * 0.17
        for n in range(count):
            self.square("licon", cx, start + n * 0.34, 0.17)
        li_bottom, li_top = start - 0.17, start + (count - 1) * 0.34 + 0.17
        self.box("li", cx - 0.085, li_bottom, cx + 0.085, li_top)
        self.mcons(cx, li_bottom, li_top)
        self.pins.append((net, cx, li_top - 0.02, "met1", li_bottom - 0.06))

    def mcons(self, cx, y1, y2):
        count = max(1, int((y2 - y1 - 0.17) / 0.36 + 1e-6) + 1)
        start = (y1 + y2) / 2 - (count - 1) * 0.18
        for n in range(count):
            self.square("mcon", cx, start + n * 0.36, 0.17)

    # transistor
    def mos(self, device, height):
        w, l = device["w"], device["l"]
        drain, gate, source = device["nets"][:3]
        x0 = self.x
        self.box("diff", x0, 0, x0 + 2 * SD + l, w)
        self.box("poly", x0 + SD, -0.17, x0 + SD + l, w + 0.13)
        if device["model"].endswith("_lvt"):
            self.box("lvtn", x0 + SD - 0.18, -0.18, x0 + SD + l + 0.18, w + 0.18)
        gx = x0 + SD + l / 2
        self.box("poly", gx - 0.135, -0.5, gx + 0.135, -0.17)
        self.box("npc", gx - 0.185, -0.52, gx + 0.185, -0.15)
        self.square("licon", gx, -0.335, 0.17)
        self.box("li", gx - 0.085, -0.505, gx + 0.085, -0.165)
        self.square("mcon", gx, -0.335, 0.17)
        self.pins.append((gate, gx, -0.19, "met1", -0.565))
        self.column(x0 + 0.145, 0, w, source)
        self.column(x0 + 2 * SD + l - 0.145, 0, w, drain)
        self.x = x0 + 2 * SD + l + GAP
        return x0, self.x - GAP

    # substrate or well tap
    def tap(self, net, height):
        x0 = self.x
        self.box("tap", x0, 0, x0 + 0.41, max(height, 0.41))
        self.column(x0 + 0.205, 0, max(height, 0.41), net)
        self.x = x0 + 0.41 + GAP
        return x0, x0 + 0.41

    # one well or substrate group
    def group(self, items, kind):
        height = max(0.41, *[item["w"] for item in items if isinstance(item, dict)])
        first = self.x
        implant = {"n": ("nsdm", "psdm"), "p": ("psdm", "nsdm")}[kind]
        for item in items:
            if isinstance(item, dict):
                x1, x2 = self.mos(item, height)
                layer = implant[0]
            else:
                x1, x2 = self.tap(item, height)
                layer = implant[1]
            self.box(layer, x1 - GAP / 2, -0.135, x2 + GAP / 2, height + 0.135)
        if kind == "p":
            self.box("nwell", first - 0.18 - GAP / 2, -0.21, self.x - GAP / 2 + 0.18, height + 0.21)
        self.x += 1.2

    # guard ring
    def ring(self, groups):
        """a substrate tap ring, on tap and li only, around the groups"""
        left = self.x
        self.x += 1.0
        for items, kind in groups:
            self.group(items, kind)
        right = self.x - 0.2
        self.x = right + 0.41 + 1.2
        height = max(item["w"] for items, _ in groups for item in items if isinstance(item, dict))
        bottom, top = -1.2, height + 0.81
        sides = [(left, bottom, right + 0.41, bottom + 0.41), (left, top - 0.41, right + 0.41, top),
                 (left, bottom, left + 0.41, top), (right, bottom, right + 0.41, top)]
        for x1, y1, x2, y2 in sides:
            self.box("tap", x1, y1, x2, y2)
            upright = x2 - x1 < y2 - y1
            if upright:
                self.box("li", x1 + 0.12, y1, x2 - 0.12, y2)
            else:
                self.box("li", x1, y1 + 0.12, x2, y2 - 0.12)
            # the upright sides leave the corners to the others' contacts
            along = (y2 - y1 if upright else x2 - x1) - (1.2 if upright else 0)
            count = int((along - 0.41) / 0.6) + 1
            for n in range(count):
                offset = 0.205 + n * 0.6 + (0.6 if upright else 0)
                cx, cy = ((x1 + x2) / 2, y1 + offset) if upright else (x1 + offset, (y1 + y2) / 2)
                self.square("licon", cx, cy, 0.17)
        self.box("psdm", left - 0.125, bottom - 0.125, right + 0.535, bottom + 0.535)
        # the ring's implant meets the groups' own, to avoid narrow gaps
        self.box("psdm", left - 0.125, height + 0.135, right + 0.535, top + 0.125)
        self.box("psdm", left - 0.125, bottom - 0.125, left + 1.0 - GAP / 2, top + 0.125)
        self.box("psdm", right - 0.125, bottom - 0.125, right + 0.535, top + 0.125)
        self.square("mcon", left + 0.205, bottom + 0.205, 0.17)
        self.pins.append(("vss", left + 0.205, bottom + 0.27, "met1", bottom + 0.06))
        self.top = min(self.top, bottom - 0.8)

    # mim capacitor units below the channel
    def capacitors(self, units, x):
        """units as (top plate, bottom plate, side), left to right from x"""
        for top, bottom, side in units:
            self.units.append((x, top, bottom, side))
            self.pins.append((bottom, x + 0.365, None, "met3", None))
            self.pins.append((top, x + side / 2 + 0.14, None, "met4", None))
            x += side + 0.28 + 1.2

    def unit(self, x, ytop, side):
        plate = side + 0.28
        self.box("met3", x, ytop - plate, x + plate, ytop)
        self.box("capm", x + 0.14, ytop - 0.14 - side, x + 0.14 + side, ytop - 0.14)
        self.box("met4", x + 0.24, ytop - 0.04 - side, x + 0.04 + side, ytop - 0.24)
        count = int((side - 0.6 - 0.2) / 0.8) + 1
        start = x + 0.14 + side / 2 - (count - 1) * 0.4
        for i in range(count):
            for j in range(count):
                self.square("via3", start + i * 0.8, ytop - 0.14 - side / 2 - (count - 1) * 0.4 + j * 0.8, 0.2)

    # routing channels and trunks
    def finish(self, ports, statics=(), last=(), first=(), near=(), alone=()):
        """routes each row in its own channel and joins the rows on met3 trunks"""
        self.rows.append((self.cell, self.pins, self.units, self.top))
        nets = []
        for _, pins, _, _ in self.rows:
            nets.append({})
            for net, x, y, layer, low in pins:
                nets[-1].setdefault(net, []).append((x, y, layer, low))

        # a trunk for each net in more than one row, clear of the others and of the capacitor pins
        used = [x for row in nets for pins in row.values() for x, _, layer, _ in pins if layer != "met1"]
        edge = min(x for row in nets for pins in row.values() for x, *_ in pins) - 1.2
        shared = sorted({net for row in nets for net in row if sum(net in other for other in nets) > 1}, key=lambda net: (net not in statics, net))
        trunks = {}
        for net in shared:
            if net in statics:
                x = edge
                edge -= 0.8
            else:
                spans = [(min(x for x, *_ in row[net]), max(x for x, *_ in row[net])) for row in nets if net in row]
                middle = (max(left for left, _ in spans) + min(right for _, right in spans)) / 2
                steps = (0.4 * ((n + 1) // 2) * (-1) ** n for n in range(400))
                x = next(middle + step for step in steps if all(abs(middle + step - other) >= 0.8 for other in used))
            x = nm(x) / 1000
            used.append(x)
            trunks[net] = x

        label = self.layout.layer(*LAYERS["met2.label"])
        labelled = set()
        landings = {}
        for number, (cell, pins, units, top) in enumerate(self.rows):
            self.cell = cell
            row = nets[number]
            spans = []
            for net, found in row.items():
                xs = [x for x, *_ in found] + ([trunks[net]] if net in trunks else [])
                spans.append((2 if net in last else -0.5 if net in near else net in statics, min(xs) - 0.2, max(xs) + 0.2, net))
            # nets in first share one span on the nearest tracks, in their order
            together = [span for span in spans if span[3] in first and span[3] not in statics]
            if together:
                left, right = min(span[1] for span in together), max(span[2] for span in together)
                spans = [span if span[3] not in first else (-1, *span[1:]) for span in spans if span not in together]
                spans += [(-1, left, right, net) for *_, net in together]
            ends = []
            placed = []
            for _, left, right, net in sorted(spans, key=lambda span: (span[0], first.index(span[3]) if span[3] in first else 0, span[1])):
                track = next((n for n, end in enumerate(ends) if end + 0.3 <= left), len(ends))
                if track == len(ends):
                    ends.append(right)
                ends[track] = right
                if net in alone and track == len(ends) - 1:
                    ends.append(float("inf"))
                placed.append((net, left, right, top - track * TRACK_PITCH))
            ytop = min(yt for *_, yt in placed) - 2.0
            for net, left, right, yt in placed:
                self.box("met2", left, yt - 0.13, right, yt + 0.13)
                for x, y, layer, low in row[net]:
                    if layer == "met1":
                        self.box("met1", x - STUB / 2, yt - 0.16, x + STUB / 2, yt + 0.16)
                        self.box("met1", x - WIRE / 2, yt, x + WIRE / 2, low)
                        self.box("met1", x - STUB / 2, low, x + STUB / 2, y + 0.08)
                        self.square("via1", x, yt, 0.15)
                        continue
                    self.box("met2", x - 0.185, yt - 0.14, x + 0.185, yt + 0.14)
                    self.square("via2", x, yt, 0.2)
                    if layer == "met3":
                        self.box("met3", x - 0.165, ytop, x + 0.165, yt + 0.165)
                    else:
                        self.box("met3", x - 0.19, yt - 0.32, x + 0.19, yt + 0.32)
                        self.square("via3", x, yt, 0.2)
                        self.box("met4", x - 0.2, ytop - 0.3, x + 0.2, yt + 0.165)
                if net in trunks:
                    self.box("met2", trunks[net] - 0.185, yt - 0.14, trunks[net] + 0.185, yt + 0.14)
                    self.square("via2", trunks[net], yt, 0.2)
                    landings.setdefault(net, []).append((number, yt))
                if net in ports and net not in labelled:
                    labelled.add(net)
                    cell.shapes(label).insert(db.Text(net, nm(left + 0.1), nm(yt)))
            for x, _, _, side in units:
                self.unit(x, ytop, side)

        # rows stacked downwards, 0.8 um apart
        offsets = []
        bottom = 0.0
        for number, (cell, *_) in enumerate(self.rows):
            box = cell.bbox()
            offset = 0.0 if number == 0 else bottom - 0.8 - box.top * 0.001
            offsets.append(offset)
            bottom = offset + box.bottom * 0.001
            self.top_cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(0, nm(offset)))))
        self.cell = self.top_cell
        for net, x in trunks.items():
            ys = [offsets[number] + yt for number, yt in landings[net]]
            self.box("met3", x - 0.165, min(ys) - 0.165, x + 0.165, max(ys) + 0.165)
        self.top_cell.flatten(-1, True)
        missing = [port for port in ports if not any(port in row for row in nets)]
        if missing:
            sys.exit(f"ports with no pin: {missing}")

    def write(self):
        folder = os.path.join(ROOT, "build", "layout")
        os.makedirs(folder, exist_ok=True)
        self.layout.write(os.path.join(folder, self.name + ".gds"))


def segments(devices, plan, every=5):
    """the plan's groups of device names, with a tap at each end and after every few devices"""
    found = {device["name"]: device for device in devices}
    groups = []
    for kind, names in plan:
        net = "vss" if kind == "n" else found[names[0]]["nets"][3]
        items = []
        for n, name in enumerate(names):
            if n % every == 0:
                items.append(net)
            items.append(found.pop(name))
        groups.append((items + [net], kind))
    if found:
        sys.exit(f"devices not placed: {sorted(found)}")
    return groups


def deadtime():
    ports, devices = parse("deadtime")

    def stage(kind, number):
        return [name for name in (f"xs{number}{kind}", f"xcs{number}" * (kind == "n"), f"xf{number}{kind}") if name in {device["name"] for device in devices}]

    def mux(kind, *groups):
        return [f"xm{group}{half}{kind}" for group in groups for half in "ab"]

    # a row for each pair of stages, with the first multiplexer level at their
    # taps and the later levels in the rows between their inputs
    rows = [
        [("n", ["xqninvn"] + stage("n", 1)), ("p", ["xqninvp"] + stage("p", 1) + stage("p", 2)),
         ("n", stage("n", 2) + mux("n", "00", "10")), ("p", mux("p", "00", "10"))],
        [("n", stage("n", 3)), ("p", stage("p", 3) + stage("p", 4)),
         ("n", stage("n", 4) + mux("n", "01", "2") + ["xg1n", "xg2n", "xoutn"]), ("p", mux("p", "01", "2") + ["xg1p", "xg2p", "xoutp"])],
        [("n", stage("n", 5)), ("p", stage("p", 5) + stage("p", 6)),
         ("n", stage("n", 6) + mux("n", "02", "11")), ("p", mux("p", "02", "11"))],
        [("n", stage("n", 7)), ("p", stage("p", 7) + stage("p", 8)),
         ("n", stage("n", 8) + mux("n", "03") + ["xselinv0n", "xselinv1n", "xselinv2n"]), ("p", mux("p", "03") + ["xselinv0p", "xselinv1p", "xselinv2p"])],
    ]
    groups = segments(devices, [group for row in rows for group in row])
    drawing = Drawing("deadtime")
    for number, row in enumerate(rows):
        if number:
            drawing.row()
        for items, kind in groups[:len(row)]:
            drawing.group(items, kind)
        groups = groups[len(row):]
    drawing.finish(ports, ["vss", "vctl"] + [f"sel{n}{suffix}" for n in range(3) for suffix in ("", "b")])
    drawing.write()


def sampler():
    ports, devices = parse("sampler")

    # the input pair in four fingers each, common centroid, with a dummy at each end
    pair = {device["name"]: device for device in devices if device["name"] in ("xinp", "xinm")}
    devices = [device for device in devices if device["name"] not in pair]
    fingers = []
    for n, name in enumerate(["xinp", "xinm", "xinm", "xinp", "xinp", "xinm", "xinm", "xinp"]):
        fingers.append(f"{name}{n}")
        devices.append(dict(pair[name], name=f"{name}{n}", w=pair[name]["w"] / 4))
    for name in ("xpairdummy0", "xpairdummy1"):
        devices.append({"name": name, "nets": ["vss"] * 4, "model": "sky130_fd_pr__nfet_01v8", "w": 2, "l": 2})

    # reset, then the strobe chain with the done latch, then the strongarm with
    # its output stages above the attenuators
    plan = [
        ("p", ["xq1p", "xq2p"]),
        ("n", ["xq1n", "xq2n", "xh1n", "xh2n", "xrs", "xrr"]),
        ("p", ["xh1p", "xh2p"]),
        ("n", ["xvcmcap"]),
        ("n", ["xc1n", "xc2n"]),
        ("p", ["xc1p", "xc2p", "xc3p", "xc4p"]),
        ("n", ["xc3n", "xc4n", "xc5n", "xg1na", "xg1nb", "xg2n", "xg3n"]),
        ("p", ["xc5p", "xg1pa", "xg1pb", "xg2p", "xg3p", "xd1pa", "xd1pb", "xd2pa", "xd2pb", "xd2pc"]),
        ("n", ["xd1na", "xd1nb", "xd2na", "xd2nb", "xd2nc", "xhd", "xhdb"]),
        ("n", ["xtail", "xpairdummy0"] + fingers + ["xpairdummy1", "xlnp", "xlnm"]),
        ("p", ["xlpp", "xlpm", "xpdp", "xpdm", "xpop", "xpom"]),
        ("n", ["xom1n", "xop1n", "xe1na", "xe1nb", "xe2na", "xe2nb", "xhe", "xheb"]),
        ("p", ["xom1p", "xop1p", "xe1pa", "xe1pb", "xe2pa", "xe2pb"]),
    ]
    groups = segments([device for device in devices if "fet" in device["model"]], plan)
    drawing = Drawing("sampler")
    for items, kind in groups[:4]:
        drawing.group(items, kind)
    drawing.row()
    for items, kind in groups[4:9]:
        drawing.group(items, kind)
    drawing.row()
    drawing.ring(groups[9:11])
    for items, kind in groups[11:]:
        drawing.group(items, kind)

    # attenuator units, interdigitated so that each capacitor's centroid is the array's
    caps = {device["name"]: device for device in devices if "cap_mim" in device["model"]}
    order = ["xcst", "xcrt", "xcsb", "xcrb", "xcrb", "xcsb", "xcrt", "xcst"] * 2
    units = [("vss", "vss", 5)]
    used = {}
    for name in order:
        used[name] = used.get(name, -1) + 1
        device = caps[f"{name}{used[name]}"]
        units.append((device["nets"][0], device["nets"][1], device["w"]))
    units.append(("vss", "vss", 5))
    drawing.capacitors(units, 2.0)
    # the attenuator outputs take the tracks farthest from the strongarm, behind
    # the supplies, to avoid a kick from tail or the latch that reads as offset.
    # the pair and latch nodes share one span between vctl and vss, so that each
    # side sees the same neighbours, because 2 fF between outp and outm is an
    # offset of more than 5 mv
    drawing.finish(ports, ["vss", "vctl", "vst_ctl"], ["xs", "xr", "sw"], ["vctl", "dm", "outp", "outm", "dp", "vss"])
    drawing.write()


def oneshot():
    ports, devices = parse("oneshot")

    # copies of m as devices of their own, and wide devices in fingers of at most 5 um
    drawn = []
    for device in devices:
        fingers = max(1, int(-(-device["w"] // 5)))
        copies = device["m"] * fingers
        for n in range(copies):
            name = device["name"] if copies == 1 else f"{device['name']}_{n}"
            drawn.append(dict(device, name=name, w=device["w"] / fingers))
    names = [device["name"] for device in drawn]

    def copies(name):
        return [found for found in names if re.fullmatch(name + r"(_\d+)?", found)]

    logic = [
        ("n", ["xblkinvn", "xen3n1", "xen3n2", "xen3n3", "xeninvn", "xrdyinvn", "xqpn1", "xqpn2", "xqpinvn"]),
        ("p", ["xblkinvp", "xen3p1", "xen3p2", "xen3p3", "xeninvp", "xrdyinvp", "xqpp1", "xqpp2", "xqpinvp"]),
        ("n", [f"xcinv{n}n" for n in range(4)] + [f"xnor4n{n}" for n in range(4)] + ["xc1invn"]
         + [f"xnor3n{n}" for n in range(1, 4)] + ["xc2invn"] + [f"xnand4n{n}" for n in range(4)] + ["xc15invn"]),
        ("p", [f"xcinv{n}p" for n in range(4)] + [f"xnor4p{n}" for n in range(4)] + ["xc1invp"]
         + [f"xnor3p{n}" for n in range(1, 4)] + ["xc2invp"] + [f"xnand4p{n}" for n in range(4)] + ["xc15invp"]),
        ("n", copies("xsink") + copies("xsinkdum")),
    ]
    placed = {name for _, group in logic for name in group}
    groups = segments([device for device in drawn if device["name"] in placed], logic)

    # a tap beside every decoupling finger, because a 15 um channel leaves its far end
    # beyond the latch-up distance of a tap at every fifth device
    decoupling = ["vss"]
    for device in drawn:
        if device["name"].startswith("xnbdec"):
            decoupling += [device, "vss"]
    groups.append((decoupling, "n"))
    logic.append(None)

    # timing units in mirrored pairs
    # each pair is cap, hold and nMOS switch, the two pMOS switches in one well, then
    # the partner's nMOS switch, hold and cap, so that every unit net has the same pins
    # at the same distances and the bit nets grow exactly with the weight
    found = {device["name"]: device for device in drawn}

    def flipped(name):
        device = found[name]
        drain, gate, source = device["nets"][:3]
        return dict(device, nets=[source, gate, drain] + device["nets"][3:])

    units = [("c15", "xcc15")] + [("b3", f"xcb3u{n}") for n in range(8)] + [("b2", f"xcb2u{n}") for n in range(4)]
    units += [("b1", "xcb1u0"), ("b1", "xcb1u1"), ("b0", "xcb0u0"), ("c2", "xcc2"), ("c1", "xcc1")]
    taken = {}
    slices = []
    for bit, capacitor in units:
        number = taken.get(bit, 0)
        taken[bit] = number + 1
        switch_n, switch_p, hold = (copies(prefix)[number] for prefix in (f"xtg{bit}n", f"xtg{bit}p", f"xhold{bit}"))
        slices.append((switch_n, switch_p, hold, capacitor))
    drivers_n = ["xcbase", "xsinksw", "xkilltrig", "xkillrdy", "xkillblk", "vss", "xfb", "xfben", "xdetn"]
    drivers_p = ["xpre", "xdetp"]

    bank = []
    pending = []
    for number in range(0, len(slices), 2):
        (left_n, left_p, left_hold, left_cap), (right_n, right_p, right_hold, right_cap) = slices[number:number + 2]
        bank.append((["vss"] + pending + [found[left_cap], found[left_hold], found[left_n], "vss"], "n"))
        bank.append((["vctl", found[left_p], flipped(right_p), "vctl"], "p"))
        pending = [flipped(right_n), flipped(right_hold), found[right_cap]]
    pending += ["vss"] + [found.get(name, name) for name in drivers_n]
    bank.append((["vss"] + pending + ["vss"], "n"))
    bank.append((["vctl"] + [found[name] for name in drivers_p] + ["vctl"], "p"))
    groups += bank

    drawing = Drawing("oneshot")
    for items, kind in groups[:len(logic)]:
        drawing.group(items, kind)
    drawing.row()
    for items, kind in groups[len(logic):]:
        drawing.group(items, kind)

    # pbias is a port of the block that the one-shot leaves unconnected, so it gets a
    # pin of its own clear of the devices
    drawing.pins.append(("pbias", drawing.x, -0.3, "met1", -0.6))
    # the ramp takes the track nearest the devices with the next track left empty, and the
    # unit nets take the tracks after it. a net beside the ramp adds its coupling to every
    # code, and a unit net there adds load that leaves when its bit is selected.
    # nbias is kept clear the same way, because en beside it kicked nbias at every trigger
    # edge and the pulse 1.5 us later was 0.4 to 0.7% longer
    drawing.finish(ports, ["vctl"], first=["ramp", "nbias"], alone=["ramp", "nbias"], near=[f"r{name}" for name in ("c1", "c2", "c15")] + [f"rb{n}" for n in range(4)])
    drawing.write()


CELLS = {"deadtime": deadtime, "sampler": sampler, "oneshot": oneshot}

if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        CELLS[name]()
