#!/usr/bin/env python3
# =============================================================================
# highpass.py        Kanrix high-pass layout, one I or Q pair
# =============================================================================

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from core import centre, contact, metal  # noqa: E402
from mixer import tap_strip  # noqa: E402

# -----------------------------------------------------------------------------
# Kit devices of the high-pass
# -----------------------------------------------------------------------------
# Each C_hp is twelve 28.7 um units and each R_hp one 190 um resistor folded
# into four segments, as in the schematic.
CAP_SIDE = 28.7
RESISTOR = 190.0
FOLDS = 4
# The generator's l is the length of one segment, and Magic's extraction adds
# 0.19 um for each bend, so the segments are shortened by that much to keep
# the extracted length equal to the schematic's.
BEND = 0.19


def segment(length):
    return kit.snap((length - (FOLDS - 1) * BEND) / FOLDS)


DEVICES = {
    "highpass_cap":    ("sky130_fd_pr__cap_mim_m3_1",      {"w": CAP_SIDE, "l": CAP_SIDE, "nx": 3, "ny": 4}),
    "highpass_res":    ("sky130_fd_pr__res_xhigh_po_0p69", {"snake": 1, "nx": FOLDS, "l": segment(RESISTOR)}),
    "highpass_switch": ("sky130_fd_pr__nfet_01v8_lvt",     {"w": 5, "l": 0.15, "nf": 6}),
    "highpass_dummy":  ("sky130_fd_pr__nfet_01v8_lvt",     {"w": 5, "l": 0.15, "nf": 4}),
}

# Both R_hp place the one generated cell. Magic writes a snake's URPM layer
# (79/20) only the first time a session writes that cell, and the copy
# without it extracts as res_generic_po.
RESISTORS = {"p": "highpass_res", "n": "highpass_res"}

# -----------------------------------------------------------------------------
# Floorplan, um from the block centre
# -----------------------------------------------------------------------------
# The p half lies left of the centre line and the n half is its mirror image.
# The centre column holds the four switches in one isolated p-well and, under
# them, both R_hp side by side in the same orientation with their ends up.
COLUMN = 17.0               # half width of the centre column
BAR = (61.8, 63.8)          # outp, outn (top) and inp, inn (bottom) bars on met4
WELL_Y = 52.0               # switch row
SWITCH_X = 2.97             # XMset_p and XMset_n
DUMMY_X = 8.43              # XMdum_p and XMdum_n
RESISTOR_X = 13.245         # puts each output end under its output column
RESISTOR_TOP = 43.0         # upper ring edge of both R_hp
VCM_X = 5.0                 # vcm riser on met3
VSS_X = -5.0                # vss riser on met3
TOP = BAR[1]                # upper edge of the block
OUTPUT_X = (14.5, 15.5)     # met2 and met4 column from the switches to the output bar
DEEP_WELL = (12.67, 6.0)    # half width and half height of the deep n-well
RING_IN, RING_OUT = 1.5, 0.5  # n-well ring inside and outside the deep n-well edge
WINDOW_Y = (4.0, 4.4)       # met2 lines above the switch row
WINDOW_B_Y = (4.9, 5.3)
PORT_X = {"window_b": -1.9, "vcm_fast": 0.0, "window": 1.9}


# =============================================================================
# Placement
# =============================================================================

class Placed:
    """A kit device cell placed in the block, with its shapes in block coordinates."""

    def __init__(self, cell, device, x, y, mirror=False, rotated=False):
        # Magic wraps each device in a cell of its own, so the inner cell is placed.
        # mirror reflects about the y axis, rotated turns by 180 degrees.
        self.device = device.references[0].cell
        self.x, self.y, self.mirror, self.rotated = x, y, mirror, rotated
        rotation = math.pi if mirror or rotated else 0
        cell.add(gdstk.Reference(self.device, (x, y), rotation=rotation, x_reflection=mirror))

    def shapes(self, layer):
        """Bounding boxes of one layer's shapes, sorted by x then y."""
        number, datatype = kit.LAYERS[layer]
        boxes = []
        for polygon in self.device.polygons:
            if (polygon.layer, polygon.datatype) != (number, datatype):
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if self.mirror:
                x0, x1 = -x1, -x0
            if self.rotated:
                x0, y0, x1, y1 = -x1, -y1, -x0, -y0
            boxes.append((self.x + x0, self.y + y0, self.x + x1, self.y + y1))
        return sorted(boxes)

    def extent(self, layer):
        boxes = self.shapes(layer)
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))


# =============================================================================
# Coupling capacitors
# =============================================================================

def draw_capacitor(cell, device, sign):
    """One C_hp array beside the centre column; returns its top and bottom bars.

    The top plates (outputs) leave by the straps at the top of each column, the
    bottom plates (mixer side) by the strips at the bottom."""
    (left, _), (right, _) = device.references[0].cell.bounding_box()
    x = sign * (COLUMN + (right - left) / 2)
    array = Placed(cell, device, x, 0.0, mirror=sign > 0)
    plates = array.extent("met3")
    top = (plates[0], BAR[0], plates[2], BAR[1])
    bottom = (plates[0], -BAR[1], plates[2], -BAR[0])
    metal(cell, "met4", top)
    metal(cell, "met4", bottom)
    for box in array.shapes("met4"):
        width, height = box[2] - box[0], box[3] - box[1]
        if width > 5:
            continue
        if height > 20:
            metal(cell, "met4", (box[0], bottom[3] - 0.1, box[2], box[1] + 0.1))
        elif box[1] > plates[3] - 1.0:
            metal(cell, "met4", (box[0], box[3] - 0.1, box[2], top[1] + 0.1))
    return top, bottom


# =============================================================================
# Bias resistors
# =============================================================================

def draw_resistor(cell, device, sign):
    """One R_hp hanging from RESISTOR_TOP; returns its output and vcm pads and ring.

    The snake's two ends are on one side, turned up here, so a shorter
    resistor keeps its ends and routes where they are. The outer end is the
    output on either side."""
    (_, low), _ = device.references[0].cell.bounding_box()
    resistor = Placed(cell, device, sign * RESISTOR_X, RESISTOR_TOP + low, rotated=True)
    pads = [box for box in resistor.shapes("li") if min(box[2] - box[0], box[3] - box[1]) > 0.5]
    left, right = pads
    for pad in pads:
        contact(cell, "li", "met1", pad)
    output, common = (left, right) if sign < 0 else (right, left)
    return {"output": output, "vcm": common, "ring": resistor.extent("li")}


# =============================================================================
# Fast-settle switches
# =============================================================================

def draw_switch(cell, device, x, y, line):
    """A switch or dummy centred on (x, y); returns its drain and source bars.

    The gates are joined on the left and rise to a met2 line at height line."""
    switch = Placed(cell, device, x, y)
    metal1 = switch.shapes("met1")
    strips = [box for box in metal1 if box[3] - box[1] > 1]
    top_pads = [box for box in metal1 if box[1] > y + 2]
    bottom_pads = [box for box in metal1 if box[3] < y - 2]

    # gates, top and bottom contacts joined on the left
    joint = (strips[0][0] - 0.495, bottom_pads[0][1], strips[0][0] - 0.195, y + line[1])
    metal(cell, "met1", joint)
    metal(cell, "met1", (joint[0], top_pads[0][1], top_pads[-1][2], top_pads[0][3]))
    metal(cell, "met1", (joint[0], bottom_pads[0][1], bottom_pads[-1][2], bottom_pads[0][3]))
    landing = (joint[0] - 0.05, y + line[0], joint[2] + 0.05, y + line[1])
    contact(cell, "met1", "met2", landing)

    # drains (odd strips) above the centre, sources below, on met2 bars
    bars = {}
    for name, picked, low, high in (("drain", strips[1::2], 0.8, 2.08), ("source", strips[0::2], -2.08, -0.8)):
        for strip in picked:
            middle = (strip[0] + strip[2]) / 2
            contact(cell, "met1", "met2", (middle - 0.17, y + low, middle + 0.17, y + high))
        bars[name] = (picked[0][0] - 0.055, y + low, picked[-1][2] + 0.055, y + high)
        metal(cell, "met2", bars[name])
    bars["gate"] = landing
    bars["ring"] = switch.extent("li")
    return bars


def draw_well(cell, devices):
    """XMset and XMdum of both sides in one isolated p-well; returns the pin boxes."""
    y = WELL_Y
    sides = {}
    for sign, name in ((-1, "p"), (1, "n")):
        dummy = draw_switch(cell, devices["highpass_dummy"], sign * DUMMY_X, y, WINDOW_B_Y)
        switch = draw_switch(cell, devices["highpass_switch"], sign * SWITCH_X, y, WINDOW_Y)
        sides[name] = (dummy, switch)

    # deep n-well, n-well ring and its tap
    width, height = DEEP_WELL
    deep = (-width, y - height, width, y + height)
    kit.rect(cell, "dnwell", *deep)
    outer = (deep[0] - RING_OUT, deep[1] - RING_OUT, deep[2] + RING_OUT, deep[3] + RING_OUT)
    inner = (deep[0] + RING_IN, deep[1] + RING_IN, deep[2] - RING_IN, deep[3] - RING_IN)
    for box in ((outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                (outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3])):
        kit.rect(cell, "nwell", *box)
    tap_y = deep[1] + 0.5
    tap = (-4.0, tap_y - 0.205, 4.0, tap_y + 0.205)
    tap_strip(cell, tap[0], tap[2], tap_y, well=True)
    metal(cell, "met1", tap)

    # body ties of all four devices along the bottom ring strips
    ring = sides["p"][0]["ring"]
    tie = (-DUMMY_X - 1.0, ring[1] - 0.45, DUMMY_X + 1.0, ring[1] + 0.17)
    contact(cell, "li", "met1", tie)
    metal(cell, "met1", (-0.3, tap[1], 0.3, tie[3]))

    # vcm_fast: sources, body ties and the ring
    source_p, source_n = sides["p"][1]["source"], sides["n"][1]["source"]
    metal(cell, "met2", (source_p[0], source_p[1], source_n[2], source_p[3]))
    contact(cell, "met1", "met2", (-0.3, tie[1], 0.3, tie[3]))
    metal(cell, "met2", (-0.3, tie[1], 0.3, source_p[3]))

    # outputs: the dummy's bars and the switch's drain, out to the side column
    outputs = {}
    for sign, name in ((-1, "p"), (1, "n")):
        dummy, switch = sides[name]
        near, far = sorted((OUTPUT_X[0] * sign, OUTPUT_X[1] * sign), key=abs)
        column = (min(near, far), dummy["source"][1], max(near, far), y + 3.5)
        metal(cell, "met2", column)
        for bar in (dummy["source"], dummy["drain"]):
            metal(cell, "met2", (min(bar[0], column[0]), bar[1], max(bar[2], column[2]), bar[3]))
        drain = switch["drain"]
        metal(cell, "met2", (min(drain[0], dummy["drain"][0]), drain[1], max(drain[2], dummy["drain"][2]), drain[3]))
        outputs[name] = column

    # gate lines
    lines = {}
    for net, line, key in (("window", WINDOW_Y, 1), ("window_b", WINDOW_B_Y, 0)):
        ends = [sides[name][key]["gate"] for name in ("p", "n")]
        reach = [ends[0][0], ends[1][2], PORT_X[net] - 0.3, PORT_X[net] + 0.3]
        lines[net] = (min(reach), y + line[0], max(reach), y + line[1])
        metal(cell, "met2", lines[net])

    return {"outputs": outputs, "lines": lines, "fast": (-0.3, source_p[1], 0.3, source_p[3])}


# =============================================================================
# Assembly
# =============================================================================

def draw_highpass(library, folder):
    devices = kit.generate(DEVICES, folder)
    cell = gdstk.Cell("highpass")
    ports = {}

    # -------------------------------------------------------------------------
    # C_hp arrays and their bars
    # -------------------------------------------------------------------------
    bars = {}
    for sign, name in ((-1, "p"), (1, "n")):
        top, bottom = draw_capacitor(cell, devices["highpass_cap"], sign)
        bars[name] = (top, bottom)
        middle = (top[0] + top[2]) / 2
        ports[f"in{name}"] = ("met4", (middle - 1.0, bottom[1], middle + 1.0, bottom[1] + 1.0))

    # -------------------------------------------------------------------------
    # Switches
    # -------------------------------------------------------------------------
    well = draw_well(cell, devices)
    for sign, name in ((-1, "p"), (1, "n")):
        column = well["outputs"][name]
        stack = (column[0], column[3] - 1.0, column[2], column[3])
        kit.via_stack(cell, "met2", "met4", *stack)
        top = bars[name][0]
        metal(cell, "met4", (min(top[0], column[0]), BAR[0], max(top[2], column[2]), BAR[1]))

    for net, line in well["lines"].items():
        x = PORT_X[net]
        kit.via_stack(cell, "met2", "met3", x - 0.3, line[1], x + 0.3, line[3])
        metal(cell, "met3", (x - 0.3, line[1], x + 0.3, TOP))
        ports[net] = ("met3", (x - 0.3, TOP - 1.0, x + 0.3, TOP))
    fast = well["fast"]
    kit.via_stack(cell, "met2", "met3", *fast)
    metal(cell, "met3", (fast[0], fast[1], fast[2], TOP))
    ports["vcm_fast"] = ("met3", (fast[0], TOP - 1.0, fast[2], TOP))

    # -------------------------------------------------------------------------
    # R_hp
    # -------------------------------------------------------------------------
    ends = {}
    for sign, name in ((-1, "p"), (1, "n")):
        ends[name] = draw_resistor(cell, devices[RESISTORS[name]], sign)
        output = ends[name]["output"]
        column = well["outputs"][name]
        kit.via_stack(cell, "met1", "met4", *output)
        metal(cell, "met4", (column[0], output[1], column[2], BAR[1]))

    # vcm: inner ends joined on met2, up to the top edge on met3
    left, right = ends["p"]["vcm"], ends["n"]["vcm"]
    for pad in (left, right):
        contact(cell, "met1", "met2", pad)
    line = (left[0], left[3] - 0.5, right[2], left[3])
    metal(cell, "met2", line)
    riser = (VCM_X - 0.5, line[1], VCM_X + 0.5, TOP)
    kit.via_stack(cell, "met2", "met3", riser[0], line[1], riser[2], line[3])
    metal(cell, "met3", riser)
    port = (riser[0], TOP - 1.0, riser[2], TOP)
    kit.via_stack(cell, "met2", "met3", *port)
    ports["vcm"] = ("met2", port)

    # both guard rings to vss through one tie between them, below the vcm line
    inner = (ends["p"]["ring"][2] - 0.17, ends["n"]["ring"][0] + 0.17)
    tie = (inner[0], left[1] - 0.6, inner[1], left[1])
    contact(cell, "li", "met1", tie)
    riser = (VSS_X - 0.5, tie[1], VSS_X + 0.5, TOP)
    kit.via_stack(cell, "met1", "met3", riser[0], tie[1], riser[2], tie[3])
    metal(cell, "met3", riser)
    kit.via_stack(cell, "met1", "met3", riser[0], TOP - 1.0, riser[2], TOP)
    metal(cell, "met1", (riser[0], TOP - 1.0, 0.5, TOP))
    ports["vss"] = ("met1", (-0.5, TOP - 1.0, 0.5, TOP))

    # outputs up to the top edge
    for name in ("p", "n"):
        top = bars[name][0]
        middle = (top[0] + top[2]) / 2
        ports[f"out{name}"] = ("met4", (middle - 1.0, TOP - 1.0, middle + 1.0, TOP))
        metal(cell, "met4", (middle - 1.0, top[1], middle + 1.0, TOP))

    # -------------------------------------------------------------------------
    # Ports
    # -------------------------------------------------------------------------
    for name, (layer, box) in ports.items():
        metal(cell, layer, box)
        kit.label(cell, name, layer, *centre(box))
    ports = kit.to_origin(cell, ports)

    kit.add_tree(library, cell)
    return cell, ports


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/highpass.gds"
    build = os.path.dirname(os.path.dirname(os.path.abspath(output)))
    library = gdstk.Library()
    cell, ports = draw_highpass(library, os.path.join(build, "devices", "highpass"))
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    library.write_gds(output)
    kit.write_lef(os.path.join(build, "lef", "highpass.lef"), cell, ports)


if __name__ == "__main__":
    main()
