# FDDTA core layout

import os
import math

import klayout.db as db

OUT = os.environ.get("FDDTA_GDS", "build/layout/fddta.gds")
PORTS = ["pp", "pn", "np", "nn", "out_p", "out_n", "vcore", "vss"]

# layers (number, datatype)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_LABEL = (50, 25)
NWELL = (31, 0)
PSD = (14, 0)

# routing sizes in um
RISER = 0.26
TRACK = 0.3
TRACK_PITCH = 0.8
STRAP = 1.0
STRAP_PITCH = 2.0
GAP = 1.0
ROW_GAP = 3.0

# channel ends of a device drawn upright: the PCell adds 0.34 um of diffusion at each end
END = 0.34

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("fddta")
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def layer(spec):
    return layout.layer(*spec)


def box(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def via(spec, x, y, size=0.19):
    box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
        if pcells[key] is None:
            raise SystemExit(f"fddta: the kit has no PCell {name}")
    return pcells[key]


# Units and devices

class Device:
    """One MOS drawn upright: channel length along y, gate contact on its right."""

    def __init__(self, kind, width, length, top, bottom, gate):
        self.kind, self.width, self.length = kind, width, length
        self.top, self.bottom, self.gate = top, bottom, gate
        self.height = length + 2 * END
        # Keep the gate contact 0.25 um off the diffusion (Cnt.e is 0.14 um) and its
        # riser 0.2 um clear of the riser over the source or drain.
        self.gate_x = snap(max(width / 2 + 0.55, width + 0.25))
        self.pitch = math.ceil((self.gate_x + 0.6) / 0.05 - 1e-9) * 0.05
        self.jumper_top = self.jumper_bottom = False


def unit(kind, width, length, series, gate, out, supply):
    """An inverter half: series devices zigzag, joined alternately at the bottom and the top."""
    devices = []
    for k in range(series):
        last = k == series - 1
        top_net = out if k == 0 else supply if last and series % 2 == 0 else None
        bottom_net = supply if last and series % 2 == 1 else None
        device = Device(kind, width, length, top_net, bottom_net, gate)
        device.jumper_bottom = k < series - 1 and k % 2 == 0
        device.jumper_top = k < series - 1 and k % 2 == 1
        devices.append(device)
    return devices


def dummy(kind, width, length, net):
    return [Device(kind, width, length, net, net, net)]


# Rows

class Row:
    def __init__(self, name, kind, width, length, groups, tie_net):
        self.name, self.kind, self.tie_net = name, kind, tie_net
        self.slots = []
        for devices in groups:
            if kind == "nmos":
                self.slots.append("tie")
            self.slots.append(dummy(kind, width, length, tie_net))
            self.slots.append(devices)
            self.slots.append(dummy(kind, width, length, tie_net))
        if kind == "nmos":
            self.slots.append("tie")
        self.height = length + 2 * END
        self.place()

    def place(self):
        """x of every device and tie, from 0."""
        x, self.devices, self.ties = 0.0, [], []
        for slot in self.slots:
            if slot == "tie":
                tie_x = snap(x + 0.5 if self.devices else x)
                self.ties.append(tie_x)
                x = tie_x + 0.5 + 0.7
                continue
            for device in slot:
                device.x = snap(x)
                self.devices.append(device)
                x += device.pitch
        self.width = snap(x if self.slots[-1] == "tie" else x - 0.6)

    def risers(self, side):
        """(net, x, y of the via) for every connection on one side of the row."""
        found = []
        for device in self.devices:
            y_end = self.y + 0.15 if side == "bottom" else self.y + self.height - 0.15
            net = device.bottom if side == "bottom" else device.top
            if net:
                found.append((net, device.x + device.width / 2, y_end))
            if side == "bottom":
                found.append((device.gate, device.x + device.gate_x, self.y + 0.75))
        if side == "top":
            found += [(self.tie_net, x + 0.25, self.y + self.height - 0.3) for x in self.ties]
        if self.kind == "pmos":
            y_tap = self.y - 1.3 if side == "bottom" else self.y + self.height + 1.3
            found.append((self.tie_net, self.x1 + 1.0, y_tap))
        return found

    def nets(self, side):
        return sorted({net for net, _, _ in self.risers(side)})

    def draw(self):
        for device in self.devices:
            draw_device(self, device)
        for x in self.ties:
            tie = pcell("ptap1", w="0.5u", l=f"{self.height:.3f}u")
            top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(x, self.y))))
            box(METAL1, x + 0.1, self.y + self.height - 0.45, x + 0.4, self.y + self.height - 0.15)
            via(VIA1, x + 0.25, self.y + self.height - 0.3)
        if self.kind == "pmos":
            draw_well_taps(self)


def draw_device(row, device):
    x, y, w = device.x, row.y, device.width
    cell = pcell(device.kind, w=f"{w}u", l=f"{device.length}u", ng="1")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(x + w, y))))

    # contact the gate on the right, near the bottom end
    gate_x, gate_y = x + device.gate_x, y + 0.75
    box(GATPOLY, x + w + 0.1, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
    via(CONT, gate_x, gate_y, 0.16)
    box(METAL1, gate_x - 0.15, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
    via(VIA1, gate_x, gate_y)

    # add pads for the vias on the source and drain
    middle = x + w / 2
    for net, y_end in ((device.bottom, y + 0.15), (device.top, y + device.height - 0.15)):
        if net:
            box(METAL1, middle - 0.15, y_end - 0.15, middle + 0.15, y_end + 0.15)
            via(VIA1, middle, y_end)

    # join the series node to the next device
    if device.jumper_bottom or device.jumper_top:
        following = row.devices[row.devices.index(device) + 1]
        y_joint = y + 0.07 if device.jumper_bottom else y + device.height - 0.23
        box(METAL1, x, y_joint, following.x + following.width, y_joint + 0.16)


def draw_well_taps(row):
    """n-well ties under and over the pMOS row, 1 um wide for the buried layer's minimum width."""
    x0, x1 = -1.5, row.x1 - row.x + 1.5
    length = snap(x1 - x0)
    tap = pcell("ntap1", w=f"{length:.3f}u", l="1u")
    for y_tap in (row.y - 1.8, row.y + row.height + 0.8):
        top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(row.x + x0, y_tap))))
        box(METAL1, row.x1 + 0.85, y_tap + 0.35, row.x1 + 1.15, y_tap + 0.65)
        via(VIA1, row.x1 + 1.0, y_tap + 0.5)
    box(NWELL, row.x + x0 - 0.5, row.y - 2.3, row.x1 + 2.0, row.y + row.height + 2.3)

    # Cover the row with one p+ implant, since the PCells' own leave gaps under pSD.b.
    first, last = row.devices[0], row.devices[-1]
    box(PSD, first.x - 0.3, row.y - 0.18, last.x + last.width + 0.3, row.y + row.height + 0.18)


def shift(row, x):
    row.x = x
    row.x1 = x + row.width
    for device in row.devices:
        device.x += x
    row.ties = [tie + x for tie in row.ties]


# OTA units: A is instance xa (pp, pn), B is xb (nn, np)

def input_units(kind, width, length, series, supply):
    return {name: unit(kind, width, length, series, gate, out, supply)
            for name, gate, out in (("a1", "pp", "out_n"), ("a2", "pn", "out_p"),
                                    ("b1", "nn", "out_n"), ("b2", "np", "out_p"))}


def common_mode_units(kind, width, length, series, supply):
    found = {}
    for ota in "ab":
        for number, gate, out in ((3, "out_n", "out_n"), (4, "out_n", "out_p"),
                                  (5, "out_p", "out_n"), (6, "out_p", "out_p")):
            found[f"{ota}{number}"] = unit(kind, width, length, series, gate, out, supply)
    return found


def group(units, order):
    return [device for name in order.split() for device in units[name]]


n_input = input_units("nmos", 0.6, 120, 2, "vss")
n_common = common_mode_units("nmos", 0.3, 60, 4, "vss")
p_input = input_units("pmos", 3, 18, 1, "vcore")
p_common = common_mode_units("pmos", 3, 18, 2, "vcore")

# Order every group ABBA, so that xa and xb share one centroid.
input_row = Row("input nMOS", "nmos", 0.6, 120, [group(n_input, "a1 b1 b2 a2")], "vss")
common_row = Row("common-mode nMOS", "nmos", 0.3, 60,
                 [group(n_common, "a3 b3 b4 a4"), group(n_common, "a5 b5 b6 a6")], "vss")
p_row = Row("pMOS", "pmos", 3, 18,
            [group(p_common, "a3 b3 b4 a4") + group(p_input, "a1 b1 b2 a2") + group(p_common, "a5 b5 b6 a6")],
            "vcore")

# place the two nMOS rows side by side under the pMOS row
tiers = [[input_row, common_row], [p_row]]
rows = [row for tier in tiers for row in tier]

# Centre the tiers and stack them with a track group on each side

tier_widths = [sum(row.width for row in tier) + ROW_GAP * (len(tier) - 1) for tier in tiers]
widest = max(tier_widths)
for tier, tier_width in zip(tiers, tier_widths):
    x = snap((widest - tier_width) / 2)
    for row in tier:
        shift(row, x)
        x += row.width + ROW_GAP

y = 0.0


def track_group(tier, side):
    global y
    placed = {}
    for net in sorted({net for row in tier for net in row.nets(side)}):
        placed[net] = snap(y + 0.5)
        y += TRACK_PITCH
    y += GAP
    return placed


# The well ties of the pMOS row take 2.5 um on each side.
groups = []
for tier in tiers:
    margin = 2.5 if any(row.kind == "pmos" for row in tier) else 0.0
    for row in tier:
        row.y = 0.0
    below = track_group(tier, "bottom")
    for row in tier:
        row.y = snap(y + margin)
    y = tier[0].y + max(row.height for row in tier) + GAP + margin
    above = track_group(tier, "top")
    groups += [(row, below, above) for row in tier]

print(f"fddta: {sum(len(row.devices) for row in rows)} MOS in {len(rows)} rows")

# Draw the devices, ties and wells

for row in rows:
    row.draw()
    print(f"fddta: {row.name} row, {len(row.devices)} devices, {row.width:.2f} x {row.height:.2f} um")

# Run a Metal2 riser from each via to its net's track in Metal3

strap_x = {net: snap(widest + 3.0 + STRAP_PITCH * index) for index, net in enumerate(PORTS)}
reach = {}
for row, below, above in groups:
    for side, placed in (("bottom", below), ("top", above)):
        for net, x, y_via in row.risers(side):
            y_track = placed[net]
            low, high = sorted((y_via, y_track))
            box(METAL2, x - RISER / 2, low - 0.15, x + RISER / 2, high + 0.15)
            via(VIA2, x, y_track)
            reach.setdefault((net, y_track), []).append(x)

for (net, y_track), xs in reach.items():
    box(METAL3, min(xs) - 0.2, y_track - TRACK / 2, strap_x[net] + 0.3, y_track + TRACK / 2)
    via(VIA3, strap_x[net], y_track)

# Join each net's tracks with a Metal4 strap, labelled at its top

for net in PORTS:
    ys = [y_track for (name, y_track) in reach if name == net]
    if not ys:
        raise SystemExit(f"fddta: port {net} has no track")
    x = strap_x[net]
    box(METAL4, x - STRAP / 2, min(ys) - 0.5, x + STRAP / 2, max(ys) + 0.5)
    box(METAL4_PIN, x - STRAP / 2, max(ys) - 0.5, x + STRAP / 2, max(ys) + 0.5)
    top.shapes(layer(METAL4_LABEL)).insert(db.DText(net, db.DTrans(db.DVector(x, max(ys)))))

# Write the cell

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print(f"fddta: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2, written to {OUT}")
