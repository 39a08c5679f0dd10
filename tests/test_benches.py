# =============================================================================
# test_benches.py    bench wiring against the top level
# =============================================================================

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# nets that the bench-level wiring splits with an ammeter
AMMETERS = {"xbias": {"iref_lna": "iref_bias"}, "xlna": {"lna_out": "lna_pin"}}


def elements(text):
    """Elements of a netlist by name, joined over continuation lines."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith(("*", ".")):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return {words[0]: words[1:] for words in (line.lower().split() for line in lines)}


def read(*parts):
    with open(os.path.join(ROOT, *parts)) as handle:
        return handle.read()


def test_bench_wiring_matches_the_top_level():
    text = read("circuits", "kanrix.spice")
    body = text[text.index(".subckt kanrix"):text.index(".ends kanrix")].split("\n", 1)[1]
    top = {name: nets for name, nets in elements(body).items() if name[0] in "xc"}
    bench = elements(read("benches", "frontend.spice"))
    assert top
    for name, nets in top.items():
        expected = ["0" if net == "vss" else AMMETERS.get(name, {}).get(net, net) for net in nets]
        assert bench.get(name) == expected, name
    extra = {name for name in bench if name[0] in "xc" and not name.startswith("cif_")} - set(top)
    assert not extra


def test_benches_needing_inner_nets_use_the_bench_wiring():
    for deck in ("startup.sp", "stability.sp"):
        assert ".include frontend.spice" in read("benches", deck)


def test_headroom_shadows_match_the_mixer_devices():
    mixer = elements(read("circuits", "mixer.spice"))
    sizes = {name[1:]: dict(word.split("=") for word in nets if "=" in word)
             for name, nets in mixer.items() if name.startswith("x")}
    shadows = {name: nets for name, nets in elements(read("benches", "headroom.sp")).items()
               if name.startswith("xsh_")}
    assert len(shadows) == 18
    for name, nets in shadows.items():
        device = name.split("_", 2)[2]
        expected = sizes[device]
        given = dict(word.split("=") for word in nets if "=" in word)
        assert {key: float(given[key]) for key in ("w", "l", "nf")} == \
            {key: float(expected[key]) for key in ("w", "l", "nf")}, name


def test_startup_shadow_matches_the_start_up_device():
    bias = elements(read("circuits", "bias.spice"))
    bench = elements(read("benches", "startup.sp"))
    device = dict(word.split("=") for word in bias["xmstart"] if "=" in word)
    shadow = dict(word.split("=") for word in bench["xmshadow"] if "=" in word)
    assert bias["xmstart"][:2] == ["pgate", "kick"]
    assert bench["estart_g"][2] == "xbias.kick" and bench["estart_d"][2] == "xbias.pgate"
    for key in ("w", "l", "nf", "ad", "as", "pd", "ps"):
        assert float(shadow[key]) == float(device[key]), key
