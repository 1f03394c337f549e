import functools
import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "met2.label": (69, 5),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
DEVICE_LAYERS = ("nwell", "diff", "tap", "poly", "li", "met1")

# contacted source and drain length, wide enough that the gate stub fits
# between the source and drain stubs
SD = 0.48
GAP = 0.27
STUB = 0.26
WIRE = 0.14
TRACK_TOP = -1.0
PITCH = 0.42
WIDEST = 12.5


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
            devices.append({"name": words[0], "nets": plain[1:-1], "model": plain[-1],
                            "w": float(values["w"]), "l": float(values["l"]), "m": int(values.get("m", 1))})
    return ports, devices


# model bins
@functools.lru_cache(maxsize=None)
def model_bins(model):
    pending = [os.path.join(KIT, "libs.tech", "ngspice", "corners", "tt.spice")]
    found = []
    while pending:
        path = pending.pop()
        if not os.path.isfile(path):
            sys.exit(f"missing kit file {path}")
        text = open(path).read()
        found += re.findall(rf"^\.model {re.escape(model)}__model\.\d+ \w+\s*\n(?:\*.*\n)*"
                            r"\+ lmin = (\S+) lmax = (\S+) wmin = (\S+) wmax = (\S+)", text, re.M)
        for include in re.findall(r'^\.include "(\S+)"', text, re.M):
            if os.path.basename(include).startswith(model + "__"):
                pending.append(os.path.normpath(os.path.join(os.path.dirname(path), include)))
    if not found:
        sys.exit(f"no model bins for {model}")
    return [tuple(round(float(value) * 1e9) for value in row) for row in found]


def model_bin(model, w, l):
    w, l = round(w * 1000), round(l * 1000)
    inside = [n for n, (lmin, lmax, wmin, wmax) in enumerate(model_bins(model)) if lmin <= l < lmax and wmin <= w < wmax]
    if len(inside) != 1:
        sys.exit(f"{model} w={w / 1000:g} l={l / 1000:g} lies in {len(inside)} model bins")
    return inside[0]


def check_bins(pairs):
    """exits if a drawn finger falls in another model bin than its schematic device"""
    wrong = [f"{finger['name']} (w={finger['w']:g} l={finger['l']:g} against w={device['w']:g} l={device['l']:g})"
             for device, finger in pairs if "fet" in device["model"]
             and model_bin(finger["model"], finger["w"], finger["l"]) != model_bin(device["model"], device["w"], device["l"])]
    if wrong:
        sys.exit("fingers outside the model bin of their schematic device: " + ", ".join(wrong))


def split(devices):
    """copies of m, and fingers of at most WIDEST um, as devices of their own"""
    drawn = []
    for device in devices:
        count = math.ceil(device["w"] / WIDEST - 1e-9) if "fet" in device["model"] else 1
        copies = device["m"] * count
        for n in range(copies):
            name = device["name"] if copies == 1 else f"{device['name']}_{n}"
            drawn.append((device, dict(device, name=name, w=device["w"] / count, m=1)))
    check_bins(drawn)
    return {finger["name"]: finger for _, finger in drawn}


def flipped(device):
    drain, gate, source = device["nets"][:3]
    return dict(device, nets=[source, gate, drain] + device["nets"][3:])


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top_cell = self.layout.create_cell(name)
        self.rows = []
        self.placed = {}
        self.row()

    # rows, each over a channel of tracks, or mirrored under the channel of the row before
    def row(self, flip=False, ring=False):
        self.cell = self.layout.create_cell(f"{self.name}_row{len(self.rows)}")
        self.pins, self.units = [], []
        self.rows.append({"cell": self.cell, "pins": self.pins, "units": self.units, "flip": flip, "ring": ring})
        self.x = 0.0

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def column(self, cx, y1, y2, net):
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

    def mos(self, device):
        w, l = device["w"], device["l"]
        drain, gate, source = device["nets"][:3]
        x0 = self.placed[device["name"]] = self.x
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

    def tap(self, net, height):
        x0 = self.x
        self.box("tap", x0, 0, x0 + 0.41, max(height, 0.41))
        self.column(x0 + 0.205, 0, max(height, 0.41), net)
        self.x = x0 + 0.41 + GAP
        return x0, x0 + 0.41

    # one well or substrate group of devices, taps and set-off positions
    def group(self, items, kind):
        height = max([0.41] + [item["w"] for item in items if isinstance(item, dict)])
        first = edge = self.x - GAP / 2
        implant = {"n": ("nsdm", "psdm"), "p": ("psdm", "nsdm")}[kind]
        for item in items:
            if isinstance(item, float):
                if item < self.x - 1e-6:
                    sys.exit(f"{self.name}: no room to reach x = {item:g}, already at {self.x:g}")
                self.x = item
                continue
            if isinstance(item, dict):
                _, x2 = self.mos(item)
                layer = implant[0]
            else:
                _, x2 = self.tap(item, height)
                layer = implant[1]
            self.box(layer, edge, -0.135, x2 + GAP / 2, height + 0.135)
            edge = x2 + GAP / 2
        if kind == "p":
            self.box("nwell", first - 0.18, -0.21, edge + 0.18, height + 0.21)
        self.x += 1.2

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

    # substrate tap ring with li and met1 along it
    def ring(self, x1, y1, x2, y2):
        for a, b, c, d, upright in ((x1, y1, x2, y1 + 0.41, False), (x1, y2 - 0.41, x2, y2, False),
                                    (x1, y1, x1 + 0.41, y2, True), (x2 - 0.41, y1, x2, y2, True)):
            self.box("tap", a, b, c, d)
            self.box("psdm", a - 0.125, b - 0.125, c + 0.125, d + 0.125)
            inset = (0.12, 0) if upright else (0, 0.12)
            self.box("li", a + inset[0], b + inset[1], c - inset[0], d - inset[1])
            self.box("met1", a + inset[0] * 0.6, b + inset[1] * 0.6, c - inset[0] * 0.6, d - inset[1] * 0.6)
            # the upright sides leave the corners to the others' contacts
            start, end = (b + 0.805, d - 0.805) if upright else (a + 0.205, c - 0.205)
            for n in range(int((end - start) / 0.6 + 1e-6) + 1):
                cx, cy = ((a + c) / 2, start + n * 0.6) if upright else (start + n * 0.6, (b + d) / 2)
                self.square("licon", cx, cy, 0.17)
                self.square("mcon", cx, cy, 0.17)

    # hand-given tracks and straps
    def finish(self, ports, routes, local="", straps=None, alone=""):
        """routes holds a table of net and track for each channel, top track first"""
        local, alone, straps = set(local.split()), set(alone.split()), straps or {}
        channels = []
        tables = iter(routes)
        for number, row in enumerate(self.rows):
            row["channel"] = len(channels) - row["flip"]
            if row["flip"]:
                channels[-1]["rows"].append(number)
                continue
            words = next(tables, "").split()
            channels.append({"rows": [number], "tracks": dict(zip(words[::2], map(int, words[1::2])))})
        if next(tables, None) is not None:
            sys.exit(f"{self.name}: more track tables than channels")

        # checks of the tables, which stop at the first clash
        seen = {}
        plates = {pin[0] for row in self.rows for pin in row["pins"] if pin[3] != "met1"}
        for number, channel in enumerate(channels):
            nets, tracks = {}, channel["tracks"]
            for row in channel["rows"]:
                for net, x, *_ in self.rows[row]["pins"]:
                    nets.setdefault(net, []).append(x)
            stray = sorted(set(nets) ^ set(tracks))
            if stray:
                sys.exit(f"{self.name} channel {number}: nets without a track, or tracks without pins: {stray}")
            spans = channel["spans"] = {}
            for net, xs in nets.items():
                xs = xs + ([straps[net]] if net in straps else [])
                spans[net] = (min(xs) - 0.2, max(xs) + 0.2)
                seen.setdefault(net, []).append(number)
            for net, (left, right) in spans.items():
                for other, (left2, right2) in spans.items():
                    apart = abs(tracks[net] - tracks[other])
                    if net < other and apart <= (net in alone or other in alone) and left < right2 + 0.3 and left2 < right + 0.3:
                        sys.exit(f"{self.name} channel {number}: {net} and {other} meet on tracks {tracks[net]} and {tracks[other]}")
            if len(channel["rows"]) == 2:
                upper, lower = (self.rows[row]["pins"] for row in channel["rows"])
                for net, x, *_ in upper:
                    for other, x2, *_ in lower:
                        if net != other and abs(x - x2) < 0.4 and tracks[other] < tracks[net] + 2:
                            sys.exit(f"{self.name} channel {number}: the drops of {net} and {other} cross at x = {x:g}")
        for net, numbers in seen.items():
            if len(numbers) > 1 and net not in straps:
                sys.exit(f"{self.name}: {net} lies in channels {numbers} and has no strap")
            if net in local and (len(numbers) > 1 or net in ports or net in straps or net in plates):
                sys.exit(f"{self.name}: {net} is listed local but is a port, has a plate or leaves its channel")
        missing = [port for port in ports if port not in seen]
        if missing:
            sys.exit(f"{self.name}: ports with no pin: {missing}")
        uprights = sorted([(x, net) for net, x in straps.items()] + [(x, net) for row in self.rows for net, x, _, layer, _ in row["pins"] if layer != "met1"])
        for (x, net), (x2, other) in zip(uprights, uprights[1:]):
            if x2 - x < 0.8 - 1e-6 and net != other:
                sys.exit(f"{self.name}: the straps or plate pins of {net} and {other} are {x2 - x:.2f} um apart")

        label = self.layout.layer(*LAYERS["met2.label"])
        labelled = set()
        landings = {}
        for number, channel in enumerate(channels):
            tracks, spans = channel["tracks"], channel["spans"]
            count = max(tracks.values()) + 1
            owner = channel["rows"][0]
            self.cell = self.rows[owner]["cell"]
            for net, (left, right) in spans.items():
                yt = TRACK_TOP - tracks[net] * PITCH
                if net in local:
                    self.box("li", left, yt - 0.085, right, yt + 0.085)
                    continue
                self.box("met2", left, yt - 0.13, right, yt + 0.13)
                if net in straps:
                    self.box("met2", straps[net] - 0.185, yt - 0.14, straps[net] + 0.185, yt + 0.14)
                    self.square("via2", straps[net], yt, 0.2)
                    landings.setdefault(net, []).append((owner, yt))
                if net in ports and net not in labelled:
                    labelled.add(net)
                    self.cell.shapes(label).insert(db.Text(net, nm(left + 0.1), nm(yt)))
            for side, row in enumerate(channel["rows"]):
                self.cell = self.rows[row]["cell"]
                for net, x, y, layer, low in self.rows[row]["pins"]:
                    yt = TRACK_TOP - (tracks[net] if side == 0 else count - 1 - tracks[net]) * PITCH
                    if layer == "met1":
                        self.box("met1", x - STUB / 2, yt - 0.16, x + STUB / 2, yt + 0.16)
                        self.box("met1", x - WIRE / 2, yt, x + WIRE / 2, low)
                        self.box("met1", x - STUB / 2, low, x + STUB / 2, y + 0.08)
                        if net in local:
                            self.square("mcon", x, yt, 0.17)
                            self.box("li", x - 0.085, yt - 0.165, x + 0.085, yt + 0.165)
                        else:
                            self.square("via1", x, yt, 0.15)
                        continue
                    ytop = TRACK_TOP - count * PITCH - 1.6
                    self.box("met2", x - 0.185, yt - 0.14, x + 0.185, yt + 0.14)
                    self.square("via2", x, yt, 0.2)
                    if layer == "met3":
                        self.box("met3", x - 0.165, ytop, x + 0.165, yt + 0.165)
                    else:
                        self.box("met3", x - 0.19, yt - 0.32, x + 0.19, yt + 0.32)
                        self.square("via3", x, yt, 0.2)
                        self.box("met4", x - 0.2, ytop - 0.3, x + 0.2, yt + 0.165)
                for x, _, _, side_length in self.rows[row]["units"]:
                    self.unit(x, TRACK_TOP - count * PITCH - 1.6, side_length)

        # rows stacked downwards, with room for the rings
        offsets, bottom, ringed = [], 0.0, False
        for number, row in enumerate(self.rows):
            box = row["cell"].bbox()
            if row["flip"]:
                count = max(channels[row["channel"]]["tracks"].values()) + 1
                offset = offsets[-1] + 2 * TRACK_TOP - (count - 1) * PITCH
                transform = db.Trans(0, True, 0, nm(offset))
                bottom = offset - box.top * 0.001
            else:
                gap = 3.2 if row["ring"] != ringed else 0.8
                offset = 0.0 if number == 0 else bottom - gap - box.top * 0.001
                transform = db.Trans(0, False, 0, nm(offset))
                bottom = offset + box.bottom * 0.001
            ringed = row["ring"]
            offsets.append(offset)
            row["transform"] = transform
            self.top_cell.insert(db.CellInstArray(row["cell"].cell_index(), transform))
        self.cell = self.top_cell
        for net, found in landings.items():
            ys = [offsets[number] + yt for number, yt in found]
            self.box("met3", straps[net] - 0.165, min(ys) - 0.165, straps[net] + 0.165, max(ys) + 0.165)
        extent = db.Box()
        for row in self.rows:
            if row["ring"]:
                for layer in DEVICE_LAYERS:
                    extent += row["cell"].bbox_per_layer(self.layout.layer(*LAYERS[layer])).transformed(row["transform"])
        if not extent.empty():
            self.ring(extent.left * 0.001 - 1.41, extent.bottom * 0.001 - 1.41, extent.right * 0.001 + 1.41, extent.top * 0.001 + 1.41)
        self.top_cell.flatten(-1, True)

    def write(self):
        folder = os.path.join(ROOT, "build", "layout")
        os.makedirs(folder, exist_ok=True)
        self.layout.write(os.path.join(folder, self.name + ".gds"))


def deadtime():
    ports, devices = parse("deadtime")
    found = split(devices)

    def stage(kind, number):
        return [name for name in (f"xs{number}{kind}", f"xcs{number}" * (kind == "n"), f"xf{number}{kind}") if name in found]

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
    drawing = Drawing("deadtime")
    for number, row in enumerate(rows):
        if number:
            drawing.row()
        for kind, names in row:
            drawing.group(segment([found.pop(name) for name in names]), kind)
    if found:
        sys.exit(f"deadtime: devices not placed: {sorted(found)}")

    routes = [
        "qn 0 tap2 0 qnb 1 mux00 1 slow1 2 slow2 2 mux10 2 tap1 3 mux01 4 vss 5 vctl 6 sel1b 7 sel1 8 sel0b 9 sel0 10",
        "tap2 0 qnb 0 slow3 1 slow4 1 mux01 1 tap3 2 tap4 3 muxout 4 mux10 5 mux11 6 gm 7 trig 7 trigb 8 "
        "vss 9 vctl 10 sel2b 11 sel2 12 sel0b 13 sel0 14",
        "tap4 0 tap6 0 slow5 1 slow6 1 mux02 1 tap5 2 mux11 3 mux03 4 vss 5 vctl 6 sel1b 7 sel1 8 sel0b 9 sel0 10",
        "tap6 0 slow8 0 mux03 0 slow7 1 tap8 1 tap7 2 vss 3 vctl 4 sel2b 5 sel2 6 sel1b 7 sel1 8 sel0b 9 sel0 10",
    ]
    local = "slow1 slow2 slow3 slow4 slow5 slow6 slow7 slow8 tap1 tap3 tap5 tap7 tap8 mux00 mux02 muxout gm trigb"
    straps = {"sel0": -1.0, "sel0b": -1.8, "sel1": -2.6, "sel1b": -3.4, "sel2": -4.2, "sel2b": -5.0, "vctl": -5.8, "vss": -6.6,
              "mux01": 31.84, "mux03": 30.56, "mux10": 29.6, "mux11": 28.65, "qnb": 19.2, "tap2": 11.17, "tap4": 9.87, "tap6": 12.28}
    drawing.finish(ports, routes, local, straps)
    drawing.write()


def sampler():
    ports, devices = parse("sampler")
    found = split(devices)

    # the input pair with its sources facing, between dummies of the same size, because
    # fingers of a quarter width would fall in another model bin
    dummies = [{"name": f"xpairdummy{n}", "nets": ["vss"] * 4, "model": found["xinp"]["model"],
                "w": found["xinp"]["w"], "l": found["xinp"]["l"]} for n in range(2)]
    found["xinp"] = flipped(found["xinp"])
    found.update((dummy["name"], dummy) for dummy in dummies)

    # reset and strobe chain, then the strongarm inside the ring with its reset
    # switches and output stages over the attenuators
    rows = [
        [("p", ["xq1p", "xq2p"]), ("n", ["xq1n", "xq2n", "xh1n", "xh2n"]), ("p", ["xh1p", "xh2p"]), ("n", ["xvcmcap"])],
        [("n", ["xc1n", "xc2n"]), ("p", ["xc1p", "xc2p", "xc3p", "xc4p"]),
         ("n", ["xc3n", "xc4n", "xc5n", "xg1na", "xg1nb", "xg2n", "xg3n"]),
         ("p", ["xc5p", "xg1pa", "xg1pb", "xg2p", "xg3p", "xd1pa", "xd1pb", "xd2pa", "xd2pb", "xd2pc"]),
         ("n", ["xd1na", "xd1nb", "xd2na", "xd2nb", "xd2nc", "xhd", "xhdb"])],
        [("n", ["xrs", "xrr", "xtail", "xpairdummy0", "xinp", "xinm", "xpairdummy1", "xlnp", "xlnm"]),
         ("p", ["xlpp", "xlpm", "xpdp", "xpdm", "xpop", "xpom"]),
         ("n", ["xom1n", "xop1n", "xe1na", "xe1nb", "xe2na", "xe2nb", "xhe", "xheb"]),
         ("p", ["xom1p", "xop1p", "xe1pa", "xe1pb", "xe2pa", "xe2pb"])],
    ]
    drawing = Drawing("sampler")
    for number, row in enumerate(rows):
        if number:
            drawing.row(ring=number == 2)
        for kind, names in row:
            drawing.group(segment([found.pop(name) for name in names], 4 if number == 2 else 5), kind)

    # attenuator units, interdigitated so that each capacitor's centroid is the array's
    order = ["xcst", "xcrt", "xcsb", "xcrb", "xcrb", "xcsb", "xcrt", "xcst"] * 2
    units = [("vss", "vss", 5)]
    for n, name in enumerate(order):
        device = found.pop(f"{name}{n // 8 * 2 + (n % 8 > 3)}")
        units.append((device["nets"][0], device["nets"][1], device["w"]))
    drawing.capacitors(units + [("vss", "vss", 5)], 2.0)
    if found:
        sys.exit(f"sampler: devices not placed: {sorted(found)}")

    # the pair and latch nodes lie between vctl and vss, so that each side sees like
    # neighbours, because 2 fF between outp and outm is an offset of more than 5 mv.
    # the attenuator outputs take the tracks farthest from the strongarm, behind the
    # supplies, to avoid a kick from tail or the latch that reads as offset
    routes = [
        "qp 0 la 0 qpb 1 qpd 2 vctl 3 reset 3 vcm 4 vst_ctl 5 vss 6",
        "gate_up 0 c3 0 dlyb 0 c1 1 c4 1 g1m 1 d1m 1 d2m 1 d2n 1 c2 2 sp 2 doneb 2 done 3 spb 4 im 4 strobe 5 ip 5 vctl 6 vss 7",
        "vcm 0 im 0 reset 1 ip 1 e2m 1 tail 2 early 2 strobe 3 earlyb 3 vctl 4 dm 5 e1m 5 outp 6 outm 7 dp 8 vss 9 "
        "vst_ctl 10 xs 11 sw 12 xr 13",
    ]
    local = "qpb qpd la c1 c2 c3 c4 dlyb sp spb g1m d1m doneb d2m d2n tail dp dm outp outm e1m e2m earlyb"
    straps = {"vctl": -1.0, "vss": -1.8, "vst_ctl": -2.6, "reset": 6.2, "vcm": 7.0, "strobe": 34.6, "im": 54.9, "ip": 55.7}
    drawing.finish(ports, routes, local, straps)
    drawing.write()


def oneshot():
    ports, devices = parse("oneshot")
    found = split(devices)

    def copies(name):
        names = [other for other in found if re.fullmatch(rf"{name}(_\d+)?", other)]
        return sorted(names, key=lambda other: int(other.partition("_")[2] or 0))

    # enable, ready and code decode
    drawing = Drawing("oneshot")
    logic = [
        ("n", ["xblkinvn", "xen3n1", "xen3n2", "xen3n3", "xeninvn", "xrdyinvn"]),
        ("p", ["xblkinvp", "xen3p1", "xen3p2", "xen3p3", "xeninvp", "xrdyinvp"]),
        ("n", [f"xcinv{n}n" for n in range(4)] + [f"xnor4n{n}" for n in range(4)] + ["xc1invn"]
         + [f"xnor3n{n}" for n in range(1, 4)] + ["xc2invn"] + [f"xnand4n{n}" for n in range(4)] + ["xc15invn"]),
        ("p", [f"xcinv{n}p" for n in range(4)] + [f"xnor4p{n}" for n in range(4)] + ["xc1invp"]
         + [f"xnor3p{n}" for n in range(1, 4)] + ["xc2invp"] + [f"xnand4p{n}" for n in range(4)] + ["xc15invp"]),
    ]
    for kind, names in logic:
        drawing.group(segment([found.pop(name) for name in names]), kind)

    # nbias decoupling and the sink's drain overlap, with a tap beside every finger
    # because a 15 um channel leaves its far end beyond the latch-up distance of a tap
    # at every fifth device
    drawing.row()
    drawing.group([125.0] + segment([found.pop(name) for name in copies("xnbdec") + copies("xsinkdum")], 1), "n")
    # pbias is a port of the block that the one-shot leaves unconnected
    drawing.pins.append(("pbias", drawing.x, -0.3, "met1", -0.6))

    # timing slices of switch pair, hold and unit under the ramp, the binary units
    # interleaved about the bank's centre between two dummy units, and the decoded
    # capacitors of codes 1, 2 and 15 beyond the dummies
    bits = {}
    for name in found:
        match = re.fullmatch(r"xcb(\d+)u(\d+)", name)
        if match:
            bits.setdefault(int(match[1]), []).append(name)
    order = [3, 3, 2, 3, 2, 1, 3, 0, 3, 1, 2, 3, 2, 3, 3]
    if sorted(order) != sorted(bit for bit, names in bits.items() for _ in names):
        sys.exit(f"oneshot: the bank order does not hold the units {sorted(bits.items())}")
    for bit in bits:
        centre = sum(n for n, other in enumerate(order) if other == bit) / order.count(bit)
        if abs(centre - (len(order) - 1) / 2) > 0.5:
            sys.exit(f"oneshot: the centroid of bit {bit} lies {centre - (len(order) - 1) / 2:g} units off centre")
    slices = [(f"xtgc{name}n", f"xtgc{name}p", f"xholdc{name}", f"xcc{name}") for name in ("15", "2", "1") if f"xcc{name}" in found]
    dummy = dict(found[bits[0][0]], nets=["vss"] * 4)
    slices.append(dict(dummy, name="xunitdummy0"))
    taken = {}
    for bit in order:
        number = taken[bit] = taken.get(bit, -1) + 1
        slices.append(tuple(copies(name)[number] for name in (f"xtgb{bit}n", f"xtgb{bit}p", f"xholdb{bit}")) + (f"xcb{bit}u{number}",))
    slices.append(dict(dummy, name="xunitdummy1"))

    drawing.row(flip=True, ring=True)
    items = ["vss"]
    for item in slices:
        items += [item, "vss"] if isinstance(item, dict) else [found[item[0]], found[item[2]], found[item[3]], "vss"]
    items += [found[name] for name in ("xcbase", "xkilltrig", "xsinksw", "xfb", "xfben")] + ["vss"]
    items += [found[name] for name in ("xdetn", "xqpn2", "xqpn1", "xqpinvn", "xkillrdy", "xkillblk")] + ["vss"]
    drawing.group(items, "n")
    drawing.group(segment([found[name] for name in copies("xsink")], 1), "n")

    # the pmos switches in one well over their nmos partners
    drawing.row(ring=True)
    items = ["vctl"]
    for number, item in enumerate(slices):
        if not isinstance(item, dict):
            items += [drawing.placed[item[0]], found[item[1]]]
        if number % 3 == 2:
            items += [drawing.placed[item[3] if not isinstance(item, dict) else item["name"]] + 1.16 - 0.205, "vctl"]
    items += [drawing.placed["xcbase"] + 0.5, found["xpre"], drawing.placed["xdetn"] + 0.6, found["xdetp"]]
    items += [drawing.placed[copies("xsink")[0]], "vctl"] + [found[name] for name in ("xqpp1", "xqpp2", "xqpinvp")] + ["vctl"]
    drawing.group(items, "p")
    drawing.rows[2:] = drawing.rows[:1:-1]

    routes = ["vctl 0 block 1 blockb 2 en3a 3 trig 4 enb 5 en3b 6 ready 7 en 3 readyb 6 vss 8 code0 2 code0b 7 code1 9 "
              "code1b 10 code2 11 code2b 12 c1b 13 c1 14 code3 15 code3b 16 c2b 17 c2 18 c15b 19 c15 20 na 21 nb 22 nc 21 "
              "n4a 8 n4b 8 n4c 8 n3a 8 n3b 8",
              "nbias 0 pbias 0 qpb 1 vss 2",
              "vctl 0 c15b 1 code3b 1 trig 1 c2b 2 code2b 2 expired 2 c1b 3 code1b 3 enb 3 code0b 4 qpm 4 c15 5 code3 5 qp 5 "
              "c2 6 code2 6 qpb 6 c1 7 code1 7 kill 7 code0 8 en 8 ramp 10 rc15 12 rb3 12 sinkd 12 rc2 13 rb2 13 fbs 13 "
              "rc1 14 rb1 14 readyb 14 rb0 15 block 15 nbias 15 vss 16"]
    local = "blockb en3a en3b na nb nc n4a n4b n4c n3a n3b rb0 rb1 rb2 rb3 rc1 rc2 rc15 expired kill fbs qpm sinkd"
    straps = {"vctl": -1.0, "vss": -1.8, "c1b": 27.6, "c1": 28.4, "c2b": 29.2, "c2": 30.0, "c15b": 30.8, "c15": 31.6,
              "code3": 60.0, "code3b": 60.8, "code2": 61.6, "code2b": 62.4, "code1": 66.0, "code1b": 66.8, "code0": 76.8, "code0b": 77.6,
              "trig": 128.0, "enb": 128.8, "en": 129.6, "readyb": 130.4, "block": 131.2, "qpb": 150.0, "nbias": 157.0}
    drawing.finish(ports, routes, local, straps, "ramp")
    drawing.write()


def segment(devices, every=5):
    """devices with a tap at each end and after every few devices"""
    items = []
    for n, device in enumerate(devices):
        if n % every == 0:
            items.append(devices[0]["nets"][3])
        items.append(device)
    return items + [items[0]]


CELLS = {"deadtime": deadtime, "sampler": sampler, "oneshot": oneshot}

if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        CELLS[name]()
