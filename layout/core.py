#!/usr/bin/env python3
# =============================================================================
# core.py            Kanrix core layout, gain switch and assembly
# =============================================================================

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from mixer import draw_mixer  # noqa: E402

# -----------------------------------------------------------------------------
# Kit devices of the core
# -----------------------------------------------------------------------------
MIM = "sky130_fd_pr__cap_mim_m3_1"
DEVICES = {
    "core_msw":   ("sky130_fd_pr__nfet_01v8_lvt",    {"w": 5, "l": 0.15, "nf": 6}),
    "core_mid":   ("sky130_fd_pr__nfet_01v8_lvt",    {"w": 5, "l": 0.15, "nf": 4}),
    "core_nfet":  ("sky130_fd_pr__nfet_01v8",        {"w": 1, "l": 0.15, "nf": 1, "topc": 1, "botc": 0}),
    "core_pfet":  ("sky130_fd_pr__pfet_01v8",        {"w": 2, "l": 0.15, "nf": 1, "topc": 0, "botc": 1}),
    "core_rb":    ("sky130_fd_pr__res_high_po_2p85", {"w": 2.85, "l": 2.7}),
    "core_rmid":  ("sky130_fd_pr__res_high_po_5p73", {"w": 5.73, "l": 1.85}),
    "core_bleed": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 12.5, "nx": 4}),
    "core_cc":    (MIM, {"w": 27, "l": 27, "nx": 2, "ny": 1}),
    "core_csw":   (MIM, {"w": 27, "l": 27, "nx": 2, "ny": 2}),
    "core_dec":   (MIM, {"w": 27, "l": 27, "nx": 1, "ny": 3}),
    "core_cmid":  (MIM, {"w": 27, "l": 27, "nx": 1, "ny": 1}),
}


# =============================================================================
# Placement
# =============================================================================

class Placed:
    """A kit device cell placed in the core, with its shapes in core coordinates."""

    def __init__(self, cell, device, x, y, rotation=0, mirror=False):
        # Magic wraps each device in a cell of its own, so the inner cell is placed.
        self.device = device.references[0].cell
        self.x, self.y, self.rotation, self.mirror = x, y, rotation, mirror
        cell.add(gdstk.Reference(self.device, (x, y), rotation=math.radians(rotation), x_reflection=mirror))

    def point(self, x, y):
        if self.mirror:
            y = -y
        for _ in range(self.rotation // 90):
            x, y = -y, x
        return x + self.x, y + self.y

    def box(self, x0, y0, x1, y1):
        (a, b), (c, d) = self.point(x0, y0), self.point(x1, y1)
        return min(a, c), min(b, d), max(a, c), max(b, d)

    def extent(self, layer):
        boxes = self.shapes(layer)
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    def shapes(self, layer):
        """Bounding boxes of one layer's shapes, sorted by x then y."""
        number, datatype = kit.LAYERS[layer]
        boxes = [self.box(*polygon.bounding_box()[0], *polygon.bounding_box()[1])
                 for polygon in self.device.polygons
                 if (polygon.layer, polygon.datatype) == (number, datatype)]
        return sorted(boxes)


def metal(cell, layer, box):
    kit.rect(cell, layer, *box)


def contact(cell, lower, upper, box):
    """Both metals over one box, with the cuts between them."""
    kit.rect(cell, lower, *box)
    kit.rect(cell, upper, *box)
    kit.cut_array(cell, lower, upper, *box)


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


# =============================================================================
# Gate driver
# =============================================================================
# Two inverters side by side, each an nfet under a pfet, with their gate
# contacts facing. Neighbouring guard rings share their tap strips, at a pitch
# of one ring width less one strip.
INVERTER_PITCH = 1.58
PFET_RISE = 3.6


def draw_inverter(cell, devices, x, y, supply=True, output=True):
    """One inverter, nfet centred on (x, y); returns its met1 pin boxes.

    Without supply the pfet source stays open, and without output the two
    drains stay apart, so that two of them make a NOR gate."""
    nfet = Placed(cell, devices["core_nfet"], x, y)
    pfet = Placed(cell, devices["core_pfet"], x, y + PFET_RISE)
    n_source, n_gate, n_drain = nfet.shapes("met1")
    p_source, p_gate, p_drain = pfet.shapes("met1")
    n_ring = nfet.extent("li")
    p_ring = pfet.extent("li")

    # gate, drains and sources
    metal(cell, "met1", (x - 0.145, n_gate[1], x + 0.145, p_gate[3]))
    pins = {"n_drain": (x + 0.105, n_drain[1], x + 0.335, n_drain[3]),
            "p_drain": (x + 0.105, p_drain[1], x + 0.335, p_drain[3]),
            "p_source": (x - 0.335, p_source[1], x - 0.105, p_source[3])}
    if output:
        pins["output"] = (x + 0.29, n_drain[1], x + 0.6, p_drain[3])
        metal(cell, "met1", pins["output"])
    pins["ground"] = (x - 0.6, n_ring[1] - 0.35, x - 0.29, n_source[3])
    metal(cell, "met1", pins["ground"])
    ties = [(x - 0.6, n_ring[1] - 0.35, x - 0.29, n_ring[1] + 0.17)]
    if supply:
        pins["supply"] = (x - 0.6, p_source[1], x - 0.29, p_ring[3] + 0.9)
        metal(cell, "met1", pins["supply"])
        ties.append((x - 0.6, p_ring[3] - 0.17, x - 0.29, p_ring[3] + 0.35))

    # guard rings to vss and vdd
    for box in ties:
        kit.rect(cell, "li", *box)
        kit.cut_array(cell, "li", "met1", *box)

    middle = (n_source[3] + p_source[1]) / 2
    pins["input"] = (x - 0.145, middle - 0.15, x + 0.145, middle + 0.15)
    return pins


def draw_driver(cell, devices, x, y):
    """low_gain to mode_n to gate; returns the pin boxes."""
    first = draw_inverter(cell, devices, x, y)
    second = draw_inverter(cell, devices, x + INVERTER_PITCH, y)

    # mode_n joins the first output to the second input
    metal(cell, "met1", (first["output"][0], second["input"][1], second["input"][2], second["input"][3]))

    # vdd strap over both pfets
    strap = (x - 0.6, first["supply"][3] - 0.6, x + INVERTER_PITCH + 0.6, first["supply"][3])
    metal(cell, "met1", strap)
    return {"low_gain": first["input"], "gate": second["output"], "vdd": strap,
            "vss": [first["ground"], second["ground"]]}


def draw_decoder(cell, devices, x, y):
    """mid_gain to mid_n, then NOR(mid_n, low_gain) to mid_gate; returns the pin boxes.

    The inverter sits at x, the NOR's mid_n half one pitch right and its
    low_gain half two pitches right."""
    inverter = draw_inverter(cell, devices, x, y)
    lower = draw_inverter(cell, devices, x + INVERTER_PITCH, y, supply=False)
    upper = draw_inverter(cell, devices, x + 2 * INVERTER_PITCH, y, output=False)

    # mid_n to the NOR's first input
    band = lower["input"]
    metal(cell, "met1", (inverter["output"][0], band[1], band[2], band[3]))

    # The pfets in series and the nfet drain of the low_gain half are joined
    # on met2, because the gate and source columns between them are on met1.
    p_row = upper["p_drain"][1]
    n_row = upper["n_drain"][1]
    jumpers = (((upper["p_drain"][0], p_row + 0.32, upper["p_drain"][0] + 0.395, p_row + 0.72),
                (lower["p_source"][2] - 0.395, p_row + 0.32, lower["p_source"][2], p_row + 0.72)),
               ((upper["n_drain"][0], n_row + 0.255, upper["n_drain"][0] + 0.395, n_row + 0.655),
                (lower["output"][0], n_row + 0.255, lower["output"][0] + 0.4, n_row + 0.655)))
    for right, left in jumpers:
        for landing in (right, left):
            metal(cell, "met1", landing)
            kit.cut_array(cell, "met1", "met2", *landing)
        metal(cell, "met2", (left[0], left[1], right[2], right[3]))

    # vdd through a via at the top of each supply column
    supplies = []
    for pins in (inverter, upper):
        column = pins["supply"]
        landing = (column[0] - 0.09, column[3] - 0.6, column[2], column[3])
        metal(cell, "met1", landing)
        kit.cut_array(cell, "met1", "met2", *landing)
        supplies.append(landing)

    return {"mid_gain": inverter["input"], "low_gain": upper["input"], "output": lower["output"],
            "vdd": supplies, "vss": [inverter["ground"], lower["ground"], upper["ground"]]}


# =============================================================================
# Shunt switch and bleed
# =============================================================================

def draw_switch(cell, device, x, y):
    """A shunt switch centred on (x, y), gates joined on the left; returns the pin boxes."""
    switch = Placed(cell, device, x, y)
    metal1 = switch.shapes("met1")
    strips = [box for box in metal1 if box[3] - box[1] > 1]
    top_pads = [box for box in metal1 if box[1] > y + 2]
    bottom_pads = [box for box in metal1 if box[3] < y - 2]

    # gates, top and bottom contacts joined on the left
    joint = (strips[0][0] - 0.495, bottom_pads[0][1], strips[0][0] - 0.195, top_pads[0][3])
    metal(cell, "met1", joint)
    metal(cell, "met1", (joint[0], top_pads[0][1], top_pads[-1][2], top_pads[0][3]))
    metal(cell, "met1", (joint[0], bottom_pads[0][1], bottom_pads[-1][2], bottom_pads[0][3]))

    # drains (shunt) and sources (vss) on two met2 bars
    bars = {}
    for name, picked, low, high in (("drain", strips[1::2], 0.8, 2.08), ("source", strips[0::2], -2.08, -0.8)):
        for strip in picked:
            middle = (strip[0] + strip[2]) / 2
            contact(cell, "met1", "met2", (middle - 0.17, y + low, middle + 0.17, y + high))
        bars[name] = (picked[0][0] - 0.055, y + low, picked[-1][2] + 0.055, y + high)
        metal(cell, "met2", bars[name])

    # guard ring tie below the bottom ring strip
    ring = switch.extent("li")
    tie = (x - 1.0, ring[1] - 0.45, x + 1.0, ring[1] + 0.17)
    contact(cell, "li", "met1", tie)

    return {"gate": joint, "drain": bars["drain"], "source": bars["source"], "tie": tie,
            "implant": switch.extent("psdm")}


def draw_bleed(cell, devices, left_edge, y):
    """Four res_high_po in series, lying along x from left_edge, centred on y.

    Returns the shunt end (top row, left) and the vss end (bottom row, left)."""
    (_, low), (_, high) = devices["core_bleed"].references[0].cell.bounding_box()
    x = left_edge + (high - low) / 2
    bleed = Placed(cell, devices["core_bleed"], x, y, rotation=90)
    pads = bleed.shapes("met1")
    left = sorted((box for box in pads if box[0] < x), key=lambda box: box[1])
    right = sorted((box for box in pads if box[0] > x), key=lambda box: box[1])
    ring = bleed.extent("li")

    # serpentine, top row first
    for lower, upper in ((right[2], right[3]), (left[1], left[2]), (right[0], right[1])):
        metal(cell, "met1", (lower[0], lower[1], upper[2], upper[3]))

    # guard ring tie under the bottom row
    tie = (left[0][0], ring[1] - 0.35, left[0][2], ring[1] + 0.17)
    kit.rect(cell, "li", *tie)
    kit.cut_array(cell, "li", "met1", *tie)
    ground = (left[0][0], tie[1], left[0][2], left[0][3])
    metal(cell, "met1", ground)

    shunt = left[3]
    via = (shunt[0], shunt[1] - 0.05, shunt[2], shunt[3] + 0.05)
    metal(cell, "met1", via)
    return {"shunt": via, "vss": ground}


def draw_resistor(cell, device, x, y, tie_on_top=False):
    """A poly resistor lying along x, centred on (x, y); returns its left and right pads."""
    resistor = Placed(cell, device, x, y, rotation=90)
    left, right = sorted(resistor.shapes("met1"))
    ring = resistor.extent("li")

    # guard ring tie on the lower or upper ring strip
    if tie_on_top:
        tie = (x - 1.0, ring[3] - 0.17, x + 1.0, ring[3] + 0.35)
    else:
        tie = (x - 1.0, ring[1] - 0.35, x + 1.0, ring[1] + 0.17)
    contact(cell, "li", "met1", tie)
    return {"left": left, "right": right, "tie": tie}


# =============================================================================
# MIM arrays
# =============================================================================

def draw_mim(cell, device, x, y, mirror=False):
    """A generator MIM array centred on (x, y), mirrored about x when asked.

    Each column's top plates are linked by short met4 straps that stand out
    0.6 um past the array, and its bottom plates reach met4 through one strip
    along the column's right side."""
    array = Placed(cell, device, x, y, rotation=180 if mirror else 0, mirror=mirror)
    parts = {"plates": [], "strips": [], "straps": [], "met3": array.extent("met3")}
    for box in array.shapes("met4"):
        width, height = box[2] - box[0], box[3] - box[1]
        kind = "plates" if width > 5 else "strips" if height > 20 else "straps"
        parts[kind].append(box)
    return parts


# =============================================================================
# Assembly
# =============================================================================
# The I mixer sits left of the centre line and the Q mixer is its mirror image,
# with Msw, Csw, R_B and the rf node in the column between them. Tracks in the
# side gaps are given as distances in from the mixer edge at x = +-HALF.
HALF = 34.5
RF_TRACK = (1.0, 2.0)       # met4
VRFB_TRACK = (2.6, 3.2)     # met2
SUPPLY_TRACK = (3.8, 4.4)   # met2, vdd on the left, vss on the right
OUTER_TRACK = (0.3, 0.8)    # met2, vdd on the right
EDGE_VIA = (0.2, 0.8)       # vrfb pin via beside the mixer edge
DECOUPLING_GAP = 1.5        # met3 of the decoupling to the mixer edge
MID_CAP_X = -15.93          # mid-gain MIM unit, its strip 0.4 um left of Csw's

# horizontal lanes above the mixers and the centre column, bottom to top
CHANNEL = {"vdd": "met3", "vrfb": "met3", "vbn": "met3", "vbp": "met3", "lna_out": "met4"}
LANE_WIDTH = 1.0
LANE_PITCH = 1.8


def side(track, sign):
    """x range of a side-gap track, on the left (-1) or right (+1)."""
    inner, outer = HALF - track[1], HALF - track[0]
    return (-outer, -inner) if sign < 0 else (inner, outer)


def mirrored(box):
    return -box[2], box[1], -box[0], box[3]


def draw_core(library, folder):
    devices = kit.generate(DEVICES, folder)
    mixer, mixer_pins = draw_mixer(library, folder)
    cell = gdstk.Cell("core")

    # -------------------------------------------------------------------------
    # Mixers
    # -------------------------------------------------------------------------
    (left, bottom), (right, top) = mixer.bounding_box()
    shift_x, shift_y = -HALF - right, -bottom
    cell.add(gdstk.Reference(mixer, (shift_x, shift_y)))
    cell.add(gdstk.Reference(mixer, (-shift_x, shift_y), rotation=math.pi, x_reflection=True))
    width, height = right - left, top - bottom

    pins = {}
    for name, (layer, (x0, y0, x1, y1)) in mixer_pins.items():
        placed = (x0 + shift_x, y0 + shift_y, x1 + shift_x, y1 + shift_y)
        pins[("i", name)] = (layer, placed)
        pins[("q", name)] = (layer, mirrored(placed))

    vss_rail = pins[("i", "vss")][1]
    vdd_rail = pins[("i", "vdd")][1]
    rail = vss_rail[3]
    edge = HALF + width + DECOUPLING_GAP + 28.86

    # vss runs under everything, vdd out to both outer edges
    metal(cell, "met1", (-edge, vss_rail[1], edge, vss_rail[3]))
    metal(cell, "met1", (-edge, vdd_rail[1], -HALF, vdd_rail[3]))
    metal(cell, "met1", (HALF, vdd_rail[1], edge, vdd_rail[3]))

    # -------------------------------------------------------------------------
    # Gate driver, Msw and bleed
    # -------------------------------------------------------------------------
    switch_x = -4.0
    first_x = switch_x - 3.62 - INVERTER_PITCH
    driver = draw_driver(cell, devices, first_x, rail + 2.0)
    switch = draw_switch(cell, devices["core_msw"], switch_x, rail + 4.0)
    bleed = draw_bleed(cell, devices, switch["implant"][2] + 0.4, rail + 4.0)

    for box in driver["vss"] + [switch["tie"], bleed["vss"]]:
        metal(cell, "met1", (box[0], vss_rail[1], box[2], box[3]))
    source = switch["source"]
    metal(cell, "met2", (switch_x - 0.5, vss_rail[1], switch_x + 0.5, source[3]))
    kit.cut_array(cell, "met1", "met2", switch_x - 0.5, vss_rail[1], switch_x + 0.5, vss_rail[3])

    band = driver["low_gain"]
    metal(cell, "met1", (driver["gate"][0], band[1], switch["gate"][2], band[3]))

    # low_gain down to the bottom edge
    metal(cell, "met1", (first_x - 1.6, band[1], band[2], band[3]))
    contact(cell, "met1", "met2", (first_x - 1.6, band[1] - 0.1, first_x - 1.1, band[3] + 0.1))
    low_gain = (first_x - 1.6, 0.0, first_x - 1.1, band[3] + 0.1)
    metal(cell, "met2", low_gain)

    # -------------------------------------------------------------------------
    # Decoder and the mid-gain branch
    # -------------------------------------------------------------------------
    # The decoder sits left of the driver with a gap that keeps the nwells
    # apart. The mid switch, its bleed and R_mid lie right of the centre line
    # above the Msw row, and the branch's MIM unit left of it under Csw.
    decoder_x = first_x - 3.7 - 2 * INVERTER_PITCH
    decoder = draw_decoder(cell, devices, decoder_x, rail + 2.0)
    for box in decoder["vss"]:
        metal(cell, "met1", (box[0], vss_rail[1], box[2], box[3]))
    metal(cell, "met1", (decoder["low_gain"][0], band[1], first_x - 1.6, band[3]))

    # mid_gain down to the bottom edge
    pin = decoder["mid_gain"]
    metal(cell, "met1", (decoder_x - 2.0, pin[1], pin[2], pin[3]))
    contact(cell, "met1", "met2", (decoder_x - 2.0, pin[1] - 0.1, decoder_x - 1.5, pin[3] + 0.1))
    mid_gain = (decoder_x - 2.0, 0.0, decoder_x - 1.5, pin[3] + 0.1)
    metal(cell, "met2", mid_gain)

    # mid switch and bleed, joined on the drain bar as Msw is
    mid_x, mid_y = 2.5, rail + 15.5
    middle = draw_switch(cell, devices["core_mid"], mid_x, mid_y)
    mid_bleed = draw_bleed(cell, devices, middle["implant"][2] + 0.4, mid_y)
    mid_drain = middle["drain"]
    metal(cell, "met2", (mid_drain[0], mid_drain[1], mid_bleed["shunt"][2], mid_drain[3]))
    contact(cell, "met1", "met2", mid_bleed["shunt"])

    # sources, guard ring and bleed end out to the vss track on the right
    vss_track = side(SUPPLY_TRACK, 1)[1]
    source = middle["source"]
    metal(cell, "met2", (source[0], source[1], vss_track, source[3]))
    tie = middle["tie"]
    kit.cut_array(cell, "met1", "met2", *tie)
    metal(cell, "met2", (tie[0], tie[1], tie[2], source[3]))
    end = mid_bleed["vss"]
    kit.cut_array(cell, "met1", "met2", end[0], max(end[1], source[1]), end[2], min(end[3], source[3]))

    # mid_gate up from the decoder and across above the Msw row
    output = decoder["output"]
    gate_y = rail + 10.5
    metal(cell, "met1", (output[0], output[1], output[2], gate_y + 0.4))
    joint = middle["gate"]
    metal(cell, "met1", (output[0], gate_y, joint[2], gate_y + 0.4))
    metal(cell, "met1", (joint[0], gate_y, joint[2], joint[1] + 0.1))

    # R_mid above the switch, mid_drain on its right pad
    mid_resistor = draw_resistor(cell, devices["core_rmid"], mid_x + 1.5, middle["implant"][3] + 4.04, tie_on_top=True)
    pad = mid_resistor["right"]
    metal(cell, "met2", (pad[0] + 0.2, mid_drain[1], pad[2] - 0.2, pad[1] + 0.8))
    kit.cut_array(cell, "met1", "met2", pad[0] + 0.2, pad[1], pad[2] - 0.2, pad[1] + 0.8)
    tie = mid_resistor["tie"]
    kit.cut_array(cell, "met1", "met2", *tie)
    metal(cell, "met2", (tie[0], tie[1], vss_track, tie[3]))

    # The MIM unit's bottom plate (mid_cap) comes down its strip to met2 and
    # reaches R_mid's left pad beside the switch.
    # Its via stack sits 1.2 um below the plate and clear of the shunt bar.
    mid_cap = draw_mim(cell, devices["core_cmid"], MID_CAP_X, rail + 13.1 + 13.7)
    strip = mid_cap["strips"][0]
    stack = (switch_x - 2.0, rail + 11.3, switch_x - 1.0, rail + 11.8)
    kit.via_stack(cell, "met2", "met4", *stack)
    metal(cell, "met4", (stack[0], stack[1], strip[2], stack[3]))
    metal(cell, "met4", (strip[0], stack[1], strip[2], strip[1] + 0.1))
    pad = mid_resistor["left"]
    column = (-0.5, stack[1], 0.0, pad[1] + 1.5)
    metal(cell, "met2", (stack[0], stack[1], column[2], stack[1] + 0.5))
    metal(cell, "met2", column)
    metal(cell, "met2", (column[0], pad[1] + 0.7, pad[2] - 0.2, pad[1] + 1.5))
    kit.cut_array(cell, "met1", "met2", pad[0] + 0.2, pad[1] + 0.7, pad[2] - 0.2, pad[1] + 1.5)

    # -------------------------------------------------------------------------
    # Csw and the shunt node
    # -------------------------------------------------------------------------
    drain = switch["drain"]
    metal(cell, "met2", (drain[0], drain[1], bleed["shunt"][2], drain[3]))
    contact(cell, "met1", "met2", bleed["shunt"])

    shunt_y = rail + 10.0
    metal(cell, "met2", (switch_x - 0.6, drain[1], switch_x + 0.6, shunt_y + 1.0))
    kit.via_stack(cell, "met2", "met4", switch_x - 0.6, shunt_y, switch_x + 0.6, shunt_y + 1.0)

    csw = draw_mim(cell, devices["core_csw"], 0.0, mid_cap["met3"][3] + 1.2 + 28.0)
    for strip in csw["strips"]:
        metal(cell, "met4", (strip[0], shunt_y + 0.5, strip[2], strip[1] + 0.1))
    metal(cell, "met4", (switch_x - 0.6, shunt_y, max(strip[2] for strip in csw["strips"]), shunt_y + 1.0))

    # the unit's top plate on rf, through Csw's lower strap above it
    plate = mid_cap["plates"][0]
    strap = min((box for box in csw["straps"] if box[1] < csw["met3"][1]), key=lambda box: box[0])
    metal(cell, "met4", (strap[0], plate[3] - 0.1, strap[2], strap[1] + 0.1))

    # -------------------------------------------------------------------------
    # R_B and the rf node
    # -------------------------------------------------------------------------
    # R_B's met3 stays 1.2 um clear of both arrays' bottom plates.
    resistor_y = csw["met3"][3] + 2.705
    resistor = draw_resistor(cell, devices["core_rb"], 0.0, resistor_y)
    kit.via_stack(cell, "met1", "met4", *resistor["left"])

    rf_bar = (-HALF + RF_TRACK[0], resistor_y + 0.9, HALF - RF_TRACK[0], resistor_y + 1.9)
    metal(cell, "met4", rf_bar)
    for strap in csw["straps"]:
        if strap[3] > csw["met3"][3]:
            metal(cell, "met4", (strap[0], strap[3] - 0.1, strap[2], rf_bar[1] + 0.5))

    # down each side gap to the RF pair's gate pin
    for sign, name in ((-1, "i"), (1, "q")):
        layer, pin = pins[(name, "rf")]
        x0, x1 = side(RF_TRACK, sign)
        middle = (pin[1] + pin[3]) / 2
        metal(cell, "met4", (x0, min(middle - 0.25, rf_bar[1]), x1, max(middle + 0.25, rf_bar[3])))
        kit.via_stack(cell, layer, "met4", x0, middle - 0.25, x1, middle + 0.25)
        metal(cell, layer, (min(x0, pin[0]), pin[1], max(x1, pin[2]), pin[3]))

    # -------------------------------------------------------------------------
    # C_c and lna_out
    # -------------------------------------------------------------------------
    coupling = draw_mim(cell, devices["core_cc"], 0.0, resistor_y + 17.005)
    for strip in coupling["strips"]:
        metal(cell, "met4", (strip[0], rf_bar[1] + 0.5, strip[2], strip[1] + 0.1))

    plate_top = coupling["met3"][3]
    lna_bar = (-17.0, plate_top + 0.4, 16.0, plate_top + 1.4)
    metal(cell, "met4", lna_bar)
    for plate in coupling["plates"]:
        middle = (plate[0] + plate[2]) / 2
        metal(cell, "met4", (middle - 1.0, plate[3] - 0.1, middle + 1.0, lna_bar[1] + 0.1))

    # -------------------------------------------------------------------------
    # Decoupling beside each mixer
    # -------------------------------------------------------------------------
    decoupling_x = HALF + width + DECOUPLING_GAP + 14.43
    decoupling = []
    for sign in (-1, 1):
        array = draw_mim(cell, devices["core_dec"], sign * decoupling_x, rail + 43.8, mirror=sign > 0)
        strip = array["strips"][0]
        metal(cell, "met4", (strip[0], vss_rail[1], strip[2], strip[1] + 0.1))
        kit.via_stack(cell, "met1", "met4", strip[0], vss_rail[1], strip[2], vss_rail[3])
        decoupling.append(array)

    # -------------------------------------------------------------------------
    # Lanes over the top
    # -------------------------------------------------------------------------
    floor = max(height, lna_bar[3], max(array["met3"][3] for array in decoupling)) + 1.5
    lanes = {}
    for index, (net, layer) in enumerate(CHANNEL.items()):
        y0 = floor + index * LANE_PITCH
        lanes[net] = (layer, y0, y0 + LANE_WIDTH)
    ceiling = floor + len(CHANNEL) * LANE_PITCH

    layer, y0, y1 = lanes["lna_out"]
    metal(cell, "met4", (-0.5, lna_bar[1], 0.5, y1))
    metal(cell, "met4", (-edge, y0, 0.5, y1))

    # vrfb: decoupling, both mixers and R_B
    layer, y0, y1 = lanes["vrfb"]
    metal(cell, "met3", (-edge, y0, decoupling_x + 1.5, y1))
    for array in decoupling:
        stub = max(array["straps"], key=lambda box: box[3])
        metal(cell, "met4", (stub[0], stub[3] - 0.1, stub[2], y1))
        kit.via_stack(cell, "met3", "met4", stub[0], y0, stub[2], y1)

    pad = resistor["right"]
    kit.via_stack(cell, "met1", "met2", *pad)
    link = (pad[0], pad[1], side(VRFB_TRACK, 1)[1], pad[1] + 0.9)
    metal(cell, "met2", link)

    for sign, name in ((-1, "i"), (1, "q")):
        # The pin's met3 stops at the mixer edge and met2 crosses the gap,
        # because the mid-gain MIM must stay 1.34 um from other met3.
        layer, pin = pins[(name, "vrfb")]
        x0, x1 = side(VRFB_TRACK, sign)
        v0, v1 = side(EDGE_VIA, sign)
        metal(cell, layer, (min(v0, pin[0]), pin[1], max(v1, pin[2]), pin[3]))
        if layer != "met2":
            kit.via_stack(cell, "met2", layer, v0, pin[1], v1, pin[3])
        metal(cell, "met2", (min(v0, x0), pin[1], max(v1, x1), pin[3]))
        low = min(pin[1], link[1]) if sign > 0 else pin[1]
        metal(cell, "met2", (x0, low, x1, y1))
        kit.via_stack(cell, "met2", "met3", x0, y0, x1, y1)

    # guard ring of R_B down to vss
    x0, x1 = side(SUPPLY_TRACK, 1)
    tie = resistor["tie"]
    kit.cut_array(cell, "met1", "met2", *tie)
    metal(cell, "met2", (tie[0], tie[1], x1, tie[3]))
    metal(cell, "met2", (x0, vss_rail[1], x1, tie[3]))
    kit.cut_array(cell, "met1", "met2", x0, vss_rail[1], x1, vss_rail[3])

    # vdd: the driver, both mixer rails and the lane. On the right it takes the
    # outer track, because the vss track runs up past the mixer's vdd rail to R_B.
    layer, y0, y1 = lanes["vdd"]
    metal(cell, "met3", (-edge, y0, side(OUTER_TRACK, 1)[1], y1))
    strap = driver["vdd"]
    for sign in (-1, 1):
        x0, x1 = side(SUPPLY_TRACK if sign < 0 else OUTER_TRACK, sign)
        low = strap[1] if sign < 0 else vdd_rail[1]
        metal(cell, "met2", (x0, low, x1, y1))
        kit.via_stack(cell, "met2", "met3", x0, y0, x1, y1)
        rail_box = (-HALF, vdd_rail[1], x1, vdd_rail[3]) if sign < 0 else (x0, vdd_rail[1], HALF, vdd_rail[3])
        metal(cell, "met1", rail_box)
        kit.cut_array(cell, "met1", "met2", x0, vdd_rail[1], x1, vdd_rail[3])
    metal(cell, "met2", (side(SUPPLY_TRACK, -1)[0], strap[1], strap[2], strap[3]))
    kit.cut_array(cell, "met1", "met2", *strap)

    # -------------------------------------------------------------------------
    # vbn, vbp and the IF outputs
    # -------------------------------------------------------------------------
    ports = {}
    for name in ("i", "q"):
        for net in ("if_p", "if_n", "vbn", "vbp"):
            layer, pin = pins[(name, net)]
            stop = ceiling if net.startswith("if") else lanes[net][2]
            start = pin[1]
            if layer != "met2":
                metal(cell, layer, (pin[0], pin[1], pin[2], height + 1.0))
                kit.via_stack(cell, "met2", layer, pin[0], height + 0.1, pin[2], height + 1.0)
                start = height + 0.1
            metal(cell, "met2", (pin[0], start, pin[2], stop))
            if net.startswith("if"):
                ports[f"if_{name}{net[-1]}"] = ("met2", (pin[0], stop - 0.5, pin[2], stop))
            else:
                kit.via_stack(cell, "met2", "met3", pin[0], lanes[net][1], pin[2], lanes[net][2])

    for net in ("vbn", "vbp"):
        layer, y0, y1 = lanes[net]
        reach = max(pins[("q", net)][1][2], pins[("i", net)][1][2])
        metal(cell, "met3", (-edge, y0, reach, y1))

    # -------------------------------------------------------------------------
    # Ports
    # -------------------------------------------------------------------------
    for name in ("i", "q"):
        for net in ("lo_p", "lo_n", "vlo_p", "vlo_n"):
            ports[f"{net[:-2]}_{name}{net[-1]}"] = pins[(name, net)]
    for net in ("lna_out", "vrfb", "vbn", "vbp", "vdd"):
        layer, y0, y1 = lanes[net]
        ports[net] = (layer, (-edge, y0, -edge + 1.0, y1))
    ports["low_gain"] = ("met2", (low_gain[0], 0.0, low_gain[2], 0.5))
    ports["mid_gain"] = ("met2", (mid_gain[0], 0.0, mid_gain[2], 0.5))
    ports["vss"] = ("met1", (-edge, vss_rail[1], -edge + 1.0, vss_rail[3]))
    for name, (layer, box) in ports.items():
        metal(cell, layer, box)
        kit.label(cell, name, layer, *centre(box))
    ports = kit.to_origin(cell, ports)

    kit.add_tree(library, cell)
    return cell, ports


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    folder = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(output))), "devices")
    library = gdstk.Library()
    cell, ports = draw_core(library, folder)
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    library.write_gds(output)
    lef = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(output))), "lef", "core.lef")
    kit.write_lef(lef, cell, ports)


if __name__ == "__main__":
    main()
