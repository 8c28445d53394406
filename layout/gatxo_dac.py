import math

from draw import Drawing

# unit groups of the array: gate net, units (a boost group is one more entry, with its switch pair below)
GROUPS = [
    ("g0", 1),
    ("g1", 2),
    ("g2", 4),
    ("g3", 8),
    ("g4", 16),
    ("gb", 48),
]
PORTS = ["xout", "iref", "pbias", "nbias", "code4", "code3", "code2", "code1", "code0", "vdd", "vss", "valid"]

UNIT = {"w": "5u", "l": "4u", "ng": "1"}
RESERVOIR = {"w": "40.8u", "l": "40.8u"}
SMALL = {"w": "0.3u", "l": "0.13u", "ng": "1"}
SWITCH = {"w": "0.5u", "l": "0.45u", "ng": "1"}
BIAS = {"w": "1u", "l": "4u", "ng": "1"}

# array slot: unit at the origin, drain and source straps above, gate straps below
PITCH_X = 6.4
TRACK = 0.8
UPPER = {"vdd": 5.9, "xout": 6.7}
LOWER_TOP = -1.6

dac = Drawing("gatxo_dac")

# side row: switches, inverters, iref diodes, bias leg
side = []


def inverter(name, into, out):
    side.append(("nmos", f"{name}n", "nmos", SMALL, "vss", into, out))
    side.append(("pmos", f"{name}p", "pmos", SMALL, "vdd", into, out))


def switch_pair(gate, on_drive, off_drive):
    side.append(("pmos", f"on_{gate}", "pmosHV", SWITCH, "pbias", on_drive, gate))
    side.append(("pmos", f"off_{gate}", "pmosHV", SWITCH, "vdd", off_drive, gate))


for bit in range(5):
    inverter(f"i{bit}a", f"code{bit}", f"b{bit}n")
    inverter(f"i{bit}c", f"b{bit}n", f"b{bit}")
    switch_pair(f"g{bit}", f"b{bit}n", f"b{bit}")

inverter("iba", "valid", "bbn")
inverter("ibc", "bbn", "bb")
switch_pair("gb", "bb", "bbn")

for index in range(4):
    side.append(("pmos", f"d{index}", "pmos", BIAS, "vdd", "iref", "iref"))
side.append(("pmos", "l0", "pmos", BIAS, "vdd", "pbias", "nbias"))
side.append(("nmos", "n0", "nmosHV", BIAS, "vss", "nbias", "nbias"))

# channel tracks between the side row and the array, one for each net of the side row
channel_nets = ["vss", "vdd", "iref", "pbias", "nbias"]
for _, _, _, _, *nets in side:
    channel_nets += [net for net in nets if net not in channel_nets]
channel = {net: 4.0 + TRACK * index for index, net in enumerate(channel_nets)}


def array_shape(units):
    """Odd rows and columns around a centre unit, fewest slots with the dummy ring."""
    shapes = [(rows, cols) for rows in range(1, 40, 2) for cols in range(rows, 80, 2) if rows * cols >= units]
    return min(shapes, key=lambda shape: ((shape[0] + 2) * (shape[1] + 2), shape[1] - shape[0]))


def assign(groups):
    """Slot of each unit: the odd group takes the centre, every other unit sits opposite one of its own."""
    units = sum(count for _, count in groups)
    rows, cols = array_shape(units)
    centre = (rows // 2, cols // 2)
    slots = {}
    odd = [name for name, count in groups if count % 2]
    assert len(odd) <= 1, "at most one group may have an odd count"
    slots[centre] = odd[0] if odd else "dummy"
    pairs = sorted({tuple(sorted([(r, c), (rows - 1 - r, cols - 1 - c)]))
                    for r in range(rows) for c in range(cols) if (r, c) != centre},
                   key=lambda pair: ((pair[0][0] - centre[0]) ** 2 * 4 + (pair[0][1] - centre[1]) ** 2,
                                     math.atan2(pair[0][0] - centre[0], pair[0][1] - centre[1])))
    needed = {name: count // 2 for name, count in groups}
    needed["dummy"] = len(pairs) - sum(needed.values())
    left = dict(needed)
    for pair in pairs:
        name = max((name for name in needed if left[name]), key=lambda name: (left[name] / needed[name], needed[name]))
        left[name] -= 1
        for slot in pair:
            slots[slot] = name
    ring = {(r, c): "dummy" for r in range(-1, rows + 1) for c in range(-1, cols + 1)
            if r in (-1, rows) or c in (-1, cols)}
    return rows, cols, {**ring, **slots}


# common-centroid array
rows, cols, slots = assign(GROUPS)
gate_tracks = ["vdd"] + [name for name, _ in GROUPS]
lower = {net: LOWER_TOP - TRACK * index for index, net in enumerate(gate_tracks)}
row_pitch = UPPER["xout"] + 0.15 - (lower[gate_tracks[-1]] - 0.15) + 0.6
array_bottom = channel[channel_nets[-1]] + 3.0
origin_y = array_bottom - (lower[gate_tracks[-1]] - 0.15) + row_pitch
array_right = (cols + 2) * PITCH_X
bus_nets = ["vdd", "xout"] + [name for name, _ in GROUPS]
bus_x = {net: array_right + 1.5 + index * 1.2 for index, net in enumerate(bus_nets)}


users = {}


def unit(x, y, gate):
    dac.place("pmos", UNIT, x, y)
    drain = "vdd" if gate == "vdd" else "xout"
    for net, level in [("vdd", y + UPPER["vdd"]), (drain, y + UPPER[drain]), ("vdd", y + lower["vdd"]), (gate, y + lower[gate])]:
        users.setdefault((net, level), []).append(x)
    dac.rect("m1", x, y, x + 0.3, y + UPPER["vdd"] + 0.2)
    dac.via(x + 0.15, y + UPPER["vdd"], "m1", "m2")
    dac.rect("m1", x + 4.38, y, x + 4.68, y + UPPER[drain] + 0.2)
    dac.via(x + 4.53, y + UPPER[drain], "m1", "m2")
    dac.rect("poly", x + 2.19, y - 0.75, x + 2.49, y - 0.15)
    dac.rect("cont", x + 2.26, y - 0.63, x + 2.42, y - 0.47)
    dac.rect("m1", x + 2.19, y - 0.42, x + 2.49, y + lower[gate] - 0.2)
    dac.via(x + 2.34, y + lower[gate], "m1", "m2")
    dac.place("ntap1", {"w": "1u", "l": "1u"}, x + 5.2, y + lower["vdd"] - 0.5)
    dac.via(x + 5.7, y + lower["vdd"], "m1", "m2")


for (r, c), gate in sorted(slots.items()):
    x, y = (c + 1) * PITCH_X, origin_y + r * row_pitch
    unit(x, y, "vdd" if gate == "dummy" else gate)

# row straps run from their first unit to their bus
for (net, level), xs in users.items():
    dac.rect("m2", min(xs) - 0.6, level - 0.15, bus_x[net] + 0.2, level + 0.15)
    dac.via(bus_x[net], level, "m2", "m4")

array_top = origin_y + rows * row_pitch + UPPER["xout"] + 1.0
dac.rect("nwell", -1.0, array_bottom + 0.5, array_right - 0.2, array_top)

reach = {}


def drop(x, y, net):
    """Metal2 from a pin's via up to its channel track."""
    reach.setdefault(net, []).append(x)
    dac.via(x, y, "m1", "m2")
    dac.rect("m2", x - 0.15, y, x + 0.15, channel[net])
    dac.via(x, channel[net], "m2", "m3")


def mos(x, pcell, params, source, gate, drain):
    info = dac.place(pcell, params, x, 0)
    active = info["activ"][0]
    left, right, top = active.left, active.right, active.top
    middle = (info["poly"][0].left + info["poly"][-1].right) / 2
    dac.rect("m1", left - 0.505, -0.05, left + 0.23, 0.35)
    dac.rect("m1", right - 0.23, -0.05, right + 0.505, 0.35)
    dac.rect("poly", middle - 0.15, top + 0.15, middle + 0.15, top + 0.75)
    dac.rect("cont", middle - 0.08, top + 0.45, middle + 0.08, top + 0.61)
    drop(left - 0.305, 0.15, source)
    drop(middle, top + 0.53, gate)
    drop(right + 0.305, 0.15, drain)
    if pcell.endswith("HV"):
        box = info["box"]
        dac.rect("tgo", box.left, box.bottom, box.right, top + 1.3)
    return info["box"]


def tap(x, kind, net):
    dac.place(kind, {"w": "1u", "l": "1u"} if kind == "ntap1" else {}, x, 0)
    drop(x + 0.39 if kind == "ptap1" else x + 0.5, 0.39 if kind == "ptap1" else 0.5, net)


def side_half(x, entries, kind, net, gap):
    """Devices of one half of the side row from x on, a well tie before every third; returns x after them."""
    for index, (_, _, pcell, params, source, gate, drain) in enumerate(entries):
        if index % 3 == 0:
            tap(x, kind, net)
            x += gap
        box = mos(x, pcell, params, source, gate, drain)
        x = box.right + 1.8
    return x


# side row: nmos half with its ptap1 ties, the iref wire, then the pmos half in one well
x = 1.0
nmos_side = [entry for entry in side if entry[0] == "nmos"]
pmos_side = [entry for entry in side if entry[0] == "pmos"]
x = side_half(x, nmos_side, "ptap1", "vss", 2.0)

wire = dac.place("rhigh", {"w": "2u", "l": "2u"}, x, 0.6)
dac.rect("m1", x + 0.02, 0.6 - 0.45, x + 0.42, 0.6 - 0.15)
drop(x + 0.22, 0.6 - 0.3, "iref")
dac.rect("m1", x + 1.58, 0.6 + 2.13, x + 1.98, 0.6 + 2.43)
drop(x + 1.78, 0.6 + 2.28, "pbias")
x = wire["box"].right + 1.5
tap(x, "ptap1", "vss")
x += 4.0

well_left = x - 1.0
x = side_half(x, pmos_side, "ntap1", "vdd", 2.2)
dac.rect("nwell", well_left, -1.0, x - 0.8, 2.6)

# pbias reservoir right of the buses, top plate on pbias, bottom plate on vdd
def riser(x, y, net):
    """Metal4 from a plate's tap down to the net's channel track."""
    reach.setdefault(net, []).append(x)
    dac.rect("m4", x - 0.3, min(y, channel[net]), x + 0.3, max(y, channel[net]))
    dac.via(x, channel[net], "m3", "m4")


reservoir_x = max(bus_x.values()) + 6.0
reservoir_y = array_bottom + 12.0
dac.cap_array(reservoir_x, reservoir_y, 2, 2, RESERVOIR, 40.8, 43.0)
riser(*dac.top_plate_tap(reservoir_x + 20.4, reservoir_y + 0.55, -1), "pbias")
riser(*dac.bottom_plate_tap(reservoir_x + 63.4, reservoir_y - 0.6, -1), "vdd")

# boost gate reservoir beside it, top plate on gb
boost_x = reservoir_x + 43.0 + 40.8 + 8.0
dac.cap_array(boost_x, reservoir_y, 2, 2, RESERVOIR, 40.8, 43.0)
riser(*dac.top_plate_tap(boost_x + 20.4, reservoir_y + 0.55, -1), "gb")
riser(*dac.bottom_plate_tap(boost_x + 63.4, reservoir_y - 0.6, -1), "vdd")

# channel tracks, and the array buses down to theirs
for net in bus_nets:
    if net in channel:
        reach[net].append(bus_x[net])
# tracks as tall as the via pads, so that two vias close on one track leave no notch
for net, level in channel.items():
    dac.rect("m3", min(reach[net]) - 0.3, level - 0.2, max(reach[net]) + 0.3, level + 0.2)
for net in bus_nets:
    top = origin_y + rows * row_pitch + UPPER["xout"] + 0.2
    if net in channel:
        dac.rect("m4", bus_x[net] - 0.2, channel[net] - 0.2, bus_x[net] + 0.2, top)
        dac.via(bus_x[net], channel[net], "m3", "m4")
    else:
        dac.rect("m4", bus_x[net] - 0.2, origin_y - row_pitch + lower[gate_tracks[-1]] - 0.2, bus_x[net] + 0.2, top)

# port labels
for port in PORTS:
    if port in channel:
        dac.label("m3", port, min(reach[port]), channel[port])
    else:
        dac.label("m4", port, bus_x[port], origin_y)

dac.write()
