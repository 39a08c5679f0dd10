# =============================================================================
# kit.py             sky130 layers, via stacks and kit device cells
# =============================================================================

import os
import subprocess

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")

# -----------------------------------------------------------------------------
# GDS layers
# -----------------------------------------------------------------------------
LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "capm":   (89, 44),
}

# label purpose of each routing layer
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

METALS = ["li", "met1", "met2", "met3", "met4"]

# -----------------------------------------------------------------------------
# Cut rules between adjacent metals
# -----------------------------------------------------------------------------
# name: (cut size, cut spacing, enclosure by the lower metal, by the upper metal).
# Enclosures are the larger of the two sided rules, applied on every side.
CUTS = {
    ("li", "met1"):   ("mcon", 0.17, 0.19, 0.00, 0.06),
    ("met1", "met2"): ("via",  0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.085, 0.065),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.09, 0.065),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """Axis-aligned box on a named layer, corners in any order, snapped to grid."""
    layer_number, datatype = LAYERS[layer]
    lower = (snap(min(x0, x1)), snap(min(y0, y1)))
    upper = (snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(lower, upper, layer=layer_number, datatype=datatype))
    return lower, upper


def label(cell, text, layer, x, y):
    """Port label on a routing layer, placed over a drawn shape of that layer."""
    layer_number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


# =============================================================================
# Kit device cells from Magic's generators
# =============================================================================

def generate(devices, folder):
    """Write each kit device with Magic's own generator and read it back.

    devices maps a cell name of ours to (kit device, {parameter: value}).
    Returns {name: gdstk.Cell}; the device cell is the one reference inside it.
    """
    os.makedirs(folder, exist_ok=True)
    lines = []
    for name, (device, parameters) in devices.items():
        values = " ".join(f"{key} {value}" for key, value in parameters.items())
        lines += [
            f"load {name} -quiet",
            "box 0 0 0 0",
            f"magic::gencell sky130::{device} inst {values}",
            "select top cell",
            f"gds write {name}.gds",
        ]
    lines.append("quit -noprompt")
    script = os.path.join(folder, "generate.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "generate.tcl"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"magic failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    # The generators clamp an out-of-range size and report it only on stderr,
    # as "Capacitor width must be <= 30.0".
    clamped = [line for line in (result.stdout + result.stderr).splitlines()
               if "must be <=" in line or "must be >=" in line]
    if clamped:
        raise RuntimeError("magic clamped a device size:\n" + "\n".join(clamped))

    cells = {}
    for name in devices:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            raise RuntimeError(f"magic wrote no {path}")
        library = gdstk.read_gds(path)
        tops = [cell for cell in library.top_level() if cell.name == name]
        if len(tops) != 1:
            raise RuntimeError(f"{path}: no top cell {name}")
        cells[name] = tops[0]
    return cells


def add_tree(library, cell, seen=None):
    """Add a cell and every cell under it to a library, once each by name."""
    seen = {item.name for item in library.cells} if seen is None else seen
    if cell.name in seen:
        return
    for dependency in cell.dependencies(True):
        if dependency.name not in seen:
            library.add(dependency)
            seen.add(dependency.name)
    library.add(cell)
    seen.add(cell.name)


# =============================================================================
# Cut arrays and via stacks
# =============================================================================
# Cuts are placed in whole grid steps at the exact pitch. Snapping each cut of
# an off-grid array on its own let two neighbours land 5 nm under their spacing.

def cut_array(cell, lower, upper, x0, y0, x1, y1):
    """Array of cuts between two adjacent metals, inside the overlap box."""
    name, size, space, enclose_low, enclose_high = CUTS[(lower, upper)]
    side = round(size / GRID)
    pitch = round((size + space) / GRID)
    margin = round(max(enclose_low, enclose_high) / GRID)

    def places(low, high):
        low, high = sorted((round(low / GRID), round(high / GRID)))
        room = high - low - 2 * margin
        if room < side:
            raise ValueError(f"{name}: box {(high - low) * GRID:.3f} um holds no cut")
        count = (room - side) // pitch + 1
        start = low + margin + (room - (count - 1) * pitch - side) // 2
        return [(start + index * pitch) * GRID for index in range(count)]

    for left in places(x0, x1):
        for bottom in places(y0, y1):
            rect(cell, name, left, bottom, left + size, bottom + size)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Metal from layer bottom to layer top over one box, with cuts between each pair."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        rect(cell, METALS[index], x0, y0, x1, y1)
    for index in range(first, last):
        cut_array(cell, METALS[index], METALS[index + 1], x0, y0, x1, y1)
