# wwb_pump layout

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met2pin": (69, 16), "met3pin": (70, 16),
}

GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("wwb_pump_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
nwell_region = db.Region()


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    return db.DBox(x1, y1, x2, y2)


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(box(x1, y1, x2, y2))


def label(layer, text, x, y):
    rect(layer, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    top.shapes(index[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def cut_row(size, pitch, start, stop):
    """Centres of as many cuts of the given size as fit between start and stop."""
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - ((count - 1) * pitch) / 2
    return [first + i * pitch for i in range(count)]


class Frame:
    """Local device frame: u along the row, v away from the routing channel."""

    def __init__(self, x, y, sx, sy):
        self.x, self.y, self.sx, self.sy = x, y, sx, sy

    def px(self, u):
        return self.x + self.sx * u

    def py(self, v):
        return self.y + self.sy * v

    def rect(self, layer, u1, v1, u2, v2):
        rect(layer, self.px(u1), self.py(v1), self.px(u2), self.py(v2))


# met1 stubs, drawn once every track is placed
stubs = []


def stub(frame, u1, u2, v_far, net):
    """Record a met1 stub from v_far in the frame down to the track of net."""
    stubs.append((frame, u1, u2, v_far, net))


def contact_column(frame, u1, v1, v2, net):
    """Licons, li and mcons over a strip of diffusion or tap, with its met1 stub."""
    u2 = u1 + 0.17
    centres = cut_row(0.17, 0.34, v1, v2)
    for v in centres:
        frame.rect("licon", u1, v - 0.085, u2, v + 0.085)
    li_lo = centres[0] - 0.165
    li_hi = max(centres[-1] + 0.165, li_lo + 0.45)
    frame.rect("li", u1, li_lo, u2, li_hi)
    mcons = cut_row(0.17, 0.36, li_lo, li_hi)
    for v in mcons:
        frame.rect("mcon", u1, v - 0.085, u2, v + 0.085)
    frame.rect("met1", u1 - 0.045, mcons[0] - 0.145, u2 + 0.045, mcons[-1] + 0.145)
    stub(frame, u1 - 0.045, u2 + 0.045, mcons[-1] + 0.145, net)


def mos(frame, u0, width, length, left, gate, right):
    """One single-finger MOS whose gate is contacted beside its right diffusion."""
    diff_end = u0 + 0.58 + length
    frame.rect("diff", u0, 0, diff_end, width)
    frame.rect("poly", u0 + 0.29, -0.47, u0 + 0.29 + length, width + 0.13)
    contact_column(frame, u0 + 0.065, 0.06, width - 0.06, left)
    contact_column(frame, u0 + 0.345 + length, 0.06, width - 0.06, right)

    # Contact the gate beside the right diffusion, so that the three stubs of a device
    # run to the channel side by side.
    gate_u = diff_end + 0.25
    frame.rect("poly", u0 + 0.29, -0.47, gate_u + 0.25, -0.20)
    frame.rect("licon", gate_u, -0.42, gate_u + 0.17, -0.25)
    frame.rect("npc", gate_u - 0.1, -0.52, gate_u + 0.27, -0.15)
    frame.rect("li", gate_u - 0.08, -0.50, gate_u + 0.25, -0.17)
    frame.rect("mcon", gate_u, -0.42, gate_u + 0.17, -0.25)
    stub(frame, gate_u - 0.045, gate_u + 0.215, -0.19, gate)
    return diff_end + 0.70


def group(frame, devices, tie_net, well):
    """A row of MOS beside one well tap; returns the row's far u and the diffusion boxes."""
    height = max(d[0] for d in devices)
    frame.rect("tap", -0.71, 0, -0.30, 1.0)
    contact_column(frame, -0.59, 0.12, 0.88, tie_net)
    boxes = [(-0.71, 0, -0.30, 1.0)]
    u = 0.0
    for width, length, left, gate, right in devices:
        boxes.append((u, 0, u + 0.58 + length, width))
        u = mos(frame, u, width, length, left, gate, right)
    end = u - 0.70
    tie_implant, device_implant = ("psdm", "nsdm") if well == "p" else ("nsdm", "psdm")
    frame.rect(tie_implant, -0.86, -0.15, -0.15, 1.15)
    frame.rect(device_implant, -0.15, -0.15, end + 0.15, height + 0.15)
    return end + 0.5, boxes


# set out the columns, mirrored about x = 0
HALVES = {
    "S": {"cap": 17.0, "transfer": 2.5, "bulk": 2.0, "clamp": 12.0, "phase": ("PH1S", "PH2S")},
    "W": {"cap": 10.8, "transfer": 1.0, "bulk": 1.0, "clamp": 5.0, "phase": ("PH1W", "PH2W")},
}
PLATE_GAP = 2.0
plate_w = {half: HALVES[half]["cap"] + 0.28 for half in HALVES}
centre_w = PLATE_GAP / 2 + plate_w["W"] / 2
centre_s = PLATE_GAP / 2 + plate_w["W"] + PLATE_GAP + plate_w["S"] / 2
COLUMNS = [
    ("S", "A", -centre_s, +1),
    ("W", "A", -centre_w, +1),
    ("W", "B", +centre_w, -1),
    ("S", "B", +centre_s, -1),
]
GROUP_OFFSET = 2.6

# Give every node a track for the p-well row above and one for the clamp row below, so
# that stubs from the two rows never overlap; the node's met3 riser joins both tracks.
Y_CLAMP = 13.3
PITCH = 0.6
lower = ["NW", "VSS", "WB_lo", "WA_lo", "SB_lo", "SA_lo"]
upper = ["WB_up", "WA_up", "SB_up", "SA_up", "VWELL", "PW"]
track_y = {}
for i, name in enumerate(lower):
    track_y[name] = Y_CLAMP + 0.9 + i * PITCH
for i, name in enumerate(upper):
    track_y[name] = Y_CLAMP + 0.9 + (len(lower) + 1 + i) * PITCH
Y_HOLE = Y_CLAMP + 9.2
Y_DIFF = Y_HOLE + 0.8
Y_DNW_BOT = Y_HOLE - 1.5
HOLE_TOP = Y_DIFF + 2.5 + 0.5
Y_DNW_TOP = HOLE_TOP + 1.5
Y_PLATE = Y_DNW_TOP + 1.0

column_span = {}
holes = []
for half, side, cx, sx in COLUMNS:
    size = HALVES[half]
    own, other = half + side, half + ("B" if side == "A" else "A")
    nets = {"X": own, "Y": own[0] + other[1]}

    def net(role):
        return nets.get(role, role)

    local = {"PW": "PW_" + own, "NW": "NW_" + own}

    # place the transfer switch and p-well switches in their isolated p-well
    frame = Frame(cx - sx * GROUP_OFFSET, Y_DIFF, sx, +1)
    p_devices = [
        (size["transfer"], 0.15, net("X"), net("Y"), "VWELL"),
        (0.42, 0.15, net("X"), net("Y"), local["PW"]),
        (size["bulk"], 1.0, "VWELL", net("X"), local["PW"]),
    ]
    far_u, boxes = group(frame, p_devices, local["PW"], "p")
    holes.append(box(frame.px(-1.11), Y_HOLE, frame.px(far_u + 0.3), HOLE_TOP))

    # place the clamp and n-well switches in their own n-well
    frame = Frame(cx - sx * GROUP_OFFSET, Y_CLAMP - 0.4, sx, -1)
    n_devices = [
        (size["clamp"], 0.15, net("X"), net("Y"), "VSS"),
        (0.42, 0.15, net("X"), "VSS", local["NW"]),
        (size["bulk"], 1.0, "VSS", net("X"), local["NW"]),
    ]
    far_u, boxes = group(frame, n_devices, local["NW"], "n")

    # Follow the tall clamp with the n-well instead of one rectangle over the row, because
    # Magic extracts 0.12 fF/um2 from the well to the substrate and the well must follow its node.
    clamp_well = db.Region()
    for u1, v1, u2, v2 in boxes:
        grown = box(frame.px(u1 - 0.4), frame.py(v1 - 0.4), frame.px(u2 + 0.4), frame.py(v2 + 0.4))
        clamp_well.insert(grown.to_itype(layout.dbu))
    closing = int(0.7 / layout.dbu)
    nwell_region.insert(clamp_well.merged().sized(closing).sized(-closing))
    column_span[own] = sorted((frame.px(-1.2), frame.px(far_u + 0.4)))

    # draw the flying capacitor, top plate on met4 and bottom plate on met3
    cap = size["cap"]
    capm = box(cx - cap / 2, Y_PLATE + 0.14, cx + cap / 2, Y_PLATE + 0.14 + cap)
    rect("capm", capm.left, capm.bottom, capm.right, capm.top)
    rect("met4", capm.left, capm.bottom, capm.right, capm.top)
    rect("met3", capm.left - 0.14, Y_PLATE, capm.right + 0.14, capm.top + 1.4)
    for x in cut_row(0.2, 1.0, capm.left + 0.3, capm.right - 0.3):
        for y in cut_row(0.2, 1.0, capm.bottom + 0.3, capm.top - 0.3):
            rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    label("met3pin", size["phase"][0 if side == "A" else 1], cx, capm.top + 0.8)

    # raise the flying node from its tracks to the top plate
    riser_top = Y_PLATE - 1.45
    rect("met3", cx - 0.2, track_y[own + "_lo"] - 0.2, cx + 0.2, riser_top + 0.2)
    for name in (own + "_lo", own + "_up"):
        rect("via2", cx - 0.1, track_y[name] - 0.1, cx + 0.1, track_y[name] + 0.1)
    rect("via3", cx - 0.1, riser_top - 0.1, cx + 0.1, riser_top + 0.1)
    rect("met4", cx - 0.2, riser_top - 0.2, cx + 0.2, capm.bottom + 0.5)

# draw the deep n-well and its n-well ring at VSS around the isolated p-wells
dnw_left = min(h.left for h in holes) - 1.5
dnw_right = max(h.right for h in holes) + 1.5
rect("dnwell", dnw_left, Y_DNW_BOT, dnw_right, Y_DNW_TOP)
ring = db.Region(box(dnw_left - 0.4, Y_DNW_BOT - 0.4, dnw_right + 0.4, Y_DNW_TOP + 0.4)
                 .to_itype(layout.dbu))
for hole in holes:
    ring -= db.Region(hole.to_itype(layout.dbu))
nwell_region += ring
top.shapes(index["nwell"]).insert(nwell_region.merged())
ring_frame = Frame(dnw_left + 0.9, Y_DNW_BOT + 0.6, 1, 1)
ring_height = Y_DNW_TOP - Y_DNW_BOT - 1.2
ring_frame.rect("tap", -0.205, 0, 0.205, ring_height)
ring_frame.rect("nsdm", -0.33, -0.125, 0.33, ring_height + 0.125)
contact_column(ring_frame, -0.085, 0.12, ring_height - 0.12, "VSS")

# tie the substrate to VSS
sub_x = dnw_left - 1.6
sub_frame = Frame(sub_x, 1.0, 1, 1)
sub_height = track_y["PW"] + 0.4 - 1.0
sub_frame.rect("tap", -0.205, 0, 0.205, sub_height)
sub_frame.rect("psdm", -0.33, -0.125, 0.33, sub_height + 0.125)
contact_column(sub_frame, -0.085, 0.12, sub_height - 0.12, "VSS")

# run the stubs to their tracks
for frame, u1, u2, v_far, name in stubs:
    if name in ("VWELL", "VSS"):
        track = name
    elif name[:3] in ("PW_", "NW_"):
        track = name[:2]
    else:
        track = name + ("_up" if frame.sy > 0 else "_lo")
    y = track_y[track]
    x1, x2 = sorted((frame.px(u1), frame.px(u2)))
    rect("met1", x1, frame.py(v_far), x2, y - frame.sy * 0.2)
    xc = (x1 + x2) / 2
    rect("via", xc - 0.075, y - 0.075, xc + 0.075, y + 0.075)

# draw the tracks, VWELL and VSS out to the left edge for their ports
edge = sub_x - 1.0
right = max(hi for lo, hi in column_span.values())
for half, side, cx, sx in COLUMNS:
    own = half + side
    pair = column_span[half + "A"] + column_span[half + "B"]
    for track in (own + "_lo", own + "_up"):
        rect("met2", min(pair), track_y[track] - 0.15, max(pair), track_y[track] + 0.15)
    for track in ("PW", "NW"):
        lo, hi = column_span[own]
        rect("met2", lo, track_y[track] - 0.15, hi, track_y[track] + 0.15)
        label("met2pin", f"{track}{side}_{half}", (lo + hi) / 2 + 1.0, track_y[track])
for name in ("VWELL", "VSS"):
    rect("met2", edge, track_y[name] - 0.15, right, track_y[name] + 0.15)
    label("met2pin", name, edge + 0.3, track_y[name])

# write the GDS
out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/wwb_pump.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
bbox = top.dbbox()
print(f"wwb_pump_core: {bbox.width():.2f} x {bbox.height():.2f} um into {out}")
