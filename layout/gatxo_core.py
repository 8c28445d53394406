from draw import Drawing

PORTS = ["xin", "xout", "vref", "nbias", "vdd", "vss"]

# rhigh lines: first net, last net, segments, per-stripe l, bends (kept equal to spice/core.spice)
LINES = {
    "rb": ("gate", "lsout", 16, "79.365u", 15),
    "rx": ("vref", "xin", 16, "39.365u", 15),
    "rf": ("xout", "filt", 16, "39.365u", 15),
}
# one finger: two 0.5 um fingers of the 1 um device gave 11% less negative resistance at ss
M1_FINGERS = 1
CC = {"w": "40.8u", "l": "40.8u"}
CF = {"w": "13u", "l": "13u"}
HV_SINK = {"w": "1u", "l": "4u", "ng": "1"}

TRACK = 0.8
channel_nets = ["vss", "vdd", "nbias", "ls1", "filt", "lsout", "xout", "gate", "xin", "vref"]
channel = {net: 5.0 + TRACK * index for index, net in enumerate(channel_nets)}
reach = {}

core = Drawing("gatxo_core")


def drop(x, y, net, lower="m1"):
    """A pin's via stack, then Metal2 to its channel track."""
    reach.setdefault(net, []).append(x)
    core.via(x, y, lower, "m2")
    core.rect("m2", x - 0.15, min(y, channel[net]), x + 0.15, max(y, channel[net]))
    core.via(x, channel[net], "m2", "m3")


def riser(x, y, net, lower):
    """A via stack up to Metal4, then Metal4 to its channel track, clear of the Metal2 drops."""
    reach.setdefault(net, []).append(x)
    if lower != "m4":
        core.via(x, y, lower, "m4")
    core.rect("m4", x - 0.3, min(y, channel[net]), x + 0.3, max(y, channel[net]))
    core.via(x, channel[net], "m3", "m4")


def tap(x, y):
    core.place("ptap1", {}, x, y)
    drop(x + 0.39, y + 0.39, "vss")


def mos(x, pcell, params, stripes, gate):
    """A transistor in the device row: outer stripes to the sides, inner ones below, gate pads above."""
    info = core.place(pcell, params, x, 0)
    active = info["activ"][0]
    left, right, top = active.left, active.right, active.top
    metal = info["m1"]
    core.rect("m1", left - 0.505, -0.05, left + 0.23, 0.35)
    drop(left - 0.305, 0.15, stripes[0])
    core.rect("m1", right - 0.23, -0.05, right + 0.505, 0.35)
    drop(right + 0.305, 0.15, stripes[-1])
    for stripe, net in zip(metal[1:-1], stripes[1:-1]):
        middle = stripe.center().x
        core.rect("m1", middle - 0.15, -0.85, middle + 0.15, 0.2)
        drop(middle, -0.6, net)
    for poly in info["poly"]:
        middle = poly.center().x
        end = poly.top
        core.rect("poly", middle - 0.15, end - 0.03, middle + 0.15, end + 0.57)
        core.rect("cont", middle - 0.08, end + 0.27, middle + 0.08, end + 0.43)
        drop(middle, end + 0.35, gate)
    if pcell.endswith("HV"):
        box = info["box"]
        core.rect("tgo", box.left, box.bottom, box.right, top + 1.3)
    return info["box"].right + 1.8


def level_shift(x):
    """Followers and sinks of the gate bias level shift, kept together at the row's end."""
    for pcell, params, stripes, gate in [
        ("nmos", {"w": "0.15u", "l": "40u", "ng": "1"}, ["vdd", "ls1"], "filt"),
        ("nmosHV", HV_SINK, ["ls1", "vss"], "nbias"),
        ("nmosHV", HV_SINK, ["ls1", "vss"], "nbias"),
        ("nmos", {"w": "0.3u", "l": "8u", "ng": "1"}, ["vdd", "lsout"], "ls1"),
        ("nmosHV", HV_SINK, ["lsout", "vss"], "nbias"),
        ("nmosHV", HV_SINK, ["lsout", "vss"], "nbias"),
        ("nmosHV", HV_SINK, ["lsout", "vss"], "nbias"),
        ("nmos", {"w": "0.15u", "l": "20u", "ng": "1"}, ["lsout", "vss"], "gate"),
    ]:
        start = x
        tap(x, -0.2)
        x = mos(x + 2.0, pcell, params, stripes, gate)
        if x - start > 15:
            tap((start + x) / 2 + 2.0, -2.2)
    tap(x, -0.2)
    return x + 2.0


def rhigh_line(name, x, y, flip):
    """A line of bent rhigh segments in a row, chained at their heads; returns its two end pads."""
    first, last, count, stripe, bends = LINES[name]
    heads = []
    for index in range(count):
        info = core.place("rhigh", {"w": "0.5u", "l": stripe, "b": str(bends)}, x, y, flip)
        heads.append((info["m1"][0], info["m1"][-1]))
        x = info["box"].right + 1.0
    for (_, out), (into, _) in zip(heads, heads[1:]):
        core.rect("m1", out.left, min(out.bottom, into.bottom), into.right, max(out.top, into.top))
    ends = []
    for pad in (heads[0][0], heads[-1][1]):
        middle = pad.center()
        core.rect("m1", pad.left, middle.y - 0.2, pad.right, middle.y + 0.2)
        ends.append((middle.x, middle.y))
    return ends, info["box"].top


# device row below the channel: core transistor, then the level shift in the corner
tap(0.0, -0.2)
stripes = ["xout" if finger % 2 else "vss" for finger in range(M1_FINGERS + 1)]
x = mos(2.0, "nmos", {"w": "0.5u", "l": "4u", "ng": str(M1_FINGERS)}, stripes, "gate")
tap(x, -0.2)
x = level_shift(x + 2.0)

# drain filter capacitor under the level shift
cf_x, cf_top = x - 60.0, -4.5
core.cap_array(cf_x, cf_top - 13.0, 4, 1, CF, 13.0, 15.0)
riser(*core.top_plate_tap(cf_x + 6.5, cf_top - 0.55, 1), "filt", "m4")
riser(*core.bottom_plate_tap(cf_x + 36.5, cf_top + 0.6, 1), "vss", "m4")

# resistor lines above the channel, heads down; the xin and drain lines reach it in Metal4
rb_y = channel[channel_nets[-1]] + 4.0
(rb_start, rb_end), rb_top = rhigh_line("rb", 0.0, rb_y, False)
drop(*rb_start, "gate")
drop(*rb_end, "lsout")
rx_y = rb_top + 3.0
(rx_start, rx_end), rx_top = rhigh_line("rx", 0.0, rx_y, False)
riser(*rx_start, "vref", "m1")
riser(*rx_end, "xin", "m1")
rf_y = rx_top + 3.0
(rf_start, rf_end), rf_top = rhigh_line("rf", 3.0, rf_y, False)
riser(*rf_start, "xout", "m1")
riser(*rf_end, "filt", "m1")

# coupling capacitor on top
cc_y = rf_top + 12.0
core.cap_array(2.0, cc_y, 4, 2, CC, 40.8, 43.0)
riser(*core.top_plate_tap(2.0 + 43.0 + 20.4, cc_y + 0.55, -1), "gate", "m4")
riser(*core.bottom_plate_tap(2.0 + 86.0 + 20.4, cc_y - 0.6, -1), "xin", "m4")

# channel tracks and port labels
for net, level in channel.items():
    core.rect("m3", min(reach[net]) - 0.3, level - 0.15, max(reach[net]) + 0.3, level + 0.15)
for port in PORTS:
    core.label("m3", port, min(reach[port]), channel[port])

core.write()
