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
             for device, finger in pairs if "cap_mim" not in device["model"]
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


class Drawing:
    def __init__(self, name):
        self.ports, devices = parse(name)
        self.found = split(devices)
        self.devices = {name for name, device in self.found.items() if "cap_mim" not in device["model"]}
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
        y1, y2 = start - 0.17, start + (count - 1) * 0.34 + 0.17
        self.box("li", cx - 0.085, y1, cx + 0.085, y2)
        count = max(1, int((y2 - y1 - 0.17) / 0.36 + 1e-6) + 1)
        for n in range(count):
            self.square("mcon", cx, (y1 + y2) / 2 - (count - 1) * 0.18 + n * 0.36, 0.17)
        self.pins.append((net, cx, y2 - 0.02, "met1", y1 - 0.06))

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

    def tap(self, net, height):
        self.box("tap", self.x, 0, self.x + 0.41, height)
        self.column(self.x + 0.205, 0, height, net)
        self.x += 0.41 + GAP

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
            self.mos(item) if isinstance(item, dict) else self.tap(item, height)
            self.box(implant[isinstance(item, str)], edge, -0.135, self.x - GAP / 2, height + 0.135)
            edge = self.x - GAP / 2
        if kind == "p":
            self.box("nwell", first - 0.18, -0.21, edge + 0.18, height + 0.21)
        self.x += 1.2

    def rows_of(self, found, rows, ring=None):
        """rows of groups, each a string of its well and device names, with a tap every fifth device, every fourth in
        the ring, or every n-th after a well written with its n (n5)"""
        for number, row in enumerate(rows):
            if number:
                self.row(ring=number == ring)
            for group in row:
                kind, *names = group.split()
                every = int(kind[1:] or (4 if number == ring else 5))
                self.group(segment([found.pop(name) for name in names], every), kind[0])

    # mim capacitor units below the channel
    def capacitors(self, units, x):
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
    def finish(self, routes, local, straps, alone=""):
        """routes holds a table of net and track for each row that is not mirrored"""
        ports, local, alone = self.ports, set(local.split()), set(alone.split())
        unplaced = sorted(self.devices - set(self.placed))
        if unplaced or len(routes) != sum(not row["flip"] for row in self.rows):
            sys.exit(f"{self.name}: devices not placed {unplaced}, or not one track table for each channel")
        channels = []
        for number, row in enumerate(self.rows):
            if not row["flip"]:
                words = routes[len(channels)].split()
                channels.append({"rows": [], "tracks": dict(zip(words[::2], map(int, words[1::2]))), "nets": {}})
            row["channel"] = channel = channels[-1]
            channel["rows"].append(row)
            for net, x, *_ in row["pins"]:
                channel["nets"].setdefault(net, []).append(x)

        # checks of the tables, which stop at the first clash
        seen = {}
        plates = {pin[0] for row in self.rows for pin in row["pins"] if pin[3] != "met1"}
        for number, channel in enumerate(channels):
            tracks, spans = channel["tracks"], {}
            stray = sorted(set(channel["nets"]) ^ set(tracks))
            if stray:
                sys.exit(f"{self.name} channel {number}: nets without a track, or tracks without pins: {stray}")
            for net, xs in channel["nets"].items():
                xs = xs + ([straps[net]] if net in straps else [])
                spans[net] = (min(xs) - 0.2, max(xs) + 0.2)
                seen.setdefault(net, []).append(number)
            for net, (left, right) in spans.items():
                for other, (left2, right2) in spans.items():
                    apart = abs(tracks[net] - tracks[other])
                    if net < other and apart <= (net in alone or other in alone) and left < right2 + 0.3 and left2 < right + 0.3:
                        sys.exit(f"{self.name} channel {number}: {net} and {other} meet on tracks {tracks[net]} and {tracks[other]}")
            for net, x, *_ in channel["rows"][0]["pins"] if len(channel["rows"]) == 2 else []:
                for other, x2, *_ in channel["rows"][1]["pins"]:
                    if net != other and abs(x - x2) < 0.4 and tracks[other] < tracks[net] + 2:
                        sys.exit(f"{self.name} channel {number}: the drops of {net} and {other} cross at x = {x:g}")
            channel["spans"], channel["count"] = spans, max(tracks.values()) + 1
        for net, numbers in seen.items():
            if len(numbers) > 1 and net not in straps:
                sys.exit(f"{self.name}: {net} lies in channels {numbers} and has no strap")
            if net in local and (len(numbers) > 1 or net in ports or net in straps or net in plates):
                sys.exit(f"{self.name}: {net} is listed local but is a port, has a plate or leaves its channel")
        if set(ports) - set(seen):
            sys.exit(f"{self.name}: ports with no pin: {sorted(set(ports) - set(seen))}")
        uprights = sorted([(x, net) for net, x in straps.items()] + [(x, net) for net in plates for row in self.rows
                                                                     for pin, x, _, layer, _ in row["pins"] if pin == net and layer != "met1"])
        for (x, net), (x2, other) in zip(uprights, uprights[1:]):
            if x2 - x < 0.8 - 1e-6 and net != other:
                sys.exit(f"{self.name}: the straps or plate pins of {net} and {other} are {x2 - x:.2f} um apart")

        # tracks on met2, or on li for local nets, and the drops of the pins to them
        label = self.layout.layer(*LAYERS["met2.label"])
        labelled, landings = set(), {}
        for channel in channels:
            tracks, count, owner = channel["tracks"], channel["count"], channel["rows"][0]
            self.cell = owner["cell"]
            for net, (left, right) in channel["spans"].items():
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
            for row in channel["rows"]:
                self.cell = row["cell"]
                ytop = TRACK_TOP - count * PITCH - 1.6
                for net, x, y, layer, low in row["pins"]:
                    yt = TRACK_TOP - (count - 1 - tracks[net] if row["flip"] else tracks[net]) * PITCH
                    # a drop that lands beside one of its net from the other side joins it on met1
                    near = [x2 for other, x2, *_ in owner["pins"] if row["flip"] and other == net and 1e-6 < abs(x - x2) < 0.4]
                    if layer == "met1":
                        self.box("met1", min([x] + near) - STUB / 2, yt - 0.16, max([x] + near) + STUB / 2, yt + 0.16)
                        self.box("met1", x - WIRE / 2, yt, x + WIRE / 2, low)
                        self.box("met1", x - STUB / 2, low, x + STUB / 2, y + 0.08)
                        if near:
                            continue
                        if net in local:
                            self.square("mcon", x, yt, 0.17)
                            self.box("li", x - 0.085, yt - 0.165, x + 0.085, yt + 0.165)
                        else:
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
                for x, _, _, side in row["units"]:
                    self.unit(x, ytop, side)

        # rows stacked downwards with room for the ring, a mirrored row onto the tracks above it
        bottom, ringed = 0.0, False
        for number, row in enumerate(self.rows):
            box = row["cell"].bbox()
            if row["flip"]:
                row["offset"] = offset + 2 * TRACK_TOP - (row["channel"]["count"] - 1) * PITCH
                bottom = row["offset"] - box.top * 0.001
            else:
                offset = row["offset"] = 0.0 if number == 0 else bottom - (3.2 if row["ring"] != ringed else 0.8) - box.top * 0.001
                bottom = offset + box.bottom * 0.001
            ringed = row["ring"]
            row["transform"] = db.Trans(0, row["flip"], 0, nm(row["offset"]))
            self.top_cell.insert(db.CellInstArray(row["cell"].cell_index(), row["transform"]))
        self.cell = self.top_cell
        for net, found in landings.items():
            ys = [row["offset"] + yt for row, yt in found]
            self.box("met3", straps[net] - 0.165, min(ys) - 0.165, straps[net] + 0.165, max(ys) + 0.165)
        extent = db.Box()
        for row in self.rows:
            for layer in DEVICE_LAYERS if row["ring"] else ():
                extent += row["cell"].bbox_per_layer(self.layout.layer(*LAYERS[layer])).transformed(row["transform"])
        if not extent.empty():
            self.ring(extent.left * 0.001 - 1.41, extent.bottom * 0.001 - 1.41, extent.right * 0.001 + 1.41, extent.top * 0.001 + 1.41)
        self.top_cell.flatten(-1, True)
        folder = os.path.join(ROOT, "build", "layout")
        os.makedirs(folder, exist_ok=True)
        self.layout.write(os.path.join(folder, self.name + ".gds"))


def deadtime():
    # a row for each pair of stages, with the first multiplexer level at their
    # taps and the later levels in the rows between their inputs
    drawing = Drawing("deadtime")
    drawing.rows_of(drawing.found, [
        ["n xqninvn xs1n xf1n", "p xqninvp xs1p xf1p xs2p xf2p", "n xs2n xcs2 xf2n xm00an xm00bn xm10an xm10bn", "p xm00ap xm00bp xm10ap xm10bp"],
        ["n xs3n xcs3 xf3n", "p xs3p xf3p xs4p xf4p", "n xs4n xcs4 xf4n xm01an xm01bn xm2an xm2bn xg1n xg2n xoutn",
         "p xm01ap xm01bp xm2ap xm2bp xg1p xg2p xoutp"],
        ["n xs5n xf5n", "p xs5p xf5p xs6p xf6p", "n xs6n xcs6 xf6n xm02an xm02bn xm11an xm11bn", "p xm02ap xm02bp xm11ap xm11bp"],
        ["n xs7n xcs7 xf7n", "p xs7p xf7p xs8p xf8p", "n xs8n xcs8 xf8n xm03an xm03bn xselinv0n xselinv1n xselinv2n",
         "p xm03ap xm03bp xselinv0p xselinv1p xselinv2p"]])

    routes = ["qn 0 tap2 0 qnb 1 mux00 1 slow1 2 slow2 2 mux10 2 tap1 3 mux01 4 vss 5 vctl 6 sel1b 7 sel1 8 sel0b 9 sel0 10",
              "tap2 0 qnb 0 slow3 1 slow4 1 mux01 1 tap3 2 tap4 3 muxout 4 mux10 5 mux11 6 gm 7 trig 7 trigb 8 vss 9 vctl 10 sel2b 11 "
              "sel2 12 sel0b 13 sel0 14", "tap4 0 tap6 0 slow5 1 slow6 1 mux02 1 tap5 2 mux11 3 mux03 4 vss 5 vctl 6 sel1b 7 sel1 8 sel0b 9 sel0 10",
              "tap6 0 slow8 0 mux03 0 slow7 1 tap8 1 tap7 2 vss 3 vctl 4 sel2b 5 sel2 6 sel1b 7 sel1 8 sel0b 9 sel0 10"]
    local = "slow1 slow2 slow3 slow4 slow5 slow6 slow7 slow8 tap1 tap3 tap5 tap7 tap8 mux00 mux02 muxout gm trigb"
    straps = {"sel0": -1.0, "sel0b": -1.8, "sel1": -2.6, "sel1b": -3.4, "sel2": -4.2, "sel2b": -5.0, "vctl": -5.8, "vss": -6.6,
              "mux01": 31.84, "mux03": 30.56, "mux10": 29.6, "mux11": 28.65, "qnb": 19.2, "tap2": 11.17, "tap4": 9.87, "tap6": 12.28}
    drawing.finish(routes, local, straps)


def sampler():
    drawing = Drawing("sampler")
    found = drawing.found

    # the input pair in common centroid (ABBA BAAB) between two dummies, with taps outside
    # the dummies and at the centre only. the right half is mirrored, so that the drains
    # of both sides face the same neighbours
    pair = "xinp0 xinm0 xinm1 xinp1 xinm2 xinp2 xinp3 xinm3".split()
    for name in pair[4:]:
        found[name] = dict(found[name], nets=[found[name]["nets"][n] for n in (2, 1, 0, 3)])
    found.update((name, dict(found["xinp0"], name=name, nets=["vss"] * 4)) for name in ("xpairdummy0", "xpairdummy1"))

    # reset and strobe chain, then the strongarm inside the ring with its reset
    # switches and output stages over the attenuators
    drawing.rows_of(found, [
        ["p xq1p xq2p", "n xq1n xq2n xh1n xh2n", "p xh1p xh2p", "n xvcmcap"],
        ["n xc1n xc2n", "p xc1p xc2p xc3p xc4p", "n xc3n xc4n xc5n xg1na xg1nb xg2n xg3n",
         "p xc5p xg1pa xg1pb xg2p xg3p xd1pa xd1pb xd2pa xd2pb xd2pc", "n xd1na xd1nb xd2na xd2nb xd2nc xhd xhdb"],
        ["n xrs xrr xtail", "n5 xpairdummy0 " + " ".join(pair) + " xpairdummy1 xlnp xlnm", "p xlpp xlpm xpdp xpdm xpop xpom",
         "n xom1n xop1n xe1na xe1nb xe2na xe2nb xhe xheb", "p xom1p xop1p xe1pa xe1pb xe2pa xe2pb"]], ring=2)

    # attenuator units, interdigitated so that each capacitor's centroid is the array's
    order = ["xcst", "xcrt", "xcsb", "xcrb", "xcrb", "xcsb", "xcrt", "xcst"] * 2
    units = [("vss", "vss", 5)]
    for n, name in enumerate(order):
        device = found.pop(f"{name}{order[:n].count(name)}")
        units.append((device["nets"][0], device["nets"][1], device["w"]))
    drawing.capacitors(units + [("vss", "vss", 5)], 2.0)

    # the pair and latch nodes lie between vctl and vss, so that each side sees like
    # neighbours, because 2 fF between outp and outm is an offset of more than 5 mv.
    # the attenuator outputs take the tracks farthest from the strongarm, behind the
    # supplies, to avoid a kick from tail or the latch that reads as offset. the strobe
    # strap crosses the strongarm row over the tap beside the right dummy, clear of the pair
    routes = ["qp 0 la 0 qpb 1 qpd 2 vctl 3 reset 3 vcm 4 vst_ctl 5 vss 6",
              "gate_up 0 c3 0 dlyb 0 c1 1 c4 1 g1m 1 d1m 1 d2m 1 d2n 1 c2 2 sp 2 doneb 2 done 3 spb 4 im 4 strobe 5 ip 5 vctl 6 vss 7",
              "vcm 0 im 0 reset 1 ip 1 e2m 1 tail 2 early 2 strobe 3 earlyb 3 vctl 4 dm 5 e1m 5 outp 6 outm 7 dp 8 vss 9 vst_ctl 10 xs 11 sw 12 xr 13"]
    local = "qpb qpd la c1 c2 c3 c4 dlyb sp spb g1m d1m doneb d2m d2n tail dp dm outp outm e1m e2m earlyb"
    straps = {"vctl": -1.0, "vss": -1.8, "vst_ctl": -2.6, "reset": 6.2, "vcm": 7.0, "strobe": 41.4, "im": 54.9, "ip": 55.7}
    drawing.finish(routes, local, straps)


def oneshot():
    drawing = Drawing("oneshot")
    found = drawing.found

    # code decode over the switches and enable over the done latch
    decode = ("xcinv0{0} xcinv1{0} xcinv2{0} xcinv3{0} xnor4{0}0 xnor4{0}1 xnor4{0}2 xnor4{0}3 xc1inv{0} xnor3{0}1 xnor3{0}2 "
              "xnor3{0}3 xc2inv{0} xnand4{0}0 xnand4{0}1 xnand4{0}2 xnand4{0}3 xc15inv{0}")
    drawing.x = 12.0
    drawing.rows_of(found, [["n " + decode.format("n"), "p " + decode.format("p")]])
    drawing.x = 165.0
    drawing.rows_of(found, [["n xblkinvn xen3n1 xen3n2 xen3n3 xeninvn", "p xblkinvp xen3p1 xen3p2 xen3p3 xeninvp"]])
    # nbias is a port of the block that the one-shot leaves unconnected
    drawing.pins.append(("nbias", drawing.x, -0.3, "met1", -0.6))

    # the sixteen sources in one well about the comparator pair and its tail, then the
    # comparator's output stage, the settle delay, the done latch and the output, with the
    # source gate capacitor under the channel
    drawing.row(ring=True)
    sources = [found.pop(f"xsrc{n}") for n in range(16)]
    pair = [found.pop(name) for name in ("xctrickle", "xcin1_0", "xcin1_1", "xctail", "xcin2_0", "xcin2_1")]
    dummies = [found.pop(name) for name in ("xsrcdum_0", "xsrcdum_1", "xsrcdum_2")]
    drawing.group(segment(sources[:8] + pair + sources[8:] + dummies, 2), "p")
    drawing.rows_of(found, [["n4 xsetn xsetc xset1n xset2n xcma xcmb xtripn",
                             "p4 xtripp xcrst xcpb xcpa xsetp xset1p xset2p xdbp1 xdbp2 xdbp3 xdbp4 xdbp5 xdnp1 xdnp2 "
                             "xtrginvp xrdyinvp xrunp1 xrunp2 xruninvp xqpp",
                             "n4 xdbn1 xdbn2 xdbn3 xdbn4 xdbn5 xdnn1 xdnn2 xtrginvn xrdyinvn xrunn1 xrunn2 xruninvn xqpn xgsw xgdum"]])
    drawing.capacitors([("pgate", "vctl", 15)], drawing.placed["xsetn"])
    found.pop("xgcap")

    # timing bank mirrored under the sources, the binary units interleaved about the unit of
    # bit 0 between the holds and the switches, a dummy unit at each end and the decoded
    # capacitors beyond. the switches, ramp resets and comparator loads lie under the pair,
    # which keeps the ramp and the pair's drains short
    half = [3, 2, 3, 1, 3, 2, 3]
    order = half + [0] + half[::-1]
    units = [f"xcb{bit}u{order[:n].count(bit)}" for n, bit in enumerate(order)]
    if sorted(units) != sorted(name for name in found if re.fullmatch(r"xcb\d+u\d+", name)):
        sys.exit(f"oneshot: the bank order {order} does not hold the units of the netlist")
    offsets = [sum(n for n, other in enumerate(order) if other == bit) / order.count(bit) - (len(order) - 1) / 2 for bit in set(order)]
    if max(map(abs, offsets)) > 0.5:
        sys.exit(f"oneshot: a bit's centroid lies {max(map(abs, offsets)):g} units off the bank's centre")
    names = [f"b{bit}" for bit in range(4)] + ["c1", "c2", "c15"]
    dummy = dict(found[units[0]], nets=["vss"] * 4)
    bank = [dict(dummy, name="xunitdummy0")] + [found.pop(name) for name in units[:7]]
    bank += [found.pop(f"xhold{name}") for name in names] + [found.pop(units[7])]
    bank += [found.pop(name) for name in [f"xsw{name}" for name in names] + ["xcbase", "xrst", "xrstd", "xsrcsw", "xcla", "xclb"]]
    bank += [found.pop(name) for name in units[8:]] + [dict(dummy, name="xunitdummy1"), found.pop("xcc2"), found.pop("xcc1")]
    drawing.row(flip=True, ring=True)
    drawing.x = drawing.placed["xcin1_0"] - 59
    drawing.group(segment([found.pop("xcc15")] + bank, 1), "n")

    routes = ["vss 0 nbias 0 vctl 1 code0 2 block 2 code0b 3 n4a 3 n4b 3 n4c 3 n3a 3 n3b 3 blockb 3 code1 4 en3a 4 en 4 code1b 5 trig "
              "5 code2 6 enb 6 code2b 7 en3b 7 code3 8 ready 8 code3b 9 c1b 10 c1 11 c2b 12 c2 13 na 14 nc 14 c15 14 c15b 15 nb 16",
              "pgate 0 pbias 1 setdel 2 dbp1 2 dbp2 2 dbp3 2 en 2 ctail 3 setb 3 done 3 runm 3 cma 4 trig 4 threshold 5 doneb 5 src 6 "
              "cout 6 readyb 6 ready 7 c15 8 clb 8 trip 8 kill 8 block 9 trigb 10 dnp 11 qp 11 vctl 12 cla 14 rb0 16 ramp 16 "
              "c2b 18 c15b 18 code0 18 code1 18 code2 18 code3 18 c1 18 c2 18 runb 18 vss 19 settle 20 rc15 21 run 21 rb3 23 rb1 25 "
              "rc1 27 code0b 29 code1b 29 code2b 29 code3b 29 c1b 29 rc2 29 rb2 31"]
    local = ("blockb en3a en3b enb na nb nc n4a n4b n4c n3a n3b ramp src cla clb ctail cma cout trip setdel setb settle "
             "rb0 rb1 rb2 rb3 rc1 rc2 rc15 trigb readyb run runb runm doneb done kill dbp1 dbp2 dbp3 dnp")
    straps = {"vctl": -1.0, "vss": -1.8, "code0b": 43.3, "code1b": 45.4, "code2b": 47.5, "code3b": 49.5, "c1b": 51.6, "c2b": 53.6,
              "c15b": 55.7, "code0": 61.2, "code1": 63.2, "code2": 65.3, "code3": 67.4, "c1": 69.4, "c2": 71.5, "c15": 73.5,
              "trig": 184.0, "ready": 184.8, "block": 185.6, "en": 186.4}
    drawing.finish(routes, local, straps, "ramp cla clb ctail cout rb0 rb1 rb2 rb3 rc1 rc2 rc15")


def segment(devices, every=5):
    """devices with a tap at each end and after every few devices"""
    tap = devices[0]["nets"][3]
    return [item for n, device in enumerate(devices) for item in [tap] * (n % every == 0) + [device]] + [tap]


CELLS = {"deadtime": deadtime, "sampler": sampler, "oneshot": oneshot}

if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        CELLS[name]()
