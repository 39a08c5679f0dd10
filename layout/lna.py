#!/usr/bin/env python3
# =============================================================================
# lna.py             Kanrix LNA layout, cascode row and input network
# =============================================================================

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from core import centre, draw_mim, draw_resistor, metal  # noqa: E402
from mixer import ENDCAP, IMPLANT, LICON, NPC_OVER, PAD_OVER, PAD_WIDTH, STRIP, box, cut, cut_row, tap_strip  # noqa: E402

# -----------------------------------------------------------------------------
# Kit devices of the LNA
# -----------------------------------------------------------------------------
# Magic has no generator for res_high_po at w = 1, so Rg takes the kit width
# 0.69 um at the length that gives the same 9.89 kohm at tt.
MIM = "sky130_fd_pr__cap_mim_m3_1"
DEVICES = {
    "lna_cin": (MIM, {"w": 22.12, "l": 22.12, "nx": 2, "ny": 2}),
    "lna_rg":  ("sky130_fd_pr__res_high_po_0p69", {"l": 20.375}),
}

# -----------------------------------------------------------------------------
# Row rules, um
# -----------------------------------------------------------------------------
WIDTH = 3.6                  # finger width of M1, M2, Mb and the dummies
M1_LENGTH, M2_LENGTH = 0.35, 0.15
M1_FINGERS, M2_FINGERS = 58, 34
CONTACT = 0.19               # gate licon to diffusion
ROW_STEP = 0.34              # second licon row of a gate bar
GAP = 0.27                   # diffusion to diffusion
ROWS = 2                     # gate licon rows at each end of M1
STRAP = 1.0                  # gate strap depth beyond the diffusion, met1
VIA = 0.15
VIA_PITCH = 0.32
RISER = 0.26
LOWER = (0.15, 1.35)         # met2 bus heights inside the row
UPPER = (2.25, 3.45)

# -----------------------------------------------------------------------------
# Floorplan, um
# -----------------------------------------------------------------------------
RAIL = 0.8                   # vss rails, met1
RAIL_GAP = 1.2               # gate strap to the vss rails
ROW_Y = RAIL + RAIL_GAP + STRAP
ISLAND_X = 1.2               # Mb and its dummy
LINK = (-0.2, 0.6)           # gate link, met3, from the first strip of M1
PORT = 1.0                   # depth of each port box into the block


# =============================================================================
# Row pieces
# =============================================================================

def diffusion(cell, x, y, lengths, spans=None):
    """One diffusion with its fingers along x; returns strip and finger centres.

    spans gives each strip as (riser bottom, riser top, contact top), heights
    in the row, or None for a strip contacted and strapped over its whole
    height.
    """
    strips, fingers = [x + STRIP / 2], []
    for length in lengths:
        fingers.append(strips[-1] + STRIP / 2 + length / 2)
        strips.append(fingers[-1] + length / 2 + STRIP / 2)
    right = strips[-1] + STRIP / 2

    box(cell, "diff", x, y, right, y + WIDTH)
    for strip, span in zip(strips, spans or [None] * len(strips)):
        low, high, reach = span or (0.10, WIDTH - 0.10, WIDTH)
        box(cell, "li", strip - LICON / 2, y + 0.08, strip + LICON / 2, y + reach - 0.08)
        box(cell, "met1", strip - RISER / 2, y + low, strip + RISER / 2, y + high)
        cut_row(cell, "licon", y + 0.16, y + reach - 0.16, strip, vertical=True)
        cut_row(cell, "mcon", y + low + 0.06, y + high - 0.06, strip, vertical=True)
    return strips, fingers, right


def finger_poly(cell, fingers, lengths, y, below, above):
    """Each finger's poly, from below the diffusion to above it."""
    for finger, length in zip(fingers, lengths):
        box(cell, "poly", finger - length / 2, y - below, finger + length / 2, y + WIDTH + above)


def gate_bar(cell, x0, x1, edge, side, rows):
    """Poly bar along x beyond one diffusion edge, with rows of gate licons.

    side is +1 above the row and -1 below it. Returns the li bar box.
    """
    far = CONTACT + (rows - 1) * ROW_STEP + LICON + PAD_OVER
    y0, y1 = sorted((edge + side * (CONTACT - PAD_OVER), edge + side * far))
    box(cell, "poly", x0, y0, x1, y1)
    box(cell, "li", x0, y0, x1, y1)
    for row in range(rows):
        near = CONTACT + row * ROW_STEP
        cut_row(cell, "licon", x0 + PAD_OVER, x1 - PAD_OVER, edge + side * (near + LICON / 2))
    cut_row(cell, "mcon", x0 + 0.06, x1 - 0.06, (y0 + y1) / 2)
    return x0, y0, x1, y1


def pad(cell, finger, length, edge, side, tie):
    """One gate licon beyond the diffusion, tied through li to the strip at x = tie."""
    half = max(length, PAD_WIDTH) / 2
    near, far = edge + side * (CONTACT - PAD_OVER), edge + side * (CONTACT + LICON + PAD_OVER)
    box(cell, "poly", finger - half, near, finger + half, far)
    cut(cell, "licon", finger, edge + side * (CONTACT + LICON / 2))
    box(cell, "npc", finger - LICON / 2 - NPC_OVER, edge + side * (CONTACT - NPC_OVER),
        finger + LICON / 2 + NPC_OVER, edge + side * (CONTACT + LICON + NPC_OVER))
    box(cell, "li", min(tie, finger) - LICON / 2, near, max(tie, finger) + LICON / 2, far)
    box(cell, "li", tie - LICON / 2, edge - side * 0.08, tie + LICON / 2, far)


def via_column(cell, x, y0, y1):
    """Via cuts up a strip riser from met1 to met2, between y0 and y1."""
    count = int((y1 - y0 - VIA) // VIA_PITCH) + 1
    start = (y0 + y1) / 2 - ((count - 1) * VIA_PITCH + VIA) / 2
    for index in range(count):
        bottom = start + index * VIA_PITCH
        cut(cell, "via", x, bottom + VIA / 2)


def riser(cell, x, y0, y1):
    box(cell, "met1", x - RISER / 2, y0, x + RISER / 2, y1)


# =============================================================================
# LNA
# =============================================================================

def draw_lna(library, folder):
    devices = kit.generate(DEVICES, folder)
    cell = gdstk.Cell("lna")
    top = ROW_Y + WIDTH

    # -------------------------------------------------------------------------
    # Mb and the dummies left of M1
    # -------------------------------------------------------------------------
    # Mb lies on its own diffusion beside M1, same length and orientation,
    # with a dummy at its outer side. A second dummy on its own diffusion
    # faces the first finger of M1. Every dummy has gate, source and drain on
    # vss, so LVS drops it.
    mirror_strips, mirror_fingers, right = diffusion(cell, ISLAND_X, ROW_Y, [M1_LENGTH] * 2)
    finger_poly(cell, mirror_fingers, [M1_LENGTH] * 2, ROW_Y, ENDCAP, CONTACT + LICON + PAD_OVER)
    pad(cell, mirror_fingers[0], M1_LENGTH, top, 1, mirror_strips[0])
    pad(cell, mirror_fingers[1], M1_LENGTH, top, 1, mirror_strips[2])

    left_strips, left_fingers, right = diffusion(cell, right + GAP, ROW_Y, [M1_LENGTH])
    finger_poly(cell, left_fingers, [M1_LENGTH], ROW_Y, ENDCAP, CONTACT + LICON + PAD_OVER)
    pad(cell, left_fingers[0], M1_LENGTH, top, 1, left_strips[0])

    # -------------------------------------------------------------------------
    # M1 and M2 on one diffusion
    # -------------------------------------------------------------------------
    # M1's last strip is M2's first, so the cascode node shares diffusion.
    # Even strips of M1 are the cascode node and odd strips the source; even
    # strips of M2 (counted from the shared one) are the cascode node and odd
    # strips lna_out.
    #
    # M2's source and drain strips carry met1 only over their own bus, and its
    # drains are contacted only there, so that the two never face each other.
    # The 25 fF between them as first drawn gave the LNA output a negative
    # real part near 10 GHz. The uncontacted half of each drain adds a few
    # ohms in series with the tank, which does not matter there.
    lengths = [M1_LENGTH] * M1_FINGERS + [M2_LENGTH] * M2_FINGERS
    spans = [None] * M1_FINGERS
    for offset in range(M2_FINGERS + 1):
        if offset % 2 == 0:
            spans.append((UPPER[0] - 0.1, WIDTH - 0.10, WIDTH))
        else:
            spans.append((0.10, LOWER[1] + 0.1, LOWER[1] + 0.2))
    strips, fingers, right = diffusion(cell, right + GAP, ROW_Y, lengths, spans)
    m1, m2 = fingers[:M1_FINGERS], fingers[M1_FINGERS:]
    bar_depth = CONTACT + (ROWS - 1) * ROW_STEP + LICON + PAD_OVER
    finger_poly(cell, m1, lengths[:M1_FINGERS], ROW_Y, bar_depth, bar_depth)
    finger_poly(cell, m2, lengths[M1_FINGERS:], ROW_Y, ENDCAP, CONTACT + LICON + PAD_OVER)
    first = strips[0]

    # M1's gate is contacted at both ends of every finger by two licon rows
    m1_x0, m1_x1 = m1[0] - M1_LENGTH / 2, m1[-1] + M1_LENGTH / 2
    bars = {}
    for side, edge in ((-1, ROW_Y), (1, top)):
        gate_bar(cell, m1_x0, m1_x1, edge, side, rows=ROWS)
        y0, y1 = sorted((edge + side * (CONTACT - PAD_OVER), edge + side * STRAP))
        strap = (first + LINK[0], y0, m1_x1, y1)
        metal(cell, "met1", strap)
        landing = (strap[0], strap[1], first + LINK[1], strap[3])
        metal(cell, "met2", landing)
        kit.cut_array(cell, "met1", "met2", *landing)
        bars[side] = strap

    # M2's gate bar on top, to vdd
    m2_x0, m2_x1 = m2[0] - PAD_WIDTH / 2, m2[-1] + PAD_WIDTH / 2
    vdd_bar = gate_bar(cell, m2_x0, m2_x1, top, 1, rows=1)

    # one npc over every gate licon above the row, one below
    licon_far = CONTACT + (ROWS - 1) * ROW_STEP + LICON + NPC_OVER
    box(cell, "npc", m1_x0 + PAD_OVER - NPC_OVER, top + CONTACT - NPC_OVER,
        m2_x1 - PAD_OVER + NPC_OVER, top + licon_far)
    box(cell, "npc", m1_x0 + PAD_OVER - NPC_OVER, ROW_Y - licon_far,
        m1_x1 - PAD_OVER + NPC_OVER, ROW_Y - CONTACT + NPC_OVER)

    # -------------------------------------------------------------------------
    # Dummy right of M2
    # -------------------------------------------------------------------------
    end_strips, end_fingers, end = diffusion(cell, right + GAP, ROW_Y, [M2_LENGTH])
    finger_poly(cell, end_fingers, [M2_LENGTH], ROW_Y, CONTACT + LICON + PAD_OVER, ENDCAP)
    pad(cell, end_fingers[0], M2_LENGTH, ROW_Y, -1, end_strips[1])

    # one implant over every diffusion of the row, as their gaps are narrow
    box(cell, "nsdm", ISLAND_X - IMPLANT, ROW_Y - IMPLANT, end + IMPLANT, top + IMPLANT)

    # -------------------------------------------------------------------------
    # Strips to the met2 buses
    # -------------------------------------------------------------------------
    lower = (ROW_Y + LOWER[0], ROW_Y + LOWER[1])
    upper = (ROW_Y + UPPER[0], ROW_Y + UPPER[1])
    for index, x in enumerate(strips):
        offset = index if index <= M1_FINGERS else index - M1_FINGERS
        if offset % 2 == 0:
            via_column(cell, x, upper[0] + 0.1, upper[1] - 0.1)
        else:
            via_column(cell, x, lower[0] + 0.1, lower[1] - 0.1)

    cascode = (first - 0.2, upper[0], strips[-1] + 0.2, upper[1])
    metal(cell, "met2", cascode)
    source_bus = (strips[1] - 0.2, lower[0], strips[M1_FINGERS - 1] + 0.2, lower[1])
    output_bus = (strips[M1_FINGERS + 1] - 0.2, lower[0], strips[-2] + 0.2, lower[1])
    metal(cell, "met2", source_bus)
    metal(cell, "met2", output_bus)

    # -------------------------------------------------------------------------
    # Rails and substrate taps
    # -------------------------------------------------------------------------
    rail_right = end + 2.4
    bottom_rail = (0.0, 0.0, rail_right, RAIL)
    top_rail_y = bars[1][3] + RAIL_GAP
    top_rail = (0.0, top_rail_y, rail_right, top_rail_y + RAIL)
    for rail in (bottom_rail, top_rail):
        tap_strip(cell, rail[0] + 0.3, rail[2] - 0.3, (rail[1] + rail[3]) / 2, well=False)
        metal(cell, "met1", rail)
    metal(cell, "met1", (0.0, 0.0, RAIL, top_rail[3]))

    # dummy and Mb source strips down to the bottom rail
    for x in (mirror_strips[0], mirror_strips[1], *left_strips, *end_strips):
        riser(cell, x, RAIL - 0.1, ROW_Y + 0.5)

    # -------------------------------------------------------------------------
    # Source: short and wide, straight down to the bottom edge
    # -------------------------------------------------------------------------
    # The met3 and met4 plates cover the source bus over M1 and reach the
    # bottom edge, where the source port meets Ls.
    source_x0 = first + LINK[1] + 0.5
    source_x1 = source_bus[2]
    plate = (source_x0, lower[0], source_x1, lower[1])
    metal(cell, "met3", plate)
    kit.cut_array(cell, "met2", "met3", *plate)
    kit.cut_array(cell, "met3", "met4", *plate)
    source_plate = (source_x0, 0.0, source_x1, lower[1])
    metal(cell, "met4", source_plate)

    # -------------------------------------------------------------------------
    # Gate link and route to the left edge
    # -------------------------------------------------------------------------
    strap = bars[1]
    gate_route = (0.0, strap[1], first + LINK[1], strap[1] + 1.5)
    link = (first + LINK[0], bars[-1][1], first + LINK[1], gate_route[3])
    metal(cell, "met3", link)
    for side in (-1, 1):
        strap = bars[side]
        kit.cut_array(cell, "met2", "met3", link[0], strap[1], link[2], strap[3])
    metal(cell, "met4", gate_route)
    kit.cut_array(cell, "met3", "met4", link[0], gate_route[1], link[2], gate_route[3])

    # -------------------------------------------------------------------------
    # lna_out and vdd to the right edge
    # -------------------------------------------------------------------------
    stack_x0 = end + 0.6
    output_route = (stack_x0, lower[0], stack_x0 + 1.5, lower[1])
    metal(cell, "met2", (output_bus[0], lower[0], output_route[2], lower[1]))
    kit.via_stack(cell, "met2", "met4", *output_route)

    vdd_strap = (vdd_bar[0], vdd_bar[1], rail_right, top + 0.9)
    metal(cell, "met1", vdd_strap)

    # -------------------------------------------------------------------------
    # Rg above the row, iref_lna to Mb
    # -------------------------------------------------------------------------
    (low, _), (high, _) = devices["lna_rg"].references[0].cell.bounding_box()
    half = (high - low) / 2
    resistor_y = top_rail[3] + 0.4 + half
    resistor_x = mirror_strips[2] + 11.0
    resistor = draw_resistor(cell, devices["lna_rg"], resistor_x, resistor_y)
    tie = resistor["tie"]
    metal(cell, "met1", (tie[0], top_rail[1], tie[2], tie[3]))

    # Mb's drain strip up on met2 to Rg's left pad
    iref_x = mirror_strips[2]
    via_column(cell, iref_x, upper[0] + 0.1, upper[1] - 0.1)
    pad_left = resistor["left"]
    iref = (iref_x - 0.16, upper[0], iref_x + 0.16, pad_left[3])
    metal(cell, "met2", iref)
    kit.cut_array(cell, "met1", "met2", *pad_left)
    iref_port = (0.0, pad_left[1], pad_left[2], pad_left[3])
    metal(cell, "met2", iref_port)

    # -------------------------------------------------------------------------
    # C_in above Rg
    # -------------------------------------------------------------------------
    # The array's bottom straps join its top plates to lna_in below it, and
    # its bottom-plate strips join rfin above it.
    pad_right = resistor["right"]
    kit.via_stack(cell, "met1", "met4", *pad_right)
    lna_in_y = resistor_y + half + 0.5
    lna_in_bar = (0.0, lna_in_y, 0.0, lna_in_y + 1.0)

    array_device = devices["lna_cin"].references[0].cell
    (array_left, array_bottom), (_, array_top) = array_device.bounding_box()
    array_x = -array_left + 0.9
    array_y = lna_in_bar[3] + 0.5 - array_bottom
    array = draw_mim(cell, devices["lna_cin"], array_x, array_y)
    low_straps = [strap for strap in array["straps"] if strap[1] < array_y - 1]
    lna_in_bar = (0.0, lna_in_bar[1], max(strap[2] for strap in low_straps) + 0.5, lna_in_bar[3])
    metal(cell, "met4", lna_in_bar)
    for strap in low_straps:
        metal(cell, "met4", (strap[0], lna_in_bar[1], strap[2], strap[3]))
    metal(cell, "met4", (pad_right[0], pad_right[1], pad_right[2], lna_in_bar[3]))

    rfin_y = array_y + array_top + 0.5
    strips_top = array["strips"]
    rfin_bar = (min(strip[0] for strip in strips_top) - 1.0, rfin_y,
                max(strip[2] for strip in strips_top), rfin_y + 1.0)
    metal(cell, "met4", rfin_bar)
    for strip in strips_top:
        metal(cell, "met4", (strip[0], strip[1], strip[2], rfin_bar[3]))

    # -------------------------------------------------------------------------
    # Ports
    # -------------------------------------------------------------------------
    (_, _), (block_right, block_top) = cell.bounding_box()
    block_right = max(block_right, rail_right)
    ports = {
        "rfin":     ("met4", (rfin_bar[0], block_top - PORT, rfin_bar[0] + 4.0, block_top)),
        "lna_in":   ("met4", (0.0, lna_in_bar[1], PORT, lna_in_bar[3])),
        "gate":     ("met4", (0.0, gate_route[1], PORT, gate_route[3])),
        "source":   ("met4", (source_x0, 0.0, source_x1, PORT)),
        "lna_out":  ("met4", (block_right - PORT, output_route[1], block_right, output_route[3])),
        "iref_lna": ("met2", (0.0, iref_port[1], PORT, iref_port[3])),
        "vdd":      ("met1", (block_right - PORT, vdd_strap[1], block_right, vdd_strap[3])),
        "vss":      ("met1", (0.0, 0.0, PORT, RAIL)),
    }
    for name, (layer, port) in ports.items():
        metal(cell, layer, port)
        kit.label(cell, name, layer, *centre(port))
    ports = kit.to_origin(cell, ports)

    kit.add_tree(library, cell)
    return cell, ports


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna.gds"
    build = os.path.dirname(os.path.dirname(os.path.abspath(output)))
    library = gdstk.Library()
    cell, ports = draw_lna(library, os.path.join(build, "devices", "lna"))
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    library.write_gds(output)
    kit.write_lef(os.path.join(build, "lef", "lna.lef"), cell, ports)


if __name__ == "__main__":
    main()
