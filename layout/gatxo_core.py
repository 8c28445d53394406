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
CS = {"w": "28.85u", "l": "28.85u"}
HV_SINK = {"w": "1u", "l": "4u", "ng": "1"}
HV_MIRROR = {"w": "1u", "l": "0.9u", "ng": "1"}

TRACK = 0.8
channel_nets = ["vss", "vdd", "nbias", "tail", "boost_limit", "boost", "xlow", "nc", "pb", "pa", "copy", "filt",
                "lsout", "xout", "gate", "xin", "vref"]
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


def tap(x, y, route=drop):
    core.place("ptap1", {}, x, y)
    route(x + 0.39, y + 0.39, "vss")


def ntap(x, y, route=drop):
    core.place("ntap1", {"w": "1u", "l": "1u"}, x, y)
    route(x + 0.5, y + 0.5, "vdd")


def mos(x, pcell, params, stripes, gate, y=0.0, route=drop):
    """A transistor in a device row: outer stripes to the sides, inner ones below, gate pads above."""
    info = core.place(pcell, params, x, y)
    active = info["activ"][0]
    left, right, top = active.left, active.right, active.top
    metal = info["m1"]
    core.rect("m1", left - 0.505, y - 0.05, left + 0.23, y + 0.35)
    route(left - 0.305, y + 0.15, stripes[0])
    core.rect("m1", right - 0.23, y - 0.05, right + 0.505, y + 0.35)
    route(right + 0.305, y + 0.15, stripes[-1])
    for stripe, net in zip(metal[1:-1], stripes[1:-1]):
        middle = stripe.center().x
        core.rect("m1", middle - 0.15, y - 0.85, middle + 0.15, y + 0.2)
        route(middle, y - 0.6, net)
    for poly in info["poly"]:
        middle = poly.center().x
        end = poly.top
        core.rect("poly", middle - 0.15, end - 0.03, middle + 0.15, end + 0.57)
        core.rect("cont", middle - 0.08, end + 0.27, middle + 0.08, end + 0.43)
        route(middle, end + 0.35, gate)
    if pcell.endswith("HV"):
        box = info["box"]
        core.rect("tgo", box.left, box.bottom, box.right, top + 1.3)
    return info["box"].right + 1.8


def servo_row(x, y, devices, route=drop):
    """Devices of the drain servo in a row, a tie before each; pmos share one NWell with ntap1 ties."""
    well, height = None, 0.0
    for pcell, params, stripes, gate in devices:
        start = x
        if pcell.startswith("pmos"):
            ntap(x, y - 0.2, route)
            if well is None:
                well = x - 1.0
            height = max(height, float(params["w"].rstrip("u")))
        else:
            tap(x, y - 0.2, route)
        x = mos(x + 2.0, pcell, params, stripes, gate, y, route)
        if x - start > 15:
            tap((start + x) / 2 + 2.0, y - 2.2, route)
    if well is not None:
        ntap(x, y - 0.2, route)
        core.rect("nwell", well, y - 1.2, x + 2.0, y + height + 2.0)
        return x + 3.0
    tap(x, y - 0.2, route)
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


# servo devices: mirrors and boost below the channel, follower, tail and pmos above it
LOWER = [
    ("nmos", {"w": "5u", "l": "2u", "ng": "1"}, ["pa", "tail"], "filt"),  # xip
    ("nmos", {"w": "1u", "l": "2u", "ng": "1"}, ["pb", "tail"], "vref"),  # xin
    ("nmosHV", HV_MIRROR, ["nc", "vss"], "nc"),  # xnc
    ("nmosHV", HV_MIRROR, ["lsout", "vss"], "nc"),  # xno
    ("nmosHV", {"w": "1u", "l": "3.6u", "ng": "1"}, ["xlow", "vss"], "nc"),  # xxn
    ("nmosHV", HV_SINK, ["boost", "vss"], "boost"),  # xbd
    ("nmosHV", {"w": "0.3u", "l": "26u", "ng": "1"}, ["boost", "vss"], "nbias"),  # xbk
    ("nmosHV", {"w": "4u", "l": "4u", "ng": "1"}, ["lsout", "boost_limit"], "boost"),  # xbs
    ("nmosHV", HV_SINK, ["boost_limit", "vss"], "nbias"),  # xbl1
    ("nmosHV", HV_SINK, ["boost_limit", "vss"], "nbias"),  # xbl2
]
UPPER = [
    ("nmosHV", {"w": "1u", "l": "26u", "ng": "1"}, ["tail", "vss"], "nbias"),  # xt
    ("nmos", {"w": "0.15u", "l": "40u", "ng": "1"}, ["vdd", "copy"], "filt"),  # xf1
    ("nmosHV", HV_SINK, ["copy", "vss"], "nbias"),  # xs1
    ("pmosHV", HV_MIRROR, ["pa", "vdd"], "pa"),  # xpa
    ("pmosHV", HV_MIRROR, ["lsout", "vdd"], "pa"),  # xpo
    ("pmosHV", HV_MIRROR, ["xlow", "vdd"], "pa"),  # xxp
    ("pmosHV", HV_MIRROR, ["pb", "vdd"], "pb"),  # xpb
    ("pmosHV", HV_MIRROR, ["nc", "vdd"], "pb"),  # xpc
    ("pmosHV", HV_MIRROR, ["xlow", "vdd"], "xlow"),  # xxd
    ("pmosHV", {"w": "10u", "l": "0.9u", "ng": "1"}, ["boost", "vdd"], "xlow"),  # xbm
]

# lower row: core transistor first
tap(0.0, -0.2)
stripes = ["xout" if finger % 2 else "vss" for finger in range(M1_FINGERS + 1)]
x = mos(2.0, "nmos", {"w": "0.5u", "l": "4u", "ng": str(M1_FINGERS)}, stripes, "gate")
lower_end = servo_row(x, 0.0, LOWER)

# upper row in Metal4, because its Metal2 would cross the lower row's drops to the higher tracks
# it starts at 7 um so that its risers stay clear of the coupling capacitor's
upper_y = channel[channel_nets[-1]] + 4.0
upper_end = servo_row(7.0, upper_y, UPPER, lambda x, y, net: riser(x, y, net, "m1"))

# c_s and the drain filter capacitor under the lower row
cs_x, cs_top = 2.0, -4.5
cs_right, _ = core.cap_array(cs_x, cs_top - 28.85, 4, 1, CS, 28.85, 31.0)
riser(*core.top_plate_tap(cs_x + 31.0 + 14.425, cs_top - 0.55, 1), "copy", "m4")
riser(*core.bottom_plate_tap(cs_x + 62.0 + 14.425, cs_top + 0.6, 1), "lsout", "m4")
cf_x, cf_top = cs_right + 4.0, -4.5
core.cap_array(cf_x, cf_top - 13.0, 4, 1, CF, 13.0, 15.0)
# the top plate tap sits 0.5 um right of its column's middle, so that its Metal4 line keeps
# 0.71 um from the upper row's vdd riser beside it (Mn.e: 0.24 um beside a line over 0.39 um wide)
riser(*core.top_plate_tap(cf_x + 7.0, cf_top - 0.55, 1), "filt", "m4")
riser(*core.bottom_plate_tap(cf_x + 36.5, cf_top + 0.6, 1), "vss", "m4")

# resistor lines above the channel, heads down; the xin and drain lines reach it in Metal4
rb_y = upper_y + 14.0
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

    # via pads closer than the Metal3 space leave a notch in the track, so they are joined
    places = sorted(reach[net])
    for left, right in zip(places, places[1:]):
        if right - left < 0.7:
            core.rect("m3", left, level - 0.2, right, level + 0.2)
for port in PORTS:
    core.label("m3", port, min(reach[port]), channel[port])

core.write()
