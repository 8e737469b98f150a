"""Loop bench wiring against the top cell."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def instances(path, name):
    """Return the instance lines of one subcircuit, split into words."""
    text = pathlib.Path(path).read_text()
    match = re.search(rf"(?ms)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    assert match, f"no subcircuit {name} in {path}"
    lines = [line.split() for line in match[2].splitlines() if line.strip() and not line.startswith("*")]
    return match[1].split(), lines


def compare_split(top_ports, top, split_ports, split):
    """Fail unless the split wiring equals the top apart from the probe at E."""
    assert split_ports == top_ports + ["EA_OUT", "EB_IN"]

    # Map E to the probe's two sides and compare the rest word for word
    expected = []
    for words in top:
        if words[0] == "Xamp":
            words = ["EA_OUT" if word == "E" else word for word in words]
        if words[0] == "Xbuffer":
            words = ["EB_IN" if word == "E" else word for word in words]
        expected.append(words)
    assert split == expected


def test_split_matches_top():
    print("comparing the loop bench's split top with netlist/invarail.spice")
    top_ports, top = instances(ROOT / "netlist/invarail.spice", "invarail")
    split_ports, split = instances(ROOT / "bench/loop_split.inc", "invarail_split")
    compare_split(top_ports, top, split_ports, split)


def test_split_catches_a_swapped_net():
    print("checking that a changed net fails the comparison")
    top_ports, top = instances(ROOT / "netlist/invarail.spice", "invarail")
    split_ports, split = instances(ROOT / "bench/loop_split.inc", "invarail_split")

    # Swap the bias nets of the first instance
    changed = [list(words) for words in split]
    changed[0][2], changed[0][3] = changed[0][3], changed[0][2]
    with pytest.raises(AssertionError):
        compare_split(top_ports, top, split_ports, changed)


def test_split_catches_an_extra_port():
    print("checking that an added port fails the comparison")
    top_ports, top = instances(ROOT / "netlist/invarail.spice", "invarail")
    split_ports, split = instances(ROOT / "bench/loop_split.inc", "invarail_split")
    with pytest.raises(AssertionError):
        compare_split(top_ports, top, split_ports + ["EXTRA"], split)
