# budboost pump core layout
import math
import sys

import klayout.db as db

# Last-stage sizes (total width in um, fingers)
PATH_A_PULLUP = (120, 6)
PATH_A_PULLDOWN = (320, 16)
PATH_B_PULLUP = (250, 10)
PATH_B_PULLDOWN = (400, 16)
SLEW_WIDTH = 4              # pull-up of the slow predriver
HOLD_WIDTH = 0.42           # slow pull-downs of the overlap drive
HOLD_SWITCH = 0.15          # switch length
HOLD_LIMITER = 4.0          # limiter length, gate on vdd

# Transfer devices and flying capacitors
TRANSFER_WIDTH = 200
TRANSFER_FINGERS = 10
CAP_SIDE = 109.5

# Floorplan (um)
PATH_OFFSET = 16.0          # centre line to the first column of each phase path
CAP_GAP = 30.0              # between the bottom plates either side of the centre line
CAP_MARGIN = 1.0            # bottom plate beyond the MIM
STRIP_CLEARANCE = 3.0       # strip edge to the capacitor rows
BLOCK_GAP = 6.0             # between transfer-device blocks
VIA3_PITCH = 2.0            # top-plate contacts

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "npc": (95, 20),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

SD = 0.29           # source and drain length, one contact column
RING = 0.41         # tap ring width
RING_GAP = 0.6      # diffusion to tap ring
GATE_CLEAR = 1.02   # diffusion to ring on the gate side
OFFSET = RING + RING_GAP


def grid(value):
    return int(round(value / 0.005)) * 5


class Canvas:
    def __init__(self):
        self.regions = {name: db.Region() for name in LAYERS}
        self.texts = []
        self.trans = db.DTrans()

    def box(self, layer, x0, y0, x1, y1):
        b = db.DBox(x0, y0, x1, y1).transformed(self.trans)
        self.regions[layer].insert(db.Box(grid(b.left), grid(b.bottom), grid(b.right), grid(b.top)))

    def label(self, layer, text, x, y):
        p = self.trans * db.DPoint(x, y)
        self.texts.append((layer, text, grid(p.x), grid(p.y)))

    def fill(self, layer, x0, y0, x1, y1, size, space, mx=0.0, my=0.0):
        """Centre an array of square cuts inside a box, keeping the margins."""
        cols = max(1, int(math.floor((x1 - x0 - 2 * mx + space) / (size + space) + 1e-6)))
        rows = max(1, int(math.floor((y1 - y0 - 2 * my + space) / (size + space) + 1e-6)))
        left = x0 + ((x1 - x0) - (cols * size + (cols - 1) * space)) / 2
        bottom = y0 + ((y1 - y0) - (rows * size + (rows - 1) * space)) / 2
        left, bottom = grid(left) / 1000, grid(bottom) / 1000
        for i in range(cols):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)


# Cut sizes and spacings, and the metal margins around each cut
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.2, 0.2), "via3": (0.2, 0.2),
}
STACK = [("m1", "via1", "m2"), ("m2", "via2", "m3"), ("m3", "via3", "m4")]
MARGIN = {"via1": 0.085, "via2": 0.085, "via3": 0.09}


def vias(c, bottom, top, x0, y0, x1, y1):
    """Join two metals over a box with cut arrays and metal on every level between."""
    names = [s[0] for s in STACK] + ["m4"]
    for lower, cut, upper in STACK[names.index(bottom):names.index(top)]:
        c.box(lower, x0, y0, x1, y1)
        c.box(upper, x0, y0, x1, y1)
        size, space = CUTS[cut]
        c.fill(cut, x0, y0, x1, y1, size, space, MARGIN[cut], MARGIN[cut])


def ring(c, x0, y0, x1, y1, kind, sides="lrbt", width=RING):
    """Tap ring around an inner box, with li all round and metal on the given sides."""
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
    implant = "psdm" if kind == "p" else "nsdm"
    parts = {"b": (ox0, oy0, ox1, y0), "t": (ox0, y1, ox1, oy1),
             "l": (ox0, y0, x0, y1), "r": (x1, y0, ox1, y1)}
    for side, (a, b, d, e) in parts.items():
        c.box("tap", a, b, d, e)
        c.box("li", a, b, d, e)
        c.box(implant, a - 0.125, b - 0.125, d + 0.125, e + 0.125)
        if side in "bt":
            c.fill("licon", a, b, d, e, 0.17, 0.33, 0.12, 0.12)
        else:
            c.fill("licon", a, b + 0.1, d, e - 0.1, 0.17, 0.33, 0.12, 0.12)
        if side in sides:
            c.box("m1", a, b, d, e)
            if side in "bt":
                c.fill("mcon", a, b, d, e, 0.17, 0.33, 0.12, 0.12)
            else:
                c.fill("mcon", a, b + 0.1, d, e - 0.1, 0.17, 0.33, 0.12, 0.12)
    return ox0, oy0, ox1, oy1


def mos(c, x0, y0, flip, polarity, hv, width, fingers, length, tie="source", bottom_clear=RING_GAP):
    """Draw a MOS of vertical fingers in its own tap ring.

    The gate bar is on top and the sources join the ring side below; flip turns the device upside
    down. Coordinates returned are those of the caller.
    """
    sign = -1 if flip else 1
    finger = width / fingers
    pitch = length + SD
    extent = fingers * length + (fingers + 1) * SD

    def rect(layer, u0, v0, u1, v1):
        a, b = y0 + sign * v0, y0 + sign * v1
        c.box(layer, x0 + u0, min(a, b), x0 + u1, max(a, b))

    def area(u0, v0, u1, v1):
        a, b = y0 + sign * v0, y0 + sign * v1
        return (x0 + u0, min(a, b), x0 + u1, max(a, b))

    # Draw diffusion and implants
    rect("diff", 0, 0, extent, finger)
    rect("nsdm" if polarity == "n" else "psdm", -0.125, -0.125, extent + 0.125, finger + 0.125)
    if hv and polarity == "n":
        rect("hvntm", -0.185, -0.185, extent + 0.185, finger + 0.185)

    # Draw gate fingers and the contacted gate bar
    bar0 = min(SD, SD + length / 2 - 0.185)
    bar1 = max(extent - SD, extent - SD - length / 2 + 0.185)
    for i in range(fingers):
        u = SD + i * pitch
        rect("poly", u, -0.13, u + length, finger + 0.35)
    rect("poly", bar0, finger + 0.35, bar1, finger + 0.72)
    rect("npc", bar0, finger + 0.35, bar1, finger + 0.72)
    rect("li", bar0, finger + 0.35, bar1, finger + 0.72)
    rect("m1", -0.35, finger + 0.35, bar1, finger + 0.72)
    for cut, space in (("licon", 0.17), ("mcon", 0.19)):
        u_0, v_0, u_1, v_1 = area(bar0, finger + 0.35, bar1, finger + 0.72)
        c.fill(cut, u_0, v_0, u_1, v_1, 0.17, space, 0.1, 0.1)

    # Contact source and drain columns
    drains = []
    for j in range(fingers + 1):
        u = j * pitch + SD / 2
        c.fill("licon", *area(u - 0.085, 0, u + 0.085, finger), 0.17, 0.17, 0.0, 0.12)
        rect("li", u - 0.085, 0.04, u + 0.085, finger - 0.04)
        c.fill("mcon", *area(u - 0.085, 0.04, u + 0.085, finger - 0.04), 0.17, 0.19, 0.0, 0.06)
        if j % 2:
            drains.append(u)
            rect("m1", u - 0.13, 0.04, u + 0.13, finger - 0.04)
            c.fill("via1", *area(u - 0.13, 0.04, u + 0.13, finger - 0.04), 0.15, 0.17, 0.055, 0.1)
        elif tie == "source":
            rect("m1", u - 0.13, -bottom_clear - RING, u + 0.13, finger - 0.04)
        else:
            rect("m1", u - 0.13, -bottom_clear + 0.3, u + 0.13, finger - 0.04)
    # Start every drain bar near the left end, because the straps of a column must land on both bars
    # and a 1 um pull-up has its drain further right (LVS found the level-shifter drains open).
    drain0, drain1 = min(drains[0] - 0.23, 0.35), drains[-1] + 0.23
    rect("m2", drain0, 0.04, drain1, finger - 0.04)

    # Ring the device, tied to the sources or to the gate
    kind = "p" if polarity == "n" else "n"
    inner = (-RING_GAP, -bottom_clear, extent + RING_GAP, finger + GATE_CLEAR)
    if flip:
        sides = {"source": "lrt", "gate": "lrb"}[tie]
    else:
        sides = {"source": "lrb", "gate": "lrt"}[tie]
    outer = ring(c, *area(*inner), kind, sides)

    terminals = {
        "x0": x0, "extent": extent, "outer": outer,
        "gate": area(-0.35, finger + 0.35, bar1, finger + 0.72),
        "drain": area(drain0, 0.04, drain1, finger - 0.04),
        "strap": (x0 + drain1 - 0.4, x0 + drain1),
        "first_drain": x0 + drains[0] - 0.23,
        "tab": (x0 - 0.35, x0 + 0.05),
    }
    if tie == "gate":
        # Join the gate bar to the ring top, and the drain to the gate through via1.
        rect("m1", -RING_GAP - RING, finger + 0.35, extent + RING_GAP + RING, finger + GATE_CLEAR + RING)
        rect("m2", drain0, finger - 0.04, drain1, finger + 0.72)
        c.fill("via1", *area(drain0, finger + 0.35, drain1, finger + 0.72), 0.15, 0.17, 0.085, 0.11)
        # Keep the source bar 0.34 um below the drain bar, which is over 3 um wide (m2.3ab, met2.3b).
        rect("m1", 0, -bottom_clear + 0.3, extent, -0.3)
        terminals["source"] = area(0, -bottom_clear + 0.3, extent, -0.3)
        terminals["top"] = area(drain0, finger - 2.0, drain1, finger + 0.72)
    return terminals


def stack(c, x0, y0, width, switch, limiter, gap=0.4):
    """Draw two nMOS in series on one diffusion, in their own tap ring.

    The switch sits at the drain end with the same gate bar and tab as a one-finger mos(), and the limiter at
    the source end, whose source joins the ring side below. The limiter gate has a bar of its own.
    """
    extent = SD + switch + gap + limiter + SD

    def rect(layer, u0, v0, u1, v1):
        c.box(layer, x0 + u0, y0 + v0, x0 + u1, y0 + v1)

    def area(u0, v0, u1, v1):
        return (x0 + u0, y0 + v0, x0 + u1, y0 + v1)

    # Draw diffusion and implant
    rect("diff", 0, 0, extent, width)
    rect("nsdm", -0.125, -0.125, extent + 0.125, width + 0.125)

    # Draw both gates, each with a contacted bar
    s0 = SD
    l0 = SD + switch + gap
    bars = {"switch": (s0 + switch / 2 - 0.185, s0 + switch / 2 + 0.185), "limiter": (l0, l0 + limiter)}
    rect("poly", s0, -0.13, s0 + switch, width + 0.35)
    rect("poly", l0, -0.13, l0 + limiter, width + 0.35)
    rect("npc", bars["switch"][0], width + 0.35, bars["limiter"][1], width + 0.72)
    for b0, b1 in bars.values():
        rect("poly", b0, width + 0.35, b1, width + 0.72)
        rect("li", b0, width + 0.35, b1, width + 0.72)
        for cut, space in (("licon", 0.17), ("mcon", 0.19)):
            c.fill(cut, *area(b0, width + 0.35, b1, width + 0.72), 0.17, space, 0.1, 0.1)
    rect("m1", -0.35, width + 0.35, bars["switch"][1], width + 0.72)
    rect("m1", bars["limiter"][0], width + 0.35, bars["limiter"][1], width + 0.72)

    # Contact the drain and the source
    for u in (SD / 2, extent - SD / 2):
        c.fill("licon", *area(u - 0.085, 0, u + 0.085, width), 0.17, 0.17, 0.0, 0.12)
        rect("li", u - 0.085, 0.04, u + 0.085, width - 0.04)
        c.fill("mcon", *area(u - 0.085, 0.04, u + 0.085, width - 0.04), 0.17, 0.19, 0.0, 0.06)
    drain = SD / 2
    rect("m1", drain - 0.13, 0.04, drain + 0.13, width - 0.04)
    c.fill("via1", *area(drain - 0.13, 0.04, drain + 0.13, width - 0.04), 0.15, 0.17, 0.055, 0.1)
    rect("m1", extent - SD / 2 - 0.13, -RING_GAP - RING, extent - SD / 2 + 0.13, width - 0.04)

    # Run the drain bar over the switch, so that a strap to a pull-up drain further right lands on it
    drain0, drain1 = drain - 0.23, drain + 0.9
    rect("m2", drain0, 0.04, drain1, width - 0.04)

    outer = ring(c, *area(-RING_GAP, -RING_GAP, extent + RING_GAP, width + GATE_CLEAR), "p", "lrb")
    return {
        "x0": x0, "extent": extent, "outer": outer,
        "gate": area(-0.35, width + 0.35, bars["switch"][1], width + 0.72),
        "limiter": area(bars["limiter"][0], width + 0.35, bars["limiter"][1], width + 0.72),
        "drain": area(drain0, 0.04, drain1, width - 0.04),
        "strap": (x0 + drain1 - 0.4, x0 + drain1),
        "tab": (x0 - 0.35, x0 + 0.05),
    }


# Transfer block shell, from the substrate ring inwards to the p-well ring
BLOCK_SHELL = RING + 0.3 + 2.0 + 0.5 + RING
SOURCE_CLEAR = 1.6


def transfer_height():
    finger = TRANSFER_WIDTH / TRANSFER_FINGERS
    return 2 * BLOCK_SHELL + SOURCE_CLEAR + finger + GATE_CLEAR


def transfer_block(c, centre, bottom):
    """One transfer device in its p-well, deep n-well ring and substrate ring."""
    bottom_clear = SOURCE_CLEAR
    extent = TRANSFER_FINGERS * 0.5 + (TRANSFER_FINGERS + 1) * SD
    x0 = centre - extent / 2
    y0 = bottom + BLOCK_SHELL + bottom_clear
    device = mos(c, x0, y0, False, "n", True, TRANSFER_WIDTH, TRANSFER_FINGERS, 0.5, "gate", bottom_clear)

    # Ring the deep n-well edge with n-well, 1.4 um inside and 0.6 um outside (rules ask 1.03 and 0.4)
    px0, py0, px1, py1 = device["outer"]
    wx0, wy0, wx1, wy1 = px0 - 0.5, py0 - 0.5, px1 + 0.5, py1 + 0.5
    for a, b, d, e in ((wx0 - 2, wy0 - 2, wx1 + 2, wy0), (wx0 - 2, wy1, wx1 + 2, wy1 + 2),
                       (wx0 - 2, wy0, wx0, wy1), (wx1, wy0, wx1 + 2, wy1)):
        c.box("nwell", a, b, d, e)
    c.box("dnwell", wx0 - 1.4, wy0 - 1.4, wx1 + 1.4, wy1 + 1.4)
    tap0 = 2.0 - 0.795 - RING
    ring(c, wx0 - tap0, wy0 - tap0, wx1 + tap0, wy1 + tap0, "n")
    c.box("m1", x0, py1, x0 + extent, wy1 + tap0 + RING)

    # Ring the block with substrate taps
    sx0, sy0, sx1, sy1 = wx0 - 2.3, wy0 - 2.3, wx1 + 2.3, wy1 + 2.3
    outer = ring(c, sx0, sy0, sx1, sy1, "p")
    c.box("hvi", outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)

    # Stack the top node and the source up to met4
    vias(c, "m2", "m4", *device["top"])
    vias(c, "m1", "m4", *device["source"])
    return {"top": device["top"], "source": device["source"], "outer": outer}


def phase_path(c, pullup, pulldown, vlast, height):
    """One bb_phase in local coordinates, x outward from the centre line."""
    columns = [
        # name, (P width, fingers, length), (N width, fingers, length), high voltage
        ("inverter", (2, 1, 0.15), (1, 1, 0.15), False),
        ("hold_b", (0.42, 1, 0.15), None, False),
        ("hold", (0.42, 1, 0.15), None, False),
        ("shift1", (1, 1, 1.0), (8, 1, 0.5), True),
        ("shift2", (1, 1, 1.0), (8, 1, 0.5), True),
        ("buffer1", (3, 1, 0.5), (1.5, 1, 0.5), True),
        ("buffer2", (10, 1, 0.5), (5, 1, 0.5), True),
        ("drive_down", (SLEW_WIDTH, 1, 0.5), (20, 2, 0.5), True),
        ("drive_up", (40, 2, 0.5), (20, 2, 0.5), True),
        ("last", (pullup[0], pullup[1], 0.5), (pulldown[0], pulldown[1], 0.5), True),
    ]
    gaps = [0.0, 1.0, 1.0, 4.0, 1.0, 1.0, 1.0, 1.0, 3.0, 1.0]
    cb, y_top = height
    tracks = {"inb": cb + 0.5, "in": cb + 1.3, "mid": cb + 2.1, "lsb": cb + 2.9, "ls": cb + 3.7}

    # Place each column, pull-down on the vss rail and pull-up under the supply rail
    # The hold columns pull down through a switch and a limiter in series.
    placed = {}
    left = 0.0
    for (name, p, n, hv), gap in zip(columns, gaps):
        left += gap
        x0 = left + OFFSET
        if n is None:
            down = stack(c, x0, OFFSET, HOLD_WIDTH, HOLD_SWITCH, HOLD_LIMITER)
        else:
            down = mos(c, x0, OFFSET, False, "n", hv, n[0], n[1], n[2])
        up = mos(c, x0, y_top - OFFSET, True, "p", hv, p[0], p[1], p[2])
        right = x0 + max(down["extent"], up["extent"]) + OFFSET
        placed[name] = {"n": down, "p": up, "left": left, "right": right}
        left = right

    # Draw wells and thick oxide
    # The predriver of the pull-up shares the last stage's well, because both sit on vlast.
    def well(names, grow):
        x0 = min(placed[k]["p"]["outer"][0] for k in names) - grow
        x1 = max(placed[k]["p"]["outer"][2] for k in names) + grow
        y0 = min(placed[k]["p"]["outer"][1] for k in names) - grow
        c.box("nwell", x0, y0, x1, y_top + grow)
    well(["inverter", "hold_b", "hold"], 0.33)
    well(["shift1", "shift2", "buffer1", "buffer2", "drive_down"], 0.33)
    well(["drive_up", "last"], 0.33)
    c.box("hvi", placed["shift1"]["left"] - 1.0, -1.0, placed["last"]["right"] + 1.0, y_top + 1.0)

    # Tie each limiter gate to the vdd ring of the pull-up above it
    for name in ("hold_b", "hold"):
        ring_right = placed[name]["p"]["outer"][2]
        limiter = placed[name]["n"]["limiter"]
        c.box("m1", ring_right - RING, limiter[1], ring_right, placed[name]["p"]["outer"][1] + RING + 0.5)

    # Strap drains across the channel
    for name in ("inverter", "hold_b", "hold", "shift1", "shift2", "buffer1", "buffer2", "drive_down", "drive_up"):
        down, up = placed[name]["n"], placed[name]["p"]
        x1 = min(down["strap"][1], up["strap"][1])
        c.box("m2", x1 - 0.4, down["drain"][1], x1, up["drain"][3])
        placed[name]["strap"] = (x1 - 0.4, x1)

    # Run gate tabs into the channel, joined where both gates share a net
    for name in ("inverter", "hold_b", "hold", "buffer1", "buffer2", "drive_down", "drive_up"):
        t0, t1 = placed[name]["n"]["tab"]
        c.box("m1", t0, placed[name]["n"]["gate"][1], t1, placed[name]["p"]["gate"][3])
    for name, lower, upper in (("shift1", "in", "ls"), ("shift2", "mid", "lsb"), ("last", "lsb", "ls")):
        t0, t1 = placed[name]["n"]["tab"]
        c.box("m1", t0, placed[name]["n"]["gate"][1], t1, tracks[lower] + 0.2)
        c.box("m1", t0, tracks[upper] - 0.2, t1, placed[name]["p"]["gate"][3])

    def tab_stack(name, track, top):
        t0, t1 = placed[name]["n"]["tab"]
        y = tracks[track]
        vias(c, "m1", top, t0, y - 0.2, t1, y + 0.2)
        return t0, t1

    def strap_stack(name, track):
        s0, s1 = placed[name]["strap"]
        y = tracks[track]
        vias(c, "m2", "m3", s0, y - 0.2, s1, y + 0.2)
        return s0, s1

    def run(layer, track, x0, x1):
        y = tracks[track]
        c.box(layer, x0, y - 0.2, x1, y + 0.2)

    # Route the input and the overlap drive on met3
    tab_stack("inverter", "in", "m3")
    run("m3", "in", -2.0, tab_stack("hold_b", "in", "m3")[1])
    t0, t1 = tab_stack("hold", "inb", "m3")
    run("m3", "inb", strap_stack("inverter", "inb")[0], t1)
    t0, t1 = tab_stack("shift1", "in", "m3")
    run("m3", "in", strap_stack("hold", "in")[0], t1)
    t0, t1 = tab_stack("shift2", "mid", "m3")
    run("m3", "mid", strap_stack("hold_b", "mid")[0], t1)

    # Route the forward chain on met2
    for source, target in (("shift2", "buffer1"), ("buffer1", "buffer2"), ("buffer2", "drive_down")):
        t0, t1 = tab_stack(target, "mid", "m2")
        run("m2", "mid", placed[source]["strap"][0], t1)
    t0, t1 = tab_stack("shift2", "lsb", "m2")
    run("m2", "lsb", placed["shift1"]["strap"][0], t1)

    # Route crossings on met3 (ls, b2, b3p and b3n)
    t0, t1 = tab_stack("shift1", "ls", "m3")
    run("m3", "ls", t0, strap_stack("shift2", "ls")[1])
    t0, t1 = tab_stack("drive_down", "in", "m3")
    run("m3", "in", t0, tab_stack("drive_up", "in", "m3")[1])
    t0, t1 = tab_stack("last", "ls", "m3")
    run("m3", "ls", strap_stack("drive_up", "ls")[0], t1)
    t0, t1 = tab_stack("last", "lsb", "m3")
    run("m3", "lsb", strap_stack("drive_down", "lsb")[0], t1)

    # Join the last drains with the met3 output bar
    down, up = placed["last"]["n"], placed["last"]["p"]
    o0 = max(down["first_drain"], up["first_drain"])
    o1 = min(down["drain"][2], up["drain"][2])
    for bar in (down["drain"], up["drain"]):
        c.box("m3", o0, bar[1], o1, bar[3])
        c.fill("via2", o0, bar[1], o1, bar[3], 0.2, 0.2, 0.1, 0.1)

    # Draw rails, vss on met1 below and the supplies on met2 above
    right = placed["last"]["right"]
    c.box("m1", -2.0, -0.8, right, RING)
    pieces = [("vdd", placed["inverter"]["left"], placed["hold"]["right"]),
              ("vddh", placed["shift1"]["left"], placed["drive_down"]["right"]),
              (vlast, placed["drive_up"]["left"], placed["last"]["right"])]
    c.box("m2", -2.0, y_top + 1.2, right, y_top + 2.4)
    c.box("m2", -2.0, y_top + 2.9, right, y_top + 4.1)
    for net, x0, x1 in pieces:
        c.box("m1", x0, y_top - RING, x1, y_top + 0.8)
        if net == "vddh":
            c.box("m1", x0, y_top, x1, y_top + 2.4)
            c.fill("via1", x0, y_top + 1.2, x1, y_top + 2.4, 0.15, 0.17, 0.085, 0.085)
        else:
            middle = (x0 + x1) / 2
            c.box("m1", middle - 0.5, y_top, middle + 0.5, y_top + 4.1)
            c.fill("via1", middle - 0.5, y_top + 2.9, middle + 0.5, y_top + 4.1, 0.15, 0.17, 0.085, 0.085)
    return {"in": (-2.0, tracks["in"]), "out": (o0, o1),
            "out_span": (down["drain"][1], up["drain"][3]), "right": right}


def path_heights():
    """Channel bottom and supply rail height, shared by both paths so that they mirror."""
    n_finger = max(PATH_A_PULLDOWN[0] / PATH_A_PULLDOWN[1], PATH_B_PULLDOWN[0] / PATH_B_PULLDOWN[1], 10)
    p_finger = max(PATH_A_PULLUP[0] / PATH_A_PULLUP[1], PATH_B_PULLUP[0] / PATH_B_PULLUP[1], 20)
    cb = OFFSET + n_finger + GATE_CLEAR + RING + 0.3
    ct = cb + 4.5
    return cb, ct + p_finger + GATE_CLEAR + RING + OFFSET


def capacitor(c, x0, y0, net):
    """MIM capacitor with its bottom plate on met3 and its top plate on met4."""
    side = CAP_SIDE + 2 * CAP_MARGIN
    c.box("m3", x0, y0, x0 + side, y0 + side)
    cx0, cy0 = x0 + CAP_MARGIN, y0 + CAP_MARGIN
    c.box("capm", cx0, cy0, cx0 + CAP_SIDE, cy0 + CAP_SIDE)
    c.box("m4", cx0, cy0, cx0 + CAP_SIDE, cy0 + CAP_SIDE)
    c.fill("via3", cx0, cy0, cx0 + CAP_SIDE, cy0 + CAP_SIDE, 0.2, VIA3_PITCH - 0.2, 0.5, 0.5)
    c.label("m4", net, cx0 + CAP_SIDE / 2, cy0 + CAP_SIDE / 2)
    return (x0, y0, x0 + side, y0 + side)


def main(output):
    c = Canvas()
    cb, y_top = path_heights()
    strip_bottom, strip_top = -0.8, y_top + 4.1

    # Draw the phase paths as mirror images about the centre line
    print("drawing phase paths")
    c.trans = db.DTrans(db.DTrans.M90, db.DVector(-PATH_OFFSET, 0))
    path_a = phase_path(c, PATH_A_PULLUP, PATH_A_PULLDOWN, "vddh", (cb, y_top))
    c.label("m3", "na", -1.5, path_a["in"][1])
    c.trans = db.DTrans(db.DVector(PATH_OFFSET, 0))
    path_b = phase_path(c, PATH_B_PULLUP, PATH_B_PULLDOWN, "vdd", (cb, y_top))
    c.label("m3", "nb", -1.5, path_b["in"][1])
    c.trans = db.DTrans()

    # Join the rails across the centre line
    c.box("m1", -PATH_OFFSET + 2.0, -0.8, PATH_OFFSET - 2.0, RING)
    c.box("m2", -PATH_OFFSET + 2.0, y_top + 1.2, PATH_OFFSET - 2.0, y_top + 2.4)
    c.box("m2", -PATH_OFFSET + 2.0, y_top + 2.9, PATH_OFFSET - 2.0, y_top + 4.1)
    c.label("m1", "vss", 0, -0.2)
    c.label("m2", "vddh", 0, y_top + 1.8)
    c.label("m2", "vdd", 0, y_top + 3.5)

    # The wire from each last stage to each of its capacitors is the same length outside the stage.
    span0, span1 = path_a["out_span"]
    reach = max(strip_top - span1, span0 - strip_bottom) + STRIP_CLEARANCE
    row_top, row_bottom = span1 + reach, span0 - reach

    print("drawing capacitors")
    side = CAP_SIDE + 2 * CAP_MARGIN
    c1 = capacitor(c, -CAP_GAP / 2 - side, row_top, "n1")
    c2 = capacitor(c, CAP_GAP / 2, row_top, "n2")
    c3 = capacitor(c, -CAP_GAP / 2 - side, row_bottom - side, "n3")
    for sign, path, net, bottom in ((-1, path_a, "phase_a", row_bottom - 0.5),
                                    (1, path_b, "phase_b", span0)):
        o0, o1 = path["out"]
        x0, x1 = sorted((sign * (PATH_OFFSET + o0), sign * (PATH_OFFSET + o1)))
        c.box("m3", x0, bottom, x1, row_top + 0.5)
        c.label("m3", net, (x0 + x1) / 2, (span0 + span1) / 2)

    # Place the transfer devices between the capacitors that they join
    print("drawing transfer devices")
    height = transfer_height()
    d2 = transfer_block(c, 0, strip_top + 3.0)
    d1 = transfer_block(c, 0, strip_top + 3.0 + height + BLOCK_GAP)
    d3 = transfer_block(c, 0, strip_bottom - 3.0 - height)
    d4 = transfer_block(c, 0, strip_bottom - 3.0 - 2 * height - BLOCK_GAP)

    # Tie n1 (D1 source, D2 top node) to C1
    c.box("m4", c1[0] + CAP_MARGIN + CAP_SIDE - 0.5, d2["top"][1], d1["source"][2], d1["source"][3])
    # Tie n2 (D2 source) to C2 and down the centre line to the D3 top node
    c.box("m4", d2["source"][0], d2["source"][1], c2[0] + CAP_MARGIN + 0.5, d2["source"][3])
    c.box("m4", -1.5, d3["top"][1], 1.5, d2["source"][3])
    # Tie n3 (D3 source, D4 top node) to C3
    c.box("m4", c3[0] + CAP_MARGIN + CAP_SIDE - 0.5, d4["top"][1], d3["source"][2], d3["source"][3])
    # Bring the rail from the D4 source to the core edge
    core_bottom = row_bottom - side
    c.box("m4", -1.5, core_bottom, 1.5, d4["source"][3])
    c.label("m4", "rail", 0, core_bottom + 1.0)

    # Run a vss spine on met3 to the substrate rings
    print("drawing supply spines")
    c.box("m3", -11.5, d4["outer"][1], -9.5, d1["outer"][3])
    vias(c, "m1", "m3", -11.5, -0.8, -9.5, RING)
    for block in (d1, d2, d3, d4):
        y = (block["outer"][1] + block["outer"][3]) / 2
        c.box("m1", -11.5, y - 1.0, block["outer"][0] + RING, y + 1.0)
        vias(c, "m1", "m3", -11.5, y - 1.0, -9.5, y + 1.0)

    # Run a vddh spine on met3 to the D1 drain and gate
    top = d1["top"]
    c.box("m3", 9.5, y_top + 1.2, 11.5, top[3])
    vias(c, "m2", "m3", 9.5, y_top + 1.2, 11.5, y_top + 2.4)
    c.box("m3", top[0], top[1], 11.5, top[3])

    # Write the cell
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bb_pump")
    for name, region in c.regions.items():
        index = layout.layer(*LAYERS[name])
        cell.shapes(index).insert(region.merged())
    for layer, text, x, y in c.texts:
        cell.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(x, y)))
    layout.write(output)
    bbox = cell.dbbox()
    print(f"wrote {output}: {bbox.width():.1f} x {bbox.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1])
