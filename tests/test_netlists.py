# Structure of the netlists, benches and corners

import pathlib
import tomllib

import pytest

from netlist_rules import NetlistError, check_leaf, check_level, subcircuits

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ("tfb_amp", "tfb_buffer")


def configuration(name):
    with open(ROOT / "signoff" / name, "rb") as stream:
        return tomllib.load(stream)


def leaf_cells():
    return configuration("troughfree.toml")["library"]["cells"]


def read_block(name):
    blocks = subcircuits((ROOT / "spice" / f"{name}.spice").read_text())
    assert list(blocks) == [name], f"{name}.spice must hold exactly the subcircuit {name}"
    return blocks[name]


@pytest.mark.parametrize("cell", leaf_cells())
def test_leaf_is_kit_transistors(cell):
    print(f"checking leaf {cell}")
    check_leaf(cell, read_block(cell))


@pytest.mark.parametrize("level", LEVELS)
def test_level_uses_cells(level):
    print(f"checking level {level}")
    check_level(level, read_block(level), set(leaf_cells()) | set(LEVELS))


def test_buffer_pins():
    assert read_block("tfb_buffer")["pins"] == [
        "vdd", "vddo", "vss", "in", "out", "iref", "pd", "iqmon", "vgmon", "atest", "tbus_p", "tbus_n", "chclk",
    ]


def test_corners_reach_both_temperature_ends():
    limits = configuration("troughfree.limits.toml")
    corners = {corner["name"]: corner for corner in limits["corner"]}
    assert {"tt", "ss_cold", "ss_hot", "ff_hot"} <= set(corners)
    assert {corner["process"] for corner in corners.values()} >= {"tt", "ss", "ff"}
    temperatures = [corner["temp"] for corner in corners.values()]
    assert min(temperatures) == -40 and max(temperatures) == 125


def bench_decks():
    decks = sorted((ROOT / "benches").glob("*.sp"))
    for config in ("troughfree.toml", "tfb_core.toml"):
        for bench in configuration(config)["bench"]:
            if "deck" in bench:
                assert ROOT / bench["deck"] in decks, f"{bench['deck']} is not in benches/"
            else:
                assert bench["command"], f"bench {bench['name']} has neither a deck nor a command"
    return decks


@pytest.mark.parametrize("deck", bench_decks(), ids=lambda deck: deck.name)
def test_benches_are_plain_decks(deck):
    print(f"checking deck {deck.name}")
    text = deck.read_text()
    assert text.startswith("*"), f"{deck.name} needs a title line"
    lowered = text.lower()
    assert ".lib " not in lowered and ".temp" not in lowered, f"{deck.name} loads its own models or temperature"


# Rules on small made-up netlists

GOOD_LEAF = """* sample
.subckt cell a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reason
XR1 a b vss sky130_fd_pr__res_high_po W=0.35 L=10
.ends cell
"""


def test_good_leaf_passes():
    check_leaf("cell", subcircuits(GOOD_LEAF)["cell"])


@pytest.mark.parametrize("line, message", [
    ("XM2 a b vss vss nokit_fd_pr__nfet_01v8 L=1 W=2 ad=1 as=1 pd=1 ps=1", "not the kit's"),
    ("R2 a b 1k", "not a kit device"),
    ("XM2 a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=1 as=1 pd=1", "without ps"),
    ("XM2 a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=1 as=1 pd=1 ps=1 m=2", "mismatch draw"),
])
def test_bad_leaf_fails(line, message):
    text = GOOD_LEAF.replace(".ends cell", line + "\n.ends cell")
    with pytest.raises(NetlistError, match=message):
        check_leaf("cell", subcircuits(text)["cell"])


def test_level_rejects_ideal_source():
    text = ".subckt top a b\nX1 a b cell\nE1 a 0 b 0 100\n.ends top\n"
    with pytest.raises(NetlistError, match="neither a cell"):
        check_level("top", subcircuits(text)["top"], {"cell"})


def test_level_rejects_m_on_own_cell():
    text = ".subckt top a b\nX1 a b cell m=2\n.ends top\n"
    with pytest.raises(NetlistError, match="parameters"):
        check_level("top", subcircuits(text)["top"], {"cell"})


@pytest.mark.parametrize("text", [
    ".subckt cell a\nXM1 a a a a sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1\n",
    ".ends cell\n",
    "+ W=1\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        subcircuits(text)
