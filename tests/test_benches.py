# =============================================================================
# test_benches.py    bench wiring against the top level
# =============================================================================

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def instances(text):
    """Subcircuit instances of a netlist, joined over continuation lines."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        words = line.lower().split()
        if words[0].startswith("x"):
            found[words[0]] = words[1:]
    return found


def read(*parts):
    with open(os.path.join(ROOT, *parts)) as handle:
        return handle.read()


def test_startup_bench_wires_blocks_as_the_top_level():
    text = read("circuits", "kanrix.spice")
    body = text[text.index(".subckt kanrix"):text.index(".ends kanrix")].split("\n", 1)[1]
    top = instances(body)
    bench = instances(read("benches", "startup.sp"))
    assert top and set(top) == set(bench)
    for name, nets in top.items():
        expected = ["0" if net == "vss" else net for net in nets]
        if name == "xbias":
            expected = ["iref_bias" if net == "iref_lna" else net for net in expected]
        assert bench[name] == expected, name
