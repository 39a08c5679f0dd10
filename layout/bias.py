#!/usr/bin/env python3
# =============================================================================
# bias.py            Kanrix bias layout, rows, resistor banks and MIMs
# =============================================================================

import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import mixer  # noqa: E402
from mixer import LICON, box, cut, cut_row, tap_strip, transistor_row  # noqa: E402

# -----------------------------------------------------------------------------
# Kit devices of the bias
# -----------------------------------------------------------------------------
MIM = "sky130_fd_pr__cap_mim_m3_1"
DEVICES = {
    "bias_divider":  ("sky130_fd_pr__res_high_po_0p35", {"l": 150, "nx": 38}),
    "bias_tref":     ("sky130_fd_pr__res_high_po_0p35", {"l": 110, "nx": 4}),
    "bias_drain":    ("sky130_fd_pr__res_high_po_0p35", {"l": 35, "nx": 6}),
    "bias_degen":    ("sky130_fd_pr__res_high_po_1p41", {"l": 13, "nx": 1}),
    "bias_tail":     ("sky130_fd_pr__res_high_po_0p35", {"l": 20, "nx": 10}),
    "bias_source":   ("sky130_fd_pr__res_high_po_5p73", {"l": 20, "nx": 10}),
    "bias_ccm":      (MIM, {"w": 20, "l": 20}),
    "bias_cfast":    (MIM, {"w": 27, "l": 27}),
    "bias_ctimer":   (MIM, {"w": 26, "l": 26}),
}

PORTS = ["enable", "low_power", "iref_lna", "vbn", "vbn_mix", "vbp", "vrfb", "vlo", "vcm",
         "vcm_fast", "window", "window_b", "vdd", "vss"]
PROBED = ["kick", "pgate"]

# -----------------------------------------------------------------------------
# Rules of the rows and channels, um
# -----------------------------------------------------------------------------
RISER = 0.26                 # met1 from a pin up to its track
TRACK = 0.32                 # met2 track
TRACK_PITCH = 0.6
SPINE = 0.34                 # met3 spine of a signal
SUPPLY_SPINE = 1.2
SPINE_PITCH = 0.7
GATE_EXIT = 0.6              # gate riser beyond the island's end
TAP_RISE = {False: 1.6, True: 1.7}
ISLAND_GAP = 1.1
NARROW = 0.8                 # strips of a narrower diffusion get li and met1 beyond it

# isolated p-well: nwell over dnwell's edge, outside and inside
DNWELL_OUT = 0.4
DNWELL_IN = 1.03
DNWELL_TO_NWELL = 4.5


# =============================================================================
# Device tables
# =============================================================================
# A MOS item is one diffusion: (name, width, length, gates, strips, gate nets),
# gates as in mixer.transistor_row, strips the net of each source or drain
# column from the left, gate nets {level: net}. A strip on the segment's rail
# net drops to the rail, every other strip rises to the channel.

def single(name, width, length, source, drain, gate):
    return (name, width, length, [1], [source, drain], {1: gate})


def pair(unit_nets, dummy_net):
    """Strips of a row of two-finger units around a shared drain, dummies at both ends."""
    strips = [dummy_net, dummy_net]
    for net in unit_nets:
        strips += [net, dummy_net]
    return strips + [dummy_net]


# Loop mirror and diode: units A B B A
MIRROR_UNITS = ["vbn", "pgate", "pgate", "vbn"]
# vrfb replica R and boost B with the vlo replica L: units L B B R B L L B R B B L,
# R and L on pgate, B on boost_gate
REPLICA_UNITS = ["vlo", "vrfb_boost", "vrfb_boost", "vrfb", "vrfb_boost", "vlo",
                 "vlo", "vrfb_boost", "vrfb", "vrfb_boost", "vrfb_boost", "vlo"]
REPLICA_GATES = [0] + [2 if net == "vrfb_boost" else 1 for net in REPLICA_UNITS for _ in (0, 1)] + [0]

ROWS = [
    # loop references, K = 4 interleaved: W W R M W W
    {"pmos": False, "segments": [{"rail": "vss", "items": [
        ("xmnwide_a", 4, 0.5, [0, 1, 1], ["loopsource", "loopsource", "pgate", "loopsource"], {1: "vbn"}),
        ("xmnref_mix", 4, 0.5, [1, 2], ["vbn", "vss", "vbn_mix"], {1: "vbn", 2: "vbn_mix"}),
        ("xmnwide_b", 4, 0.5, [1, 1, 0], ["loopsource", "pgate", "loopsource", "loopsource"], {1: "vbn"}),
        single("xmstart", 1, 0.5, "vss", "pgate", "kick"),
        single("xmsense", 1, 1, "vss", "kick", "vbn"),
        single("xmkickoff", 0.42, 0.15, "vss", "kick", "disable"),
        single("xmnvbp", 1.8, 0.5, "vss", "vbp", "vbn_mix"),
        single("xmoffbn", 0.42, 0.15, "vss", "vbn", "disable"),
        single("xmoffbnm", 0.42, 0.15, "vss", "vbn_mix", "disable"),
        single("xmoffiref", 0.42, 0.15, "vss", "iref_lna", "disable"),
        single("xmnlppass", 0.42, 0.15, "pgate", "pgate_sw", "full_power"),
        single("xmnbstpg", 0.42, 0.15, "pgate", "boost_gate", "source_on"),
    ]}]},

    # loop mirror and diode, common-centroid
    {"pmos": True, "segments": [{"rail": "vdd", "items": [
        ("xmpmirror", 5, 1, [0] + [1] * 8 + [0], pair(MIRROR_UNITS, "vdd"), {1: "pgate"}),
        single("xmpull", 0.42, 15, "pullup", "kick", "vss"),
        single("xmpullen", 0.42, 0.15, "vdd", "pullup", "disable"),
        single("xmoffpg", 0.42, 0.15, "vdd", "pgate", "enable_int"),
        single("xmoffbp", 0.42, 0.15, "vdd", "vbp", "enable_int"),
        single("xmpvbp", 5, 1, "vdd", "vbp", "vbp"),
        single("xmplppass", 0.42, 0.15, "pgate", "pgate_sw", "low_int"),
        single("xmpbstpg", 0.42, 0.15, "pgate", "boost_gate", "source_off"),
        single("xmpbstoff", 0.42, 0.15, "vdd", "boost_gate", "source_on"),
        single("xmplpoff", 0.42, 0.15, "vdd", "pgate_sw", "full_power"),
    ]}]},

    # vrfb replica and boost side by side with the vlo replica, switched legs
    # interleaved with their fixed legs
    {"pmos": True, "segments": [{"rail": "vdd", "items": [
        ("xmprfb", 5.15, 1, REPLICA_GATES, pair(REPLICA_UNITS, "vdd"), {1: "pgate", 2: "boost_gate"}),
        ("xmpiref", 3.67, 1, [0, 1, 2, 2, 1, 0], ["vdd", "vdd", "iref_lna", "vdd", "iref_lna", "vdd", "vdd"],
         {1: "pgate", 2: "pgate_sw"}),
        ("xmpmix", 5, 1, [0, 1, 2, 2, 1, 0], ["vdd", "vdd", "vbn_mix", "vdd", "vbn_mix", "vdd", "vdd"],
         {1: "pgate", 2: "pgate_sw"}),
        ("xmpjoin", 6, 0.35, [1] * 4, ["vrfb", "vrfb_boost", "vrfb", "vrfb_boost", "vrfb"], {1: "window_b"}, "lvt"),
    ]}]},

    # replica slices BB R BB R BB, the tail resistors interleaved likewise
    {"pmos": False, "segments": [{"rail": "vss", "items": [
        ("xmnboost_a", 3, 0.15, [0, 1, 1], ["boost_tail", "boost_tail", "vrfb_boost", "boost_tail"], {1: "vrfb_boost"}),
        single("xmnrfb_a", 3, 0.15, "tail", "vrfb", "vrfb"),
        ("xmnboost_b", 3, 0.15, [1, 1], ["boost_tail", "vrfb_boost", "boost_tail"], {1: "vrfb_boost"}),
        single("xmnrfb_b", 3, 0.15, "tail", "vrfb", "vrfb"),
        ("xmnboost_c", 3, 0.15, [1, 1, 0], ["boost_tail", "vrfb_boost", "boost_tail", "boost_tail"], {1: "vrfb_boost"}),
        ("bank", "bias_tail", ["vss", "boost_tail", "boost_tail", "tail", "boost_tail", "boost_tail", "tail",
                               "boost_tail", "boost_tail", "vss"], ["ring"] * 10),
        single("xmnjoin", 4, 0.15, "vrfb", "vrfb_boost", "window"),
        ("xmnlo", 8 / 2, 0.15, [1, 1], ["rfdrain", "vlo", "rfdrain"], {1: "vlo"}),
        single("xmoffrfb", 0.42, 0.15, "vss", "vrfb", "disable"),
        single("xmofflo", 0.42, 0.15, "vss", "vlo", "disable"),
    ]}]},

    # enable and low-power buffers, one-shot and window logic
    {"pmos": False, "segments": [{"rail": "vss", "items": [
        single("xmninv1", 0.42, 0.15, "vss", "disable", "enable"),
        single("xmninv2", 0.42, 0.15, "vss", "enable_int", "disable"),
        single("xmnlpinv1", 0.42, 0.15, "vss", "full_power", "low_power"),
        single("xmnlpinv2", 0.42, 0.15, "vss", "low_int", "full_power"),
        single("xmntref", 1, 0.15, "vss", "tref_low", "enable_int"),
        single("xmreset", 0.42, 0.15, "vss", "ramp", "disable"),
        single("xmnramp", 0.42, 0.5, "vss", "ramp_b", "ramp"),
        single("xmnexp", 0.42, 0.15, "vss", "expired", "ramp_b"),
        single("xmnwin1", 2, 0.15, "vss", "window", "disable"),
        single("xmnwin2", 2, 0.15, "vss", "window", "expired"),
        single("xmnwinb", 2, 0.15, "vss", "window_b", "window"),
        single("xmnsrcd", 0.42, 0.15, "vss", "source_off", "window"),
        single("xmnsrc", 0.42, 0.5, "vss", "source_on", "source_off"),
    ]}]},

    {"pmos": True, "segments": [
        {"rail": "vdd", "items": [
            single("xmpinv1", 0.84, 0.15, "vdd", "disable", "enable"),
            single("xmpinv2", 0.84, 0.15, "vdd", "enable_int", "disable"),
            single("xmplpinv1", 0.84, 0.15, "vdd", "full_power", "low_power"),
            single("xmplpinv2", 0.84, 0.15, "vdd", "low_int", "full_power"),
            single("xmptref", 5, 1, "vdd", "tref", "tref"),
            single("xmptimer", 1.5, 1, "vdd", "ramp", "tref"),
            single("xmpramp", 0.84, 0.5, "vdd", "ramp_b", "ramp"),
            single("xmpexp", 0.84, 0.15, "vdd", "expired", "ramp_b"),
            ("xmpwin1", 4, 0.15, [1, 1], ["vdd", "winpull", "vdd"], {1: "disable"}),
            ("xmpwin2", 4, 0.15, [1, 1], ["winpull", "window", "winpull"], {1: "expired"}),
            single("xmpwinb", 4, 0.15, "vdd", "window_b", "window"),
            single("xmpsrcd", 0.42, 2, "vdd", "source_off", "window"),
            single("xmpsrc", 4, 0.15, "vdd", "source_on", "source_off"),
            single("xmkeeptop", 0.42, 4, "vdd", "vcm", "vcm"),
            single("xmkeepft", 0.42, 4, "vdd", "vcm_fast", "vcm_fast"),
        ]},
        # keepers with the body on their source, each in its own well
        {"rail": "vcm", "items": [single("xmkeepbot", 0.42, 4, "vcm", "vss", "vss")]},
        {"rail": "vcm_fast", "items": [single("xmkeepfb", 0.42, 4, "vcm_fast", "vss", "vss")]},
    ]},

    # lvt switches with the body on their source, each in an isolated p-well
    {"pmos": False, "isolated": True, "segments": [
        {"rail": "vcm", "items": [single("xmcmtop", 2, 0.15, "vcm", "cm_top", "enable_int") + ("lvt",)]},
        {"rail": "cm_bot", "items": [single("xmcmbot", 2, 0.15, "cm_bot", "vcm", "enable_int") + ("lvt",)]},
        {"rail": "vcm_fast", "items": [
            ("xmsrctop", 4.32, 0.15, [1] * 48, ["vcm_fast", "src_top"] * 24 + ["vcm_fast"], {1: "source_on"}, "lvt")]},
        {"rail": "src_bot", "items": [
            ("xmsrcbot", 4.32, 0.15, [1] * 48, ["src_bot", "vcm_fast"] * 24 + ["src_bot"], {1: "source_on"}, "lvt")]},
    ]},

    # window source divider, top against bottom leg: T B B T T B B T
    {"pmos": False, "resistors": True, "segments": [{"rail": "vss", "items": [
        ("bank", "bias_source", ["vss", "vdd", "src_bot", "vss", "vdd", "src_top", "src_bot", "vss", "src_top", "vss"],
         ["ring", "srct2", "srcb1", "srcb1", "srct1", "srct1", "srcb2", "srcb2", "srct2", "ring"]),
    ]}]},
]


# vcm divider, 300 um units as two 150 um bars joined at the bottom:
# A BB AA BB ... AA BB A with the ends of A joined, dummies outside.
def divider_bars():
    top_units = [(0, 35)] + [(1 + 2 * k, 2 + 2 * k) for k in range(1, 17, 2)]
    bottom_units = [(1 + 2 * k, 2 + 2 * k) for k in range(0, 17, 2)]
    tops = ["vss"] * 38
    bottoms = ["ring"] + [None] * 36 + ["ring"]
    legs = {"t": (top_units, "vdd", "cm_top"), "b": (bottom_units, "cm_bot", "vss")}
    for leg, (units, start, end) in legs.items():
        for index, (first, second) in enumerate(units):
            chain, step = index // 3 + 1, "abc"[index % 3]
            into = start if step == "a" else f"cm{leg}{chain}{'abc'[index % 3 - 1]}"
            out = end if step == "c" else f"cm{leg}{chain}{step}"
            tops[first + 1], tops[second + 1] = into, out
            bottoms[first + 1] = bottoms[second + 1] = f"cm{leg}{chain}{step}_turn"
    return tops, bottoms


# =============================================================================
# Shapes
# =============================================================================

class Device:
    """A kit device cell placed with its lower-left corner at (x, y), turned by rotation."""

    def __init__(self, cell, generated, x, y, rotation=0):
        self.device = generated.references[0].cell
        (left, bottom), (right, top) = self.device.bounding_box()
        if rotation == 180:
            left, bottom, right, top = -right, -top, -left, -bottom
        self.x, self.y, self.rotation = x - left, y - bottom, rotation
        self.right, self.top = x + right - left, y + top - bottom
        cell.add(gdstk.Reference(self.device, (self.x, self.y), rotation=math.radians(rotation)))

    def shapes(self, layer):
        number, datatype = kit.LAYERS[layer]
        found = []
        for polygon in self.device.polygons:
            if (polygon.layer, polygon.datatype) == (number, datatype):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                if self.rotation == 180:
                    x0, y0, x1, y1 = -x1, -y1, -x0, -y0
                found.append((self.x + x0, self.y + y0, self.x + x1, self.y + y1))
        return sorted(found)


def riser(cell, x, y0, y1, width=RISER):
    box(cell, "met1", x - width / 2, y0, x + width / 2, y1)


def tie(cell, x, strip, below):
    """met1 from a pad to a ring strip of li, with an mcon on the strip."""
    y = (strip[1] + strip[3]) / 2
    box(cell, "li", x - 0.2, strip[1] - 0.1, x + 0.2, strip[3] + 0.1)
    box(cell, "met1", x - 0.15, min(y - 0.2, below), x + 0.15, max(y + 0.2, below))
    cut(cell, "mcon", x, y)


# =============================================================================
# Items
# =============================================================================

def draw_island(cell, item, x, y, rail, rail_y, pmos):
    """One diffusion of fingers; returns its right edge and pins (net, x, y)."""
    name, width, length, gates, strips, gate_nets = item[:6]
    lvt = len(item) > 6

    # A narrow strip's licon needs li below it, so the gate pads of a narrow
    # nfet stand off as far as a pfet's.
    standoff = dict(mixer.POLY_CONTACT)
    if width < NARROW:
        mixer.POLY_CONTACT[False] = mixer.POLY_CONTACT[True]
    try:
        row, bars = transistor_row(cell, x, y, 1, width, length, gates, pmos=pmos)
    finally:
        mixer.POLY_CONTACT.update(standoff)
    if len(strips) != len(row.strips):
        raise ValueError(f"{name}: {len(strips)} strip nets for {len(row.strips)} strips")
    pins = []
    for strip, net in zip(row.strips, strips):
        if width < NARROW:
            box(cell, "li", strip - LICON / 2, y + 0.04, strip + LICON / 2, y + width + 0.25)
            riser(cell, strip, y - 0.05, y + width + 0.3)
        if net == rail:
            riser(cell, strip, rail_y, y + min(0.3, width / 2))
        else:
            pins.append((net, strip, y + width - 0.1))

    # gate bars out past the ends, level 1 to the left and level 2 to the right
    for level, net in gate_nets.items():
        x0, y0, x1, y1 = bars[level]
        exit_x = x - GATE_EXIT if level == 1 else row.right + GATE_EXIT
        box(cell, "li", min(exit_x - 0.25, x0), y0, max(exit_x + 0.25, x1), y1)
        box(cell, "met1", exit_x - 0.15, y0, exit_x + 0.15, y1)
        cut(cell, "mcon", exit_x, (y0 + y1) / 2)
        pins.append((net, exit_x, y0))

    if lvt:
        box(cell, "lvtn", x - 0.25, y - 0.25, row.right + 0.25, y + width + 0.25)
    right = row.right + (GATE_EXIT + 0.3 if 2 in gate_nets else 0)
    return right, pins


def draw_bank(cell, generated, x, y, tops, bottoms):
    """A resistor bank standing on y: top pads rise to the channel, bottom pads
    are tied to the guard ring (vss) or joined in pairs. Returns its right edge and pins."""
    bank = Device(cell, generated, x, y)
    pads = bank.shapes("met1")
    middle = (y + bank.top) / 2
    upper = sorted((pad for pad in pads if pad[1] > middle), key=lambda pad: pad[0])
    lower = sorted((pad for pad in pads if pad[3] < middle), key=lambda pad: pad[0])
    rings = bank.shapes("li")
    ring_top = max(rings, key=lambda shape: (shape[3], shape[2] - shape[0]))
    ring_bottom = min(rings, key=lambda shape: (shape[1], -(shape[2] - shape[0])))
    ring_left = min(shape[0] for shape in rings)
    if len(upper) != len(tops) or len(lower) != len(bottoms):
        raise ValueError(f"bank of {len(upper)} bars, {len(tops)} nets given")

    pins = []
    for pad, net in zip(upper, tops):
        centre = (pad[0] + pad[2]) / 2
        if net == "vss":
            tie(cell, centre, ring_top, pad[3] - 0.1)
        else:
            pins.append((net, centre, pad[3] - 0.1))

    groups = {}
    for index, (pad, net) in enumerate(zip(lower, bottoms)):
        centre = (pad[0] + pad[2]) / 2
        if net == "ring":
            tie(cell, centre, ring_bottom, pad[1] + 0.1)
        elif net is not None:
            groups.setdefault(net, []).append(index)
    for net, members in groups.items():
        first, second = members
        left, right = lower[first], lower[second]
        if second == first + 1:
            box(cell, "met1", left[0], left[1], right[2], left[1] + 0.8)
        else:
            y_jump = left[1] + 0.4 + (0.6 if left[2] - left[0] > 1 else 0)
            for pad in (left, right):
                centre = (pad[0] + pad[2]) / 2
                box(cell, "met1", centre - 0.16, y_jump - 0.2, centre + 0.16, y_jump + 0.2)
                cut(cell, "via", centre, y_jump)
            box(cell, "met2", (left[0] + left[2]) / 2 - 0.2, y_jump - 0.2,
                (right[0] + right[2]) / 2 + 0.2, y_jump + 0.2)

    # guard ring to vss out of its upper left corner
    exit_x = ring_left - 0.45
    box(cell, "li", exit_x - 0.25, ring_top[1] - 0.1, ring_left + 0.17, ring_top[3] + 0.1)
    box(cell, "met1", exit_x - 0.15, ring_top[1] - 0.1, exit_x + 0.15, ring_top[3] + 0.1)
    cut(cell, "mcon", exit_x, (ring_top[1] + ring_top[3]) / 2)
    pins.append(("vss", exit_x, ring_top[1] - 0.1))
    return bank.right, pins, bank.top


# =============================================================================
# Rows
# =============================================================================

def draw_row(cell, devices, spec, x, y):
    """One row of segments on its taps, from y up. Returns the pins, its top and right edge."""
    pmos = spec["pmos"]
    isolated = spec.get("isolated", False)
    tap_y = y + (DNWELL_OUT + 1.6 if isolated else 0.5)
    base = tap_y + TAP_RISE[pmos]
    pins, top, cursor = [], base, x + (2.5 if isolated else 0)
    holes = []
    for segment in spec["segments"]:
        rail = segment["rail"]
        start = cursor
        cursor += 1.6
        for item in segment["items"]:
            if item[0] == "bank":
                right, bank_pins, bank_top = draw_bank(cell, devices[item[1]], cursor + 0.9, tap_y + 0.8,
                                                       item[2], item[3])
                pins += bank_pins
                top = max(top, bank_top)
            else:
                right, island_pins = draw_island(cell, item, cursor, base, rail, tap_y, pmos)
                pins += island_pins
                top = max(top, base + item[1] + 0.7)
            cursor = right + ISLAND_GAP
        end = cursor - ISLAND_GAP + 0.8

        # tap and rail under the segment, its riser at the left end
        tap_strip(cell, start + 0.1, end - 0.1, tap_y, well=pmos)
        box(cell, "met1", start, tap_y - 0.3, end, tap_y + 0.3)
        riser(cell, start + 0.45, tap_y, tap_y + 0.3)
        pins.append((rail, start + 0.45, tap_y))
        holes.append((start, end))
        cursor = end + (2.0 if pmos or isolated else 0.4)

    if pmos:
        for start, end in holes:
            box(cell, "nwell", start - 0.3, tap_y - 0.5, end + 0.3, top + 0.1)
    if isolated:
        # one dnwell under every hole, nwell over its edge and between the holes
        hole_bottom, hole_top = tap_y - 0.6, top + 0.1
        left, right = holes[0][0] - 1.0, holes[-1][1] + 1.0
        well = (left - DNWELL_IN, hole_bottom - DNWELL_IN, right + DNWELL_IN, hole_top + DNWELL_IN)
        box(cell, "dnwell", *well)
        outer = (well[0] - DNWELL_OUT, well[1] - DNWELL_OUT, well[2] + DNWELL_OUT, well[3] + DNWELL_OUT)
        frame = gdstk.rectangle(outer[:2], outer[2:])
        openings = [gdstk.rectangle((start - 0.3, hole_bottom), (end + 0.3, hole_top)) for start, end in holes]
        number, datatype = kit.LAYERS["nwell"]
        for polygon in gdstk.boolean(frame, openings, "not", layer=number, datatype=datatype):
            cell.add(polygon)

        # n-tap of the ring to vdd along its lower side
        ring_y = (outer[1] + hole_bottom) / 2
        tap_strip(cell, outer[0] + 0.8, outer[2] - 0.8, ring_y, well=True)
        box(cell, "met1", outer[0] + 0.6, ring_y - 0.3, outer[2] - 0.6, ring_y + 0.3)
        riser(cell, outer[0] + 0.75, ring_y, ring_y + 0.3)
        pins.append(("vdd", outer[0] + 0.75, ring_y))
        top = outer[3]
    return pins, top, max(end for _, end in holes)


# =============================================================================
# Channels and spines
# =============================================================================
# Every row's pins rise on met1 to one met2 track a net in the channel above
# it. A net that reaches more than one channel, a MIM or a port runs on its
# own met3 spine right of the rows.

def draw_channel(cell, pins, y):
    nets = list(dict.fromkeys(net for net, _, _ in pins))
    tracks = {net: y + 0.5 + index * TRACK_PITCH for index, net in enumerate(nets)}
    ordered = sorted(pins, key=lambda pin: pin[1])
    for (net, x, _), (other, second, _) in zip(ordered, ordered[1:]):
        if second - x < RISER + 0.14 and not (net == other and abs(second - x) < 1e-6):
            raise ValueError(f"pins {net} and {other} too close at x = {x:.3f}")
    spans = {}
    for net, x, bottom in pins:
        riser(cell, x, bottom, tracks[net] + 0.16)
        cut(cell, "via", x, tracks[net])
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return {"tracks": tracks, "spans": spans, "top": y + 0.5 + len(nets) * TRACK_PITCH}


def spine_width(net):
    return SUPPLY_SPINE if net in ("vdd", "vss") else SPINE


def allocate_spines(channels, extra, start):
    """x of each spine: ports first, then every net that leaves its channel."""
    count = {}
    for channel in channels:
        for net in channel["tracks"]:
            count[net] = count.get(net, 0) + 1
    nets = list(PORTS) + [net for net in count if (count[net] > 1 or net in extra) and net not in PORTS]
    spines, x = {}, start
    for net in nets:
        width = spine_width(net)
        spines[net] = x + width / 2
        x += width + SPINE_PITCH - SPINE
    return spines, x


def draw_tracks(cell, channels, spines):
    reach = {}
    for channel in channels:
        for net, y in channel["tracks"].items():
            low, high = channel["spans"][net]
            if net in spines:
                high = spines[net]
                cut(cell, "via2", high, y)
                reach.setdefault(net, []).append(y)
            box(cell, "met2", low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)
    return reach


# =============================================================================
# MIMs over the divider
# =============================================================================

def draw_mim(cell, generated, x, y, net, leads):
    """A MIM with its bottom-plate strip on the left; leads collects (net, y, x)."""
    mim = Device(cell, generated, x, y, rotation=180)
    metal4 = mim.shapes("met4")
    plate = max(metal4, key=lambda shape: shape[2] - shape[0])
    strip = min(metal4, key=lambda shape: shape[0])
    top = max(shape[3] for shape in mim.shapes("met3"))
    middle = (plate[1] + plate[3]) / 2
    leads.append((net, middle, plate[2] - 1.0))
    lead_y = top + 1.7
    box(cell, "met4", strip[0], strip[3] - 0.2, strip[2], lead_y + 0.5)
    leads.append(("vss", lead_y, strip[0]))
    return lead_y + 0.5


def draw_leads(cell, leads, spines, reach):
    for net, y, x in leads:
        spine = spines[net]
        box(cell, "met4", x, y - 0.5, spine + 0.3, y + 0.5)
        box(cell, "met3", spine - 0.2, y - 0.5, spine + 0.2, y + 0.5)
        cut(cell, "via3", spine, y)
        reach.setdefault(net, []).append(y)


# =============================================================================
# Assembly
# =============================================================================

def draw_bias(library, folder):
    devices = kit.generate(DEVICES, folder)
    cell = gdstk.Cell("bias")
    channels = []

    # -------------------------------------------------------------------------
    # Rows, bottom up
    # -------------------------------------------------------------------------
    y, right, well_top = 0.0, 0.0, None
    for index, spec in enumerate(ROWS):
        if spec.get("isolated") and well_top is not None:
            y = max(y, well_top + DNWELL_TO_NWELL + 0.1)
        pins, top, edge = draw_row(cell, devices, spec, 0.0, y)
        right = max(right, edge)
        well_top = top + 0.1 if spec["pmos"] else None
        if index == len(ROWS) - 1:
            last_pins, last_top = pins, top
            break
        channel = draw_channel(cell, pins, top + 0.3)
        channels.append(channel)
        y = channel["top"] + 0.2

    # -------------------------------------------------------------------------
    # Resistor banks left of the rows, MIMs over the divider
    # -------------------------------------------------------------------------
    divider_tops, divider_bottoms = divider_bars()
    banks = [
        ("bias_degen", ["loopsource"], ["ring"]),
        ("bias_drain", ["vss"] + ["rfdrain"] * 4 + ["vss"], ["ring"] * 6),
        ("bias_tref", ["vss", "tref", "tref_low", "vss"], ["ring", "tref_turn", "tref_turn", "ring"]),
        ("bias_divider", divider_tops, divider_bottoms),
    ]
    x, left_pins, left_top = -2.0, [], 0.0
    for name, tops, bottoms in banks:
        (low, _), (high, _) = devices[name].bounding_box()
        x -= high - low + 1.5
        _, pins, top = draw_bank(cell, devices[name], x, 0.6, tops, bottoms)
        left_pins += pins
        left_top = max(left_top, top)
    divider_left, divider_right = x, x + high - low

    leads = []
    mim_x = (divider_left + divider_right) / 2 - 14.5
    mim_y = 6.0
    for name, net in (("bias_ccm", "vcm"), ("bias_cfast", "vcm_fast"), ("bias_cfast", "vcm_fast"),
                      ("bias_ctimer", "ramp")):
        mim_y = draw_mim(cell, devices[name], mim_x, mim_y, net, leads) + 2.5
    if mim_y > left_top - 4.0:
        raise ValueError("MIMs run past the divider")

    # -------------------------------------------------------------------------
    # Top channel, spines and leads
    # -------------------------------------------------------------------------
    channel = draw_channel(cell, left_pins + last_pins, max(left_top, last_top) + 0.3)
    channels.append(channel)
    ceiling = channel["top"] + 1.5

    spines, spine_edge = allocate_spines(channels, {net for net, _, _ in leads}, right + 1.5)
    reach = draw_tracks(cell, channels, spines)
    draw_leads(cell, leads, spines, reach)

    ports = {}
    for net, x in spines.items():
        half = spine_width(net) / 2
        levels = reach.get(net, [])
        if not levels:
            raise ValueError(f"spine {net} reaches nothing")
        top = ceiling if net in PORTS else max(levels) + 0.3
        box(cell, "met3", x - half, min(levels) - 0.3, x + half, top)
        if net in PORTS:
            ports[net] = ("met3", (x - half, ceiling - 1.0, x + half, ceiling))

    # -------------------------------------------------------------------------
    # Labels
    # -------------------------------------------------------------------------
    for name, (layer, (x0, y0, x1, y1)) in ports.items():
        kit.label(cell, name, layer, (x0 + x1) / 2, (y0 + y1) / 2)
    for net in PROBED:
        for channel in channels:
            if net in channel["tracks"]:
                kit.label(cell, net, "met2", channel["spans"][net][0], channel["tracks"][net])
                break
        else:
            raise ValueError(f"no track of {net} to label")

    ports = kit.to_origin(cell, ports)
    kit.add_tree(library, cell)
    return cell, ports


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds"
    build = os.path.dirname(os.path.dirname(os.path.abspath(output)))
    library = gdstk.Library()
    cell, ports = draw_bias(library, os.path.join(build, "devices", "bias"))
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    library.write_gds(output)
    kit.write_lef(os.path.join(build, "lef", "bias.lef"), cell, ports)


if __name__ == "__main__":
    main()
