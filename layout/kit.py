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
    "dnwell": (64, 18),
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
    "dnwell": (64, 18),
    "lvtn":   (125, 44),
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


# =============================================================================
# LEF abstract
# =============================================================================
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
SUPPLY_USE = {"vdd": "POWER", "vss": "GROUND"}


def to_origin(cell, pins):
    """Move a drawn cell so that its lower-left corner sits at the origin.

    pins maps a port name to (layer, box) and is moved with it. The LEF
    abstract and signoff's lef check both take the layout's origin as the
    block's corner.
    """
    (left, bottom), _ = cell.bounding_box()
    dx, dy = 0.0 - left, 0.0 - bottom
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for reference in cell.references:
        reference.origin = (reference.origin[0] + dx, reference.origin[1] + dy)
    for text in cell.labels:
        text.origin = (text.origin[0] + dx, text.origin[1] + dy)
    return {name: (layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy))
            for name, (layer, (x0, y0, x1, y1)) in pins.items()}


def write_lef(path, cell, pins):
    """Write a block's LEF: its size, each pin on its own metal, OBS over the rest.

    pins maps a port name to (layer, box) or a list of them. The cell's
    lower-left corner must be at the origin (to_origin).
    """
    (left, bottom), (right, top) = cell.bounding_box()
    if abs(left) > 1e-6 or abs(bottom) > 1e-6:
        raise ValueError(f"{cell.name}: lower-left corner at ({left}, {bottom}), not the origin")

    def rect(box):
        return "RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {right - left:.3f} BY {top - bottom:.3f} ;",
             "  SYMMETRY X Y ;"]
    for name, shapes in pins.items():
        if isinstance(shapes[0], str):
            shapes = [shapes]
        lines += [f"  PIN {name}",
                  "    DIRECTION INOUT ;",
                  f"    USE {SUPPLY_USE.get(name, 'SIGNAL')} ;",
                  "    PORT"]
        for layer, box in shapes:
            lines += [f"      LAYER {LEF_LAYERS[layer]} ;", f"        {rect(box)}"]
        lines += ["    END", f"  END {name}"]

    # one obstruction a routing layer, over the extent of its shapes
    flat = cell.copy(cell.name + "_flat").flatten()
    lines.append("  OBS")
    for layer in METALS:
        number, datatype = LAYERS[layer]
        boxes = [polygon.bounding_box() for polygon in flat.polygons
                 if (polygon.layer, polygon.datatype) == (number, datatype)]
        if boxes:
            extent = (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
                      max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))
            lines += [f"    LAYER {LEF_LAYERS[layer]} ;", f"      {rect(extent)}"]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
