# =============================================================================
# mixer.py           Gilbert mixer cell of the Kanrix core
# =============================================================================

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# -----------------------------------------------------------------------------
# Row rules, um
# -----------------------------------------------------------------------------
STRIP = 0.33                 # diffusion between gates, one licon column
LICON = 0.17
PAD_WIDTH = 0.27             # poly across a gate licon
PAD_OVER = 0.08              # poly and li beyond a gate licon, along the finger
PAD_STEP = 0.54              # second pad level beyond the first
NPC_OVER = 0.10
ENDCAP = 0.13
IMPLANT = 0.125
TRACK = {"met2": 0.32, "met3": 0.40}
RISER = {"met1": 0.26, "met2": 0.28}
NPC = (95, 20)
CUT_SIZE = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.20, "via3": 0.20}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19}

# licon on poly to diffusion, further from p+ diffusion
POLY_CONTACT = {False: 0.19, True: 0.235}


# =============================================================================
# Shapes
# =============================================================================

def box(cell, layer, x0, y0, x1, y1):
    if layer == "npc":
        cell.add(gdstk.rectangle((kit.snap(min(x0, x1)), kit.snap(min(y0, y1))),
                                 (kit.snap(max(x0, x1)), kit.snap(max(y0, y1))),
                                 layer=NPC[0], datatype=NPC[1]))
    else:
        kit.rect(cell, layer, x0, y0, x1, y1)


def cut(cell, name, x, y):
    """One cut centred near (x, y).

    Its corner is snapped and the size added, because snapping both edges apart
    can stretch a cut by one grid step, past the deck's exact via sizes.
    """
    size = CUT_SIZE[name]
    left, bottom = kit.snap(x - size / 2), kit.snap(y - size / 2)
    box(cell, name, left, bottom, left + size, bottom + size)


def cut_row(cell, name, start, stop, across, vertical=False):
    """Cuts spread evenly from start to stop, centred on across."""
    size, space = CUT_SIZE[name], CUT_SPACE[name]
    start, stop = sorted((start, stop))
    count = max(1, int((stop - start + space) // (size + space) + 1e-9))
    first = start + (stop - start - (count * (size + space) - space)) / 2 + size / 2
    for index in range(count):
        along = first + index * (size + space)
        if vertical:
            cut(cell, name, across, along)
        else:
            cut(cell, name, along, across)


def riser(cell, layer, x, y0, y1):
    half = RISER[layer] / 2
    box(cell, layer, x - half, y0, x + half, y1)


def track(cell, layer, x0, x1, y):
    half = TRACK[layer] / 2
    box(cell, layer, x0, y - half, x1, y + half)


def via_stack(cell, bottom, top, x, y, size=0.5):
    """One cut between each pair of metals from bottom to top, on square pads."""
    first, last = kit.METALS.index(bottom), kit.METALS.index(top)
    half = size / 2
    for index in range(first, last + 1):
        box(cell, kit.METALS[index], x - half, y - half, x + half, y + half)
    for index in range(first, last):
        cut(cell, kit.CUTS[(kit.METALS[index], kit.METALS[index + 1])][0], x, y)


def tap_strip(cell, x0, x1, y, well):
    """Substrate (p+) or n-well (n+) tap 0.41 um tall, with li and mcons for a met1 rail."""
    box(cell, "tap", x0, y - 0.205, x1, y + 0.205)
    box(cell, "nsdm" if well else "psdm", x0 - IMPLANT, y - 0.33, x1 + IMPLANT, y + 0.33)
    box(cell, "li", x0, y - 0.205, x1, y + 0.205)
    cut_row(cell, "licon", x0 + 0.12, x1 - 0.12, y)
    cut_row(cell, "mcon", x0 + 0.12, x1 - 0.12, y)


# =============================================================================
# Transistor rows
# =============================================================================

class Row:
    """One diffusion with its fingers, in cell coordinates.

    facing is +1 when the gate pads lie below the diffusion and -1 when they
    lie above it. Strips are the source and drain columns.
    """

    def __init__(self, x, y, facing, width, length, count):
        self.x, self.y, self.facing = x, y, facing
        self.width, self.length = width, length
        self.pitch = length + STRIP
        self.strips = [x + STRIP / 2 + index * self.pitch for index in range(count + 1)]
        self.fingers = [x + STRIP + index * self.pitch + length / 2 for index in range(count)]
        self.right = x + count * self.pitch + STRIP

    def at(self, depth):
        """Cell y at a depth into the row, counted from the gate side."""
        return self.y + self.facing * depth

    @property
    def exit_edge(self):
        return self.at(self.width)


def transistor_row(cell, x, y, facing, width, length, gates, pmos=False, strap=False):
    """Draw a row of fingers on one diffusion.

    gates holds one entry a finger. 1 or 2 puts its licon on that pad level of
    the gate side, where an li bar joins the level. 0 makes the finger a dummy
    whose gate is tied through li to the outer strip beyond it, on the far side.
    strap lays met1 over the bars. Returns the Row and each level's bar box.
    """
    row = Row(x, y, facing, width, length, len(gates))
    contact = POLY_CONTACT[pmos]
    half = max(length, PAD_WIDTH) / 2

    def rect(layer, x0, depth0, x1, depth1):
        box(cell, layer, x0, row.at(depth0), x1, row.at(depth1))

    def licon_depths(level):
        if level == 0:
            return width + contact, width + contact + LICON
        near = contact + (level - 1) * PAD_STEP
        return -(near + LICON), -near

    # diffusion, implant, source and drain columns
    rect("diff", x, 0, row.right, width)
    rect("psdm" if pmos else "nsdm", x - IMPLANT, -IMPLANT, row.right + IMPLANT, width + IMPLANT)
    for strip in row.strips:
        rect("li", strip - LICON / 2, 0.08, strip + LICON / 2, width - 0.08)
        rect("met1", strip - RISER["met1"] / 2, 0.10, strip + RISER["met1"] / 2, width - 0.10)
        for name in ("licon", "mcon"):
            cut_row(cell, name, row.at(0.16), row.at(width - 0.16), strip, vertical=True)

    # fingers and pads
    for index, (finger, level) in enumerate(zip(row.fingers, gates)):
        low, high = licon_depths(level)
        if level:
            rect("poly", finger - length / 2, low - PAD_OVER, finger + length / 2, width + ENDCAP)
        else:
            rect("poly", finger - length / 2, -ENDCAP, finger + length / 2, high + PAD_OVER)
        rect("poly", finger - half, low - PAD_OVER, finger + half, high + PAD_OVER)
        cut(cell, "licon", finger, row.at((low + high) / 2))
        if level == 0:
            outer = row.strips[0] if index == 0 else row.strips[-1]
            rect("npc", finger - LICON / 2 - NPC_OVER, low - NPC_OVER,
                 finger + LICON / 2 + NPC_OVER, high + NPC_OVER)
            rect("li", min(outer, finger) - LICON / 2, low - PAD_OVER,
                 max(outer, finger) + LICON / 2, high + PAD_OVER)
            rect("li", outer - LICON / 2, width - 0.08, outer + LICON / 2, high + PAD_OVER)
        elif index + 1 < len(gates) and gates[index + 1] == level:
            rect("poly", finger, low - PAD_OVER, row.fingers[index + 1], high + PAD_OVER)

    # one npc over every gate licon, li bar and met1 strap on each level
    levels = sorted({level for level in gates if level})
    if levels:
        gated = [finger for finger, level in zip(row.fingers, gates) if level]
        rect("npc", gated[0] - LICON / 2 - NPC_OVER, licon_depths(levels[-1])[0] - NPC_OVER,
             gated[-1] + LICON / 2 + NPC_OVER, licon_depths(1)[1] + NPC_OVER)
    bars = {}
    for level in levels:
        fingers = [finger for finger, entry in zip(row.fingers, gates) if entry == level]
        low, high = licon_depths(level)
        x0, x1 = fingers[0] - PAD_WIDTH / 2, fingers[-1] + PAD_WIDTH / 2
        rect("li", x0, low - PAD_OVER, x1, high + PAD_OVER)
        if strap:
            rect("met1", x0, low - PAD_OVER, x1, high + PAD_OVER)
            cut_row(cell, "mcon", x0 + 0.06, x1 - 0.06, row.at((low + high) / 2))
        y0, y1 = sorted((row.at(low - PAD_OVER), row.at(high + PAD_OVER)))
        bars[level] = (x0, y0, x1, y1)
    return row, bars


class Placed:
    """A kit device cell placed in the mixer, mirrored about its own y axis if asked."""

    def __init__(self, cell, generated, x, y, mirror=False):
        self.device = generated.references[0].cell
        self.x, self.y, self.mirror = x, y, mirror
        rotation = 3.141592653589793 if mirror else 0
        cell.add(gdstk.Reference(self.device, (x, y), rotation=rotation, x_reflection=mirror))

    def boxes(self, layer):
        """Cell boxes of one layer's shapes in the device, sorted by x then y."""
        number, datatype = kit.LAYERS[layer]
        found = []
        for polygon in self.device.polygons:
            if (polygon.layer, polygon.datatype) == (number, datatype):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                if self.mirror:
                    x0, x1 = -x1, -x0
                found.append((self.x + x0, self.y + y0, self.x + x1, self.y + y1))
        return sorted(found)


# =============================================================================
# Mixer
# =============================================================================

DEVICES = {
    "mixer_clo":  ("sky130_fd_pr__cap_mim_m3_1",     {"w": 22.4, "l": 22.4}),
    "mixer_rlo":  ("sky130_fd_pr__res_high_po_0p69", {"l": 20}),
    "mixer_load": ("sky130_fd_pr__res_high_po_2p85", {"l": 12, "nx": 4}),
}

# -----------------------------------------------------------------------------
# Floorplan, um
# -----------------------------------------------------------------------------
# The p half of every differential pair lies left of the axis, the n half right.
AXIS = 30.3
WIDTH = 2 * AXIS
HEIGHT = 78.9
RAIL = 1.5
EDGE = 1.5                   # side margins free of metal, for the core's own lines
MIM_X, MIM_Y = 13.63, 13.4   # from the axis
RLO_X, RLO_Y = 27.88, 14.7
LINK_X = 3.0                 # gate_p and gate_n, met4
GUARD_X = 5.0                # vss to the load guard ring, met4
DRAIN_X = 8.0                # drain_p and drain_n to the bleeds, met3
BLEED_X = 9.0                # inner edge of each bleed diffusion
VBN_X = EDGE + 0.5
RF_STEP = 4.5                # vrfb pin above the rf pin
TAIL_BUS = 27.6
QUAD_Y = 45.3

# -----------------------------------------------------------------------------
# Finger plans
# -----------------------------------------------------------------------------
# RF pair in ABBA units of two fingers: 1 = rf to drain_p, 2 = vrfb to drain_n
RF_GATES = [0] + [1, 1, 2, 2, 2, 2, 1, 1] * 2 + [0]

# Switching quad, 1 = gate_p, 2 = gate_n. The upper row holds Xsw_1..4 from the
# left and the lower row Xsw_4..1, so each device's two fingers share the
# centroid. Strip nets, outer strips beyond the dummies included:
QUAD_UPPER = ["if_n", "if_n", "drain_p", "if_p", "drain_n", "if_n", "if_n"]
QUAD_LOWER = ["if_n", "if_n", "drain_n", "if_p", "drain_p", "if_n", "if_n"]
QUAD_UPPER_GATES = [0, 1, 2, 1, 2, 0]
QUAD_LOWER_GATES = [0, 2, 1, 2, 1, 0]

# A dummy takes the net of its outer strip on gate, source and drain, because
# LVS drops only a dummy whose three terminals share one net.


def draw_mixer(library, devices_folder):
    """Draw the I mixer into library, with the kit's cells written to devices_folder.

    Returns the cell and pins, which maps each port to (layer, (x0, y0, x1, y1)).
    Signal pins touch the cell's edge, and vdd and vss are full-width met1 rails.
    """
    generated = kit.generate(DEVICES, devices_folder)
    cell = gdstk.Cell("mixer")
    pins = {}

    # -------------------------------------------------------------------------
    # LO coupling and gate bias
    # -------------------------------------------------------------------------
    box(cell, "met1", 0, 0, WIDTH, RAIL)
    tap_strip(cell, 0.3, WIDTH - 0.3, RAIL / 2, well=False)
    pins["vss"] = ("met1", (0, 0, WIDTH, RAIL))

    link_bottom = {}
    for side, sign in (("p", -1), ("n", 1)):
        x = AXIS + sign * MIM_X
        mim = Placed(cell, generated["mixer_clo"], x, MIM_Y, mirror=sign < 0)
        bottom_plate = mim.boxes("met3")[0]
        top_plate = max(mim.boxes("met4"), key=lambda item: item[2] - item[0])
        box(cell, "met3", x - 1.0, 0, x + 1.0, bottom_plate[1] + 1.0)
        pins[f"lo_{side}"] = ("met3", (x - 1.0, 0, x + 1.0, RAIL))
        link_bottom[side] = top_plate[3] - 0.5

        x = AXIS + sign * RLO_X
        resistor = Placed(cell, generated["mixer_rlo"], x, RLO_Y)
        low_head, high_head = sorted(resistor.boxes("met1"), key=lambda item: item[1])
        ring = min(resistor.boxes("tap"), key=lambda item: item[1])
        box(cell, "met1", x - 0.5, RAIL / 2, x + 0.5, ring[3] + 0.03)
        cut_row(cell, "mcon", x - 0.4, x + 0.4, (ring[1] + ring[3]) / 2)

        y = (low_head[1] + low_head[3]) / 2
        via_stack(cell, "met1", "met2", x, y)
        box(cell, "met2", x - 0.25, 0, x + 0.25, y)
        pins[f"vlo_{side}"] = ("met2", (x - 0.25, 0, x + 0.25, RAIL))

        # resistor head to the top plate, above the bottom plate's met4 strip
        y = (high_head[1] + high_head[3]) / 2 + 0.25
        via_stack(cell, "met1", "met4", x, y, size=0.6)
        reach = top_plate[0] + 1.5 if sign < 0 else top_plate[2] - 1.5
        box(cell, "met4", x, y - 0.3, reach, y + 0.3)
        box(cell, "met4", reach - sign * 1.0, top_plate[3] - 0.5, reach, y + 0.3)

    # vss up to the tail, between the MIMs
    box(cell, "met1", AXIS - 1.0, 0, AXIS + 1.0, TAIL_BUS)

    # -------------------------------------------------------------------------
    # Tail
    # -------------------------------------------------------------------------
    tail_top = TAIL_BUS + 0.9 + 4.0
    tail, tail_bars = transistor_row(cell, AXIS - (16 * 0.83 + STRIP) / 2, tail_top, -1,
                                     4.0, 0.5, [1] * 16)

    # substrate tap and vss bus
    tap_strip(cell, tail.x, tail.right, TAIL_BUS, well=False)
    box(cell, "met1", tail.x - 0.2, TAIL_BUS - 0.4, tail.right + 0.2, TAIL_BUS + 0.4)

    tail_track = tail_top + 0.9
    for index, x in enumerate(tail.strips):
        if index % 2 == 0:
            riser(cell, "met1", x, TAIL_BUS, tail_top - 3.9)
        else:
            riser(cell, "met1", x, tail_top - 0.1, tail_track + 0.16)
            cut(cell, "via", x, tail_track)
    track(cell, "met2", tail.strips[1] - 0.2, tail.strips[-2] + 0.2, tail_track)

    # vbn out of the left end of the gate bar
    x0, y0, x1, y1 = tail_bars[1]
    vbn_y = (y0 + y1) / 2
    box(cell, "li", x0 - 0.9, y0, x0, y1)
    box(cell, "met1", x0 - 0.9, y0, x0 - 0.3, y1)
    cut(cell, "mcon", x0 - 0.6, vbn_y)
    via_stack(cell, "met1", "met2", x0 - 0.6, vbn_y, size=0.33)
    track(cell, "met2", VBN_X - 0.25, x0 - 0.6, vbn_y)
    box(cell, "met2", VBN_X - 0.25, vbn_y - 0.16, VBN_X + 0.25, HEIGHT)
    pins["vbn"] = ("met2", (VBN_X - 0.25, HEIGHT - RAIL, VBN_X + 0.25, HEIGHT))

    # -------------------------------------------------------------------------
    # RF pair
    # -------------------------------------------------------------------------
    rf_bottom = tail_track + 1.38
    rf, rf_bars = transistor_row(cell, AXIS - (len(RF_GATES) * 0.48 + STRIP) / 2, rf_bottom, 1,
                                 6.0, 0.15, RF_GATES, strap=True)

    # tail strips drop on met2 across the gate bars, drains rise on met1
    drain_track = {"drain_p": rf.exit_edge + 0.8, "drain_n": rf.exit_edge + 1.32}
    rf_nets = []
    for index in range(len(rf.strips)):
        if index % 2 or index in (0, len(rf.strips) - 1):
            rf_nets.append("tail")
        else:
            rf_nets.append("drain_p" if RF_GATES[index] == 1 else "drain_n")
    for x, net in zip(rf.strips, rf_nets):
        if net == "tail":
            cut(cell, "via", x, rf_bottom + 0.3)
            riser(cell, "met2", x, tail_track - 0.16, rf_bottom + 0.46)
        else:
            riser(cell, "met1", x, rf.exit_edge - 0.1, drain_track[net] + 0.16)
            cut(cell, "via", x, drain_track[net])
    for net, sign in (("drain_p", -1), ("drain_n", 1)):
        reach = [x for x, name in zip(rf.strips, rf_nets) if name == net] + [AXIS + sign * DRAIN_X]
        track(cell, "met2", min(reach) - 0.2, max(reach) + 0.2, drain_track[net])

    # rf straight out on met3, vrfb up a step first
    x0, y0, x1, y1 = rf_bars[1]
    rf_y = (y0 + y1) / 2
    x = rf.right + 0.55
    box(cell, "li", x1, y0, x + 0.25, y1)
    box(cell, "met1", x1, y0, x + 0.25, y1)
    box(cell, "met2", x - 0.3, y0, x + 0.3, y1)
    cut(cell, "via", x, rf_y)
    cut(cell, "via2", x, rf_y)

    x0, y0, x1, y1 = rf_bars[2]
    vrfb_y = (y0 + y1) / 2
    x = rf.right + 1.35
    box(cell, "li", x1, y0, x + 0.25, y1)
    box(cell, "met1", x1, y0, x + 0.25, y1)
    box(cell, "met2", x - 0.2, vrfb_y - 0.16, x + 0.2, rf_y + RF_STEP + 0.185)
    cut(cell, "via", x, vrfb_y)
    cut(cell, "via2", x, rf_y + RF_STEP)

    for net, y, start in (("rf", rf_y, rf.right + 0.25), ("vrfb", rf_y + RF_STEP, x - 0.3)):
        box(cell, "met3", start, y - 0.25, WIDTH, y + 0.25)
        box(cell, "met3", WIDTH - EDGE, y - 0.5, WIDTH, y + 0.5)
        pins[net] = ("met3", (WIDTH - EDGE, y - 0.5, WIDTH, y + 0.5))

    # -------------------------------------------------------------------------
    # Switching quad
    # -------------------------------------------------------------------------
    quad_left = AXIS - (6 * 0.48 + STRIP) / 2
    lower, lower_bars = transistor_row(cell, quad_left, QUAD_Y, 1, 4.0, 0.15,
                                       QUAD_LOWER_GATES, strap=True)
    middle = [lower.exit_edge + 0.6 + 0.52 * index for index in range(4)]
    upper_top = middle[-1] + 4.66
    upper, upper_bars = transistor_row(cell, quad_left, upper_top, -1, 4.0, 0.15,
                                       QUAD_UPPER_GATES, strap=True)

    # Both rows meet on met2 tracks between them. A column with one net in
    # both rows is one strip of met1. drain_n takes two tracks, so that in
    # each split column the lower strip stops below the upper one.
    middle_track = dict(zip(("drain_n_low", "drain_p", "drain_n_high", "if_n"), middle))
    quad_drain = {"drain_n": drain_track["drain_n"] + 0.83,
                  "drain_p": drain_track["drain_n"] + 1.58}
    for column, (lower_net, upper_net) in enumerate(zip(QUAD_LOWER, QUAD_UPPER)):
        x = lower.strips[column]
        if lower_net == upper_net:
            riser(cell, "met1", x, lower.exit_edge - 0.1, upper.exit_edge + 0.1)
            if lower_net in middle_track:
                cut(cell, "via", x, middle_track[lower_net])
            continue
        below = middle_track["drain_n_low" if lower_net == "drain_n" else "drain_p"]
        above = middle_track["drain_n_high" if upper_net == "drain_n" else "drain_p"]
        riser(cell, "met1", x, lower.exit_edge - 0.1, below + 0.16)
        cut(cell, "via", x, below)
        riser(cell, "met1", x, above - 0.16, upper.exit_edge + 0.1)
        cut(cell, "via", x, above)

        # lower sources down across the gate bars to the met3 drain tracks
        cut(cell, "via", x, QUAD_Y + 0.3)
        riser(cell, "met2", x, quad_drain[lower_net] - 0.2, QUAD_Y + 0.46)
        cut(cell, "via2", x, quad_drain[lower_net])

    columns = lower.strips
    join = columns[6] + 0.7
    track(cell, "met2", columns[2] - 0.2, columns[4] + 0.2, middle_track["drain_p"])
    track(cell, "met2", columns[2] - 0.2, join + 0.14, middle_track["drain_n_low"])
    track(cell, "met2", columns[4] - 0.2, join + 0.14, middle_track["drain_n_high"])
    riser(cell, "met2", join, middle_track["drain_n_low"], middle_track["drain_n_high"])
    track(cell, "met2", columns[0] - 0.2, columns[6] + 0.2, middle_track["if_n"])
    track(cell, "met3", AXIS - DRAIN_X - 0.3, columns[4] + 0.2, quad_drain["drain_p"])
    track(cell, "met3", columns[2] - 0.2, AXIS + DRAIN_X + 0.3, quad_drain["drain_n"])

    # IF up across the upper gate bars to met3 tracks
    if_track = {"if_n": upper_top + 1.4, "if_p": upper_top + 2.15}
    load_x = {"if_p": AXIS - 1.665, "if_n": AXIS + 1.665}
    for column in (1, 3, 5):
        x, net = upper.strips[column], QUAD_UPPER[column]
        cut(cell, "via", x, upper_top - 0.3)
        riser(cell, "met2", x, upper_top - 0.46, if_track[net] + 0.2)
        cut(cell, "via2", x, if_track[net])
    for net in ("if_p", "if_n"):
        reach = [upper.strips[column] for column in (1, 3, 5) if QUAD_UPPER[column] == net]
        reach.append(load_x[net])
        track(cell, "met3", min(reach) - 0.3, max(reach) + 0.3, if_track[net])

    # gate bars: gate_p on level 1 out to the left, gate_n on level 2 to the right
    for bars in (lower_bars, upper_bars):
        for level, sign in ((1, -1), (2, 1)):
            x0, y0, x1, y1 = bars[level]
            x = AXIS + sign * LINK_X
            box(cell, "li", min(x0, x), y0, max(x1, x), y1)
            box(cell, "met1", min(x0, x) - 0.1, y0, max(x1, x) + 0.1, y1)
            via_stack(cell, "met1", "met4", x, (y0 + y1) / 2)

    # both links run to the outer level, so they stay mirror images
    for side, sign in (("p", -1), ("n", 1)):
        x = AXIS + sign * LINK_X
        box(cell, "met4", x - 0.5, link_bottom[side], x + 0.5, upper_bars[2][3] + 0.2)

    # -------------------------------------------------------------------------
    # Loads
    # -------------------------------------------------------------------------
    load_y = HEIGHT - RAIL - 0.48 - 8.855
    loads = Placed(cell, generated["mixer_load"], AXIS, load_y)
    for x0, y0, x1, y1 in loads.boxes("met1"):
        centre = (x0 + x1) / 2
        if y0 > load_y:
            box(cell, "met1", x0, y0, x1, HEIGHT - RAIL / 2)
        elif abs(centre - AXIS) > 3:
            # dummy: both heads on vdd, through a strap over its own body
            box(cell, "met1", centre - 0.5, y0, centre + 0.5, HEIGHT - RAIL / 2)
        else:
            net = "if_p" if centre < AXIS else "if_n"
            via_stack(cell, "met1", "met3", centre, (y0 + y1) / 2, size=0.6)
            box(cell, "met3", centre - 0.3, if_track[net] - 0.2, centre + 0.3, HEIGHT)
            pins[net] = ("met3", (centre - 0.3, HEIGHT - RAIL, centre + 0.3, HEIGHT))

    # guard ring to the vss bus on met4
    ring = min(loads.boxes("tap"), key=lambda item: item[1])
    ring_y = (ring[1] + ring[3]) / 2
    for sign in (-1, 1):
        x = AXIS + sign * GUARD_X
        via_stack(cell, "met1", "met4", x, TAIL_BUS)
        via_stack(cell, "met1", "met4", x, ring_y)
        cut(cell, "mcon", x, ring_y)
        box(cell, "met4", x - 0.5, TAIL_BUS - 0.25, x + 0.5, ring_y + 0.25)

    # -------------------------------------------------------------------------
    # Bleed sources
    # -------------------------------------------------------------------------
    box(cell, "met1", 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    pins["vdd"] = ("met1", (0, HEIGHT - RAIL, WIDTH, HEIGHT))

    bleed_bottom = HEIGHT - RAIL - 5.4
    bleed_width = 10 * 1.33 + STRIP
    bus = bleed_bottom - 1.1
    vbp_ends = []
    for side, sign in (("p", -1), ("n", 1)):
        left = AXIS - BLEED_X - bleed_width if sign < 0 else AXIS + BLEED_X
        bleed, bleed_bars = transistor_row(cell, left, bleed_bottom, 1, 5.0, 1.0, [1] * 10,
                                           pmos=True)
        box(cell, "nwell", left - 0.6, bleed_bottom - 0.8, left + bleed_width + 0.6, HEIGHT - 0.1)
        tap_strip(cell, left, left + bleed_width, HEIGHT - RAIL / 2, well=True)

        for index, x in enumerate(bleed.strips):
            if index % 2 == 0:
                riser(cell, "met1", x, bleed_bottom + 4.9, HEIGHT - RAIL / 2)
            else:
                riser(cell, "met1", x, bus - 0.16, bleed_bottom + 0.1)
                cut(cell, "via", x, bus)

        # drain bus down to the drain tracks on met3
        net = f"drain_{side}"
        link = AXIS + sign * DRAIN_X
        reach = [bleed.strips[1], bleed.strips[-2], link]
        track(cell, "met2", min(reach) - 0.3, max(reach) + 0.3, bus)
        box(cell, "met3", link - 0.3, drain_track[net] - 0.25, link + 0.3, bus + 0.25)
        cut(cell, "via2", link, bus)
        cut(cell, "via2", link, drain_track[net])

        # vbp out of the inner end of the gate bar
        x0, y0, x1, y1 = bleed_bars[1]
        vbp_y = (y0 + y1) / 2
        end = x1 + 0.9 if sign < 0 else x0 - 0.9
        box(cell, "li", min(end - 0.3, x0), y0, max(end + 0.3, x1), y1)
        box(cell, "met1", end - 0.3, y0, end + 0.3, y1)
        cut(cell, "mcon", end, vbp_y)
        via_stack(cell, "met1", "met2", end, vbp_y, size=0.33)
        vbp_ends.append(end)

    track(cell, "met2", vbp_ends[0] - 0.2, vbp_ends[1] + 0.2, vbp_y)
    box(cell, "met2", AXIS - 0.25, vbp_y, AXIS + 0.25, HEIGHT)
    pins["vbp"] = ("met2", (AXIS - 0.25, HEIGHT - RAIL, AXIS + 0.25, HEIGHT))

    kit.add_tree(library, cell)
    return cell, pins
